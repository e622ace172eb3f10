# power_up figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set log [rfmeas::read_print [file join $dir run.log]]
set order [rfmeas::figure $log supply_order]
set driven [rfmeas::figure $log rxen_driven]
set second [rfmeas::figure $log second_start_s]
set vdd33 [rfmeas::number $env(SIGNOFF_VDD33) "VDD33"]
set table [rfmeas::read_wrdata [file join $dir power_up.txt]]
set time [rfmeas::column $table time]
set failures {}

# Give the mode that the bias lines show at time t
proc mode_at {table t vdd33} {
    set vgser [rfmeas::value_at $table vgser $t]
    set vsd [rfmeas::value_at $table vsd $t]
    set vgsh [rfmeas::value_at $table vgsh $t]
    if {$vgser < 0.1 * $vdd33 && $vsd > 0.9 * $vdd33 && $vgsh > 0.9 * $vdd33} {
        return tx
    }
    if {$vgser > 0.9 * $vdd33 && $vsd < 0.1 * $vdd33 && $vgsh < 0.1 * $vdd33} {
        return rx
    }
    return none
}

# Print the bias lines and the stack at time t
proc levels {table t prefix} {
    foreach name {vdd18 vdd33 rxen vgser vsd vgsh a_p mid_p b_p a_n mid_n b_n vb_cg} {
        puts [format "%s_%s_v = %.4f" $prefix $name [rfmeas::value_at $table $name $t]]
    }
}

# Cut every column of the table at time t_end
proc cut {table t_end} {
    set time [rfmeas::column $table time]
    set last [rfmeas::bisect $time $t_end]
    set result [dict create scale time columns {}]
    foreach name [dict keys [dict get $table columns]] {
        dict set result columns $name [lrange [rfmeas::column $table $name] 0 $last]
    }
    return $result
}

# Time for the switch to hold Tx, counted from the start of the VDD33 ramp
proc tx_settle {table t_start vdd33} {
    set signals [benchpost_tx_signals $table $vdd33 $vdd33]
    return [rfmeas::ready_time [rfmeas::column $table time] $signals $t_start]
}

# Check the first supply alone, just before the second one ramps
set before [expr {$second - 100e-9}]
set alone [cut $table $before]
levels $table $before first
set peak 0.0
foreach value [rfmeas::column $alone vgser] {
    set peak [expr {max($peak, $value)}]
}
puts [format "first_vgser_peak_v = %.4f" $peak]
if {$order < 0.5} {
    set mode [mode_at $table $before $vdd33]
    puts "with VDD33 alone the switch is in [string toupper $mode]"
    if {$mode ne "tx"} {
        lappend failures "with VDD33 alone the switch is not in Tx"
    } else {
        lassign [tx_settle $alone 100e-9 $vdd33] settle label
        puts [format "tx_settle_ns = %.1f" [expr {$settle * 1e9}]]
        puts "tx settling set by $label"
    }
} else {
    puts "with VDD18 alone the switch has no supply"
}

# Check the end, where the mode must follow RXEN
set end [lindex $time end]
levels $table $end final
set expected [expr {$driven > 0.5 ? "rx" : "tx"}]
set mode [mode_at $table $end $vdd33]
puts "with both supplies the switch is in [string toupper $mode]"
if {$mode ne $expected} {
    lappend failures "with both supplies the switch is in $mode, RXEN selects $expected"
} elseif {$order > 0.5 && $expected eq "tx"} {
    lassign [tx_settle $table $second $vdd33] settle label
    puts [format "tx_settle_ns = %.1f" [expr {$settle * 1e9}]]
    puts "tx settling set by $label"
}

if {[llength $failures]} {
    puts "ERROR: [join $failures {; }]"
    exit 1
}
