# Model deck runs and figures

package require Tcl 8.6
package provide modelsim 1.0

set modelsim_root [file dirname [file dirname [file normalize [info script]]]]
if {![llength [info procs ::benchpost_ac_figures]]} {
    source [file join $modelsim_root tools benchpost.tcl]
}

namespace eval modelsim {
    namespace export stage_deck run_deck emf_peak ac_sweep noise_figure \
        tone_gain two_tone_iip3 compression_point

    variable root $::modelsim_root
    variable boltzmann 1.380649e-23
    variable source_ohm 100.0
}

# Deck staging and runs

# Write a deck into a run folder as signoff writes a plain deck: the title
# line, then an .include of each file in includes and the corner's .param
# lines, then the body with $ROOT filled in. Each parameter that the deck sets
# itself replaces that deck line, and one it does not set is an error. The
# staged deck keeps the deck's name unless staged gives another.
proc modelsim::stage_deck {deck folder {corner {}} {params {}} {includes {}} {staged ""}} {
    variable root
    set text [rfmeas::read_text $deck "deck"]
    set lines [split [string map [list {$ROOT} $root] $text] \n]

    dict for {name value} $params {
        set pattern "^\\.param\\s+[string map {. \\.} $name]\\s*="
        set found [lsearch -regexp $lines $pattern]
        if {$found < 0} {
            error "modelsim: [file tail $deck] has no .param $name line"
        }
        lset lines $found ".param $name=$value"
    }

    set head {}
    foreach include $includes {
        lappend head ".include $include"
    }
    dict for {name value} $corner {
        if {$name eq "temp"} {
            lappend head ".temp $value"
        } else {
            lappend head ".param $name=$value"
        }
    }
    set lines [linsert $lines 1 {*}$head]

    file mkdir $folder
    if {$staged eq ""} {
        set staged [file tail $deck]
    }
    set path [file join $folder $staged]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Run a staged deck in its folder, failing on its exit status or its log
proc modelsim::run_deck {path} {
    set folder [file dirname $path]
    set log [file join $folder [file rootname [file tail $path]].log]
    set previous [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b [file tail $path] > $log 2>@1} message]
    } finally {
        cd $previous
    }
    if {$status} {
        set lines [split [string trim [rfmeas::read_text $log "ngspice log"]] \n]
        set errors [lsearch -all -inline -nocase $lines *error*]
        if {![llength $errors]} {
            set errors [lrange $lines end-5 end]
        }
        error "modelsim: ngspice failed on $path\n[join [lrange $errors 0 5] \n]"
    }
    runlog::check $log
    return $log
}

# Levels

# Peak differential EMF of a 100 ohm source of available power pin_dbm
proc modelsim::emf_peak {pin_dbm} {
    variable source_ohm
    set pin_dbm [rfmeas::number $pin_dbm "input level"]
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
}

# Small-signal figures

# Rows of frequency, gain and S11 for every point of the table
proc modelsim::ac_sweep {table} {
    set rows {}
    foreach freq [rfmeas::column $table [dict get $table scale]] \
            vant [rfmeas::column $table vant] vout [rfmeas::column $table vout] {
        lassign [rfmeas::s_from_ports $vant {0 0} 1.0] s11
        lappend rows [list $freq [rfmeas::db20 [rfmeas::cdiv $vout $vant]] [rfmeas::db20 $s11]]
    }
    return $rows
}

# F = 1 + N / (4 k T0 R |H|^2), with the source counted at 290 K
proc modelsim::noise_figure {transfer_table noise_table freq} {
    variable boltzmann
    variable source_ohm
    set transfer [rfmeas::cabs [rfmeas::value_at $transfer_table vout $freq]]
    set n_source [expr {4.0 * $boltzmann * $::rfmeas::reference_kelvin * $source_ohm * $transfer ** 2}]
    set n_other [expr {[rfmeas::value_at $noise_table onoise_spectrum $freq] ** 2}]
    return [rfmeas::db10 [rfmeas::noise_factor $n_other $n_source]]
}

# Large-signal figures

proc modelsim::waveform_window {figures} {
    return [list [rfmeas::figure $figures window_start_s] [rfmeas::figure $figures window_end_s]]
}

# Gain from the antenna node to the output at the tone, and the output amplitude
proc modelsim::tone_gain {table figures} {
    set freq [rfmeas::figure $figures fc_hz]
    lassign [waveform_window $figures] t0 t1
    set time [rfmeas::column $table [dict get $table scale]]
    set vant [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vant] $freq $t0 $t1]]
    set vout [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vout] $freq $t0 $t1]]
    return [dict create gain_db [rfmeas::db20 [expr {$vout / $vant}]] vout_peak $vout]
}

# IIP3 of each side as Pin + (P1 - P3) / 2, and the lower of the two
proc modelsim::two_tone_iip3 {table figures} {
    set fc [rfmeas::figure $figures fc_hz]
    set df [rfmeas::figure $figures df_hz]
    set pin_dbm [rfmeas::figure $figures pin_dbm]
    lassign [waveform_window $figures] t0 t1
    set time [rfmeas::column $table [dict get $table scale]]
    set vout [rfmeas::column $table vout]

    set f1 [expr {$fc - $df}]
    set f2 [expr {$fc + $df}]
    set sides {}
    foreach tone [list $f1 $f2] product [list [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
        set p1 [rfmeas::db20 [rfmeas::fourier $time $vout $tone $t0 $t1]]
        set p3 [rfmeas::db20 [rfmeas::fourier $time $vout $product $t0 $t1]]
        lappend sides [expr {$pin_dbm + ($p1 - $p3) / 2.0}]
    }
    return [dict create iip3_dbm [tcl::mathfunc::min {*}$sides] \
        iip3_lower_dbm [lindex $sides 0] iip3_upper_dbm [lindex $sides 1]]
}

# Input level where the gain has fallen 1 dB below that of the first level,
# interpolated between the levels that bracket it
proc modelsim::compression_point {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "modelsim: compression needs two or more levels, each with a gain"
    }
    set levels [rfmeas::numbers $levels "input levels"]
    set gains [rfmeas::numbers $gains "gains"]
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] <= [lindex $levels $k-1]} {
            error "modelsim: input levels must rise"
        }
        set previous [lindex $gains $k-1]
        set gain [lindex $gains $k]
        if {$gain <= $target} {
            set fraction [expr {($previous - $target) / ($previous - $gain)}]
            return [expr {[lindex $levels $k-1] + $fraction * ([lindex $levels $k] - [lindex $levels $k-1])}]
        }
    }
    error "modelsim: gain never falls 1 dB below [lindex $gains 0] dB up to [lindex $levels end] dBm"
}

# Write a table of records to folder/name.txt and print it
proc modelsim::write_table {folder name title header rows} {
    set path [file join $folder $name.txt]
    set lines [list $title [join $header "  "]]
    foreach row $rows {
        lappend lines [join $row "  "]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "== $name ($path)"
    puts [join $lines \n]
    flush stdout
}
