# frontend figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir frontend.txt]]
set time [rfmeas::column $table time]
set vant [rfmeas::column $table vant]
set vout [rfmeas::column $table vout]
set freq 2e9
set t_event 200e-9
set t_final 2.1e-6
set t_end 2.2e-6

# Final gain over the last 100 ns
set gain_final [rfmeas::cabs [rfmeas::cdiv \
    [rfmeas::fourier $time $vout $freq $t_final $t_end] \
    [rfmeas::fourier $time $vant $freq $t_final $t_end]]]
puts [format "rx_gain_db = %.3f" [rfmeas::db20 $gain_final]]

# Gain envelope a period at a time, from before the mode change
set gain_envelope {}
foreach out [rfmeas::envelope $time $vout $freq 150e-9 $t_end] \
        ant [rfmeas::envelope $time $vant $freq 150e-9 $t_end] {
    lappend gain_envelope [list [lindex $out 0] [expr {[lindex $out 1] / [lindex $ant 1]}]]
}
set settle [rfmeas::settle_time $gain_envelope $gain_final 1.0 $t_event]
puts [format "settle_ns = %.1f" [expr {$settle * 1e9}]]

# Power from both supplies, the reference branch included
proc supply_power {table time t0 t1} {
    global env
    return [expr {$env(SIGNOFF_VDD) * [rfmeas::average $time [rfmeas::column $table i18] $t0 $t1]
        + $env(SIGNOFF_VDD33) * [rfmeas::average $time [rfmeas::column $table i33] $t0 $t1]}]
}
puts [format "rx_power_mw = %.4f" [expr {[supply_power $table $time $t_final $t_end] * 1e3}]]

# Current and power at the IP's own pins, the bench's IREF mirror left out
proc pin_power {table time t0 t1 mode} {
    global env
    set vdd18 [rfmeas::number $env(SIGNOFF_VDD) "VDD18"]
    set vdd33 [rfmeas::number $env(SIGNOFF_VDD33) "VDD33"]
    set iref_power {}
    foreach voltage [rfmeas::column $table iref] current [rfmeas::column $table piniref] {
        lappend iref_power [expr {$voltage * $current}]
    }
    set currents [dict create \
        VDD18 [rfmeas::average $time [rfmeas::column $table pin18] $t0 $t1] \
        VDD33 [rfmeas::average $time [rfmeas::column $table pin33] $t0 $t1] \
        IREF [rfmeas::average $time [rfmeas::column $table piniref] $t0 $t1]]
    set parts [dict create \
        VDD18 [expr {$vdd18 * [dict get $currents VDD18]}] \
        VDD33 [expr {$vdd33 * [dict get $currents VDD33]}] \
        IREF [rfmeas::average $time $iref_power $t0 $t1]]
    set power 0.0
    dict for {pin part} $parts {
        puts [format "%s at %s: %.3f uA, %.2f uW" $mode $pin \
            [expr {[dict get $currents $pin] * 1e6}] [expr {$part * 1e6}]]
        set power [expr {$power + $part}]
    }
    return $power
}
pin_power $table $time $t_final $t_end rx

set vb_cg_rx [rfmeas::average $time [rfmeas::column $table vb_cg] $t_final $t_end]

# Return to Tx
set table [rfmeas::read_wrdata [file join $dir tx_return.txt]]
set time [rfmeas::column $table time]
set vdd33 [rfmeas::number $env(SIGNOFF_VDD33) "VDD33"]

# Require Rx before the pin falls
if {[rfmeas::value_at $table vgser 40e-9] < 0.9 * $vdd33 || [rfmeas::value_at $table vsd 40e-9] > 0.1 * $vdd33} {
    error "tx_return: the switch is not in Rx before RXEN falls"
}

# Take the event where the pin crosses half of VDD18
set rxen [rfmeas::column $table rxen]
set half [expr {0.5 * [rfmeas::number $env(SIGNOFF_VDD) "VDD18"]}]
set event {}
foreach t $time value $rxen previous [concat [lindex $rxen 0] $rxen] {
    if {$previous >= $half && $value < $half} {
        set event $t
        break
    }
}
if {$event eq ""} {
    error "tx_return: RXEN never falls through $half V"
}

# Require Tx at the end of the run
set vsd_final [lindex [rfmeas::column $table vsd] end]
if {$vsd_final < 0.9 * $vdd33} {
    error "tx_return: VSD ends at $vsd_final V, not in Tx"
}

# Wait for the gates and every stack node
set signals [benchpost_tx_signals $table $vdd33 $vsd_final]
lassign [rfmeas::ready_time $time $signals $event] ready label
puts [format "tx_stack_settle_ns = %.1f" [expr {$ready * 1e9}]]
puts "tx stack settle set by $label"

# Power at the IP's own pins over the last 500 ns in Tx
set t_end [lindex $time end]
set t_start [expr {$t_end - 500e-9}]
if {$t_start < $event + $ready} {
    error "tx_return: the stack settles inside the Tx power window"
}
set power [pin_power $table $time $t_start $t_end tx]
puts [format "tx_power_uw = %.2f" [expr {$power * 1e6}]]

# Common-gate bias held through Tx
set vb_cg_tx [rfmeas::average $time [rfmeas::column $table vb_cg] $t_start $t_end]
puts [format "VB_CG %.4f V in Rx, %.4f V in Tx, %+.2f mV" $vb_cg_rx $vb_cg_tx [expr {($vb_cg_tx - $vb_cg_rx) * 1e3}]]
