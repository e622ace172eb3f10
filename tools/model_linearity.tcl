# Linearity of the model beside the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelsim.tcl]

set usage "usage: tclsh tools/model_linearity.tcl --fit FOLDER --path FOLDER \[--out FOLDER\]"
set options [dict create --out [file join $root build linearity records]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {$key ni {--fit --path --out}} {
        puts stderr $usage
        exit 2
    }
    dict set options $key $value
}
if {![dict exists $options --fit] || ![dict exists $options --path]} {
    puts stderr $usage
    exit 2
}

set osdi [file join $root build ennix_rxpath.osdi]
set out [file normalize [dict get $options --out]]
set fit [file normalize [dict get $options --fit]]
set path [file normalize [dict get $options --path]]

# Corner of a signoff run folder, the longest fitted corner that its name
# starts with
proc run_corner {folder} {
    set name [file tail $folder]
    set found ""
    foreach corner [glob -nocomplain -type d -tails -directory [file join $::fit spec model] *] {
        if {[string match ${corner}_* $name] && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "model_linearity: no fitted corner for the run $name"
    }
    return $found
}

# Corner parameters as the signoff run gave them, for the model decks
proc run_settings {folder} {
    set channel [open [file join $folder run.sp] r]
    set text [read $channel]
    close $channel
    set settings [dict create]
    foreach name {vdd vdd33} {
        if {![regexp -line "^\\.param $name=(\\S+)" $text -> value]} {
            error "model_linearity: [file join $folder run.sp] sets no $name"
        }
        dict set settings $name $value
    }
    if {![regexp -line {^\.temp (\S+)} $text -> temp]} {
        error "model_linearity: [file join $folder run.sp] sets no temperature"
    }
    dict set settings temp $temp
    return $settings
}

# Levels of a log, pin_dbm_0 upwards
proc run_levels {figures} {
    set levels {}
    for {set index 0} {[dict exists $figures pin_dbm_$index]} {incr index} {
        lappend levels [rfmeas::figure $figures pin_dbm_$index]
    }
    if {[llength $levels] < 2} {
        error "model_linearity: a run holds [llength $levels] levels"
    }
    return $levels
}

# IIP3 at each level of a two-tone run
proc two_tone_levels {folder prefix} {
    set figures [rfmeas::read_print [file join $folder run.log]]
    set result {}
    set index 0
    foreach level [run_levels $figures] {
        set table [rfmeas::read_wrdata [file join $folder ${prefix}_$index.txt]]
        set iip3 [modelsim::two_tone_iip3 $table [dict merge $figures [dict create pin_dbm $level]]]
        lappend result $level [dict get $iip3 iip3_dbm]
        incr index
    }
    return $result
}

# Transducer gain vout / EMF at each level, and the input 1 dB compression point
proc compression_levels {folder prefix} {
    set figures [rfmeas::read_print [file join $folder run.log]]
    set levels [run_levels $figures]
    set gains {}
    set index 0
    foreach level $levels {
        set table [rfmeas::read_wrdata [file join $folder ${prefix}_$index.txt]]
        lassign [modelsim::waveform_window $figures] t0 t1
        set time [rfmeas::column $table [dict get $table scale]]
        set vout [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vout] \
            [rfmeas::figure $figures fc_hz] $t0 $t1]]
        lappend gains [rfmeas::db20 [expr {$vout / [modelsim::emf_peak $level]}]]
        incr index
    }
    return [list $levels $gains [modelsim::compression_point $levels $gains]]
}

# Stage and run one model deck beside a card and the compiled model
proc run_model {deck corner band name settings params} {
    set folder [file join $::out model $corner band$band $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::fit spec model $corner model_params.spice] [file join $folder model_params.spice]
    file link -symbolic [file join $folder ennix_rxpath.osdi] $::osdi
    set log [modelsim::run_deck [modelsim::stage_deck [file join $::root bench $deck.sp] $folder \
        $settings [dict merge [dict create band $band] $params]]]
    return [list $folder [rfmeas::read_print $log]]
}

if {![file isfile $osdi]} {
    puts stderr "model_linearity: $osdi is not built (make osdi)"
    exit 1
}
file mkdir $out
set started [clock seconds]

# Transistor runs by corner, band and step
set runs [dict create]
foreach bench {path_two_tone path_compression} {
    foreach folder [lsort [glob -nocomplain -type d -directory [file join $path spec $bench] *]] {
        set figures [rfmeas::read_print [file join $folder run.log]]
        set key [list $bench [run_corner $folder] [expr {int([rfmeas::figure $figures band])}]]
        dict lappend runs $key [list [rfmeas::figure $figures max_step_s] $folder]
    }
}
if {![dict size $runs]} {
    puts stderr "model_linearity: no transistor runs under $path"
    exit 1
}

set summary_rows {}
set iip3_rows {}
set compression_rows {}
set failed 0
foreach key [lsort [dict keys $runs]] {
    lassign $key bench corner band
    if {$bench ne "path_two_tone"} {
        continue
    }
    if {[catch {
        puts "comparing $corner band $band"
        flush stdout

        # Transistors at the coarse step, and again at half of it
        foreach kind {path_two_tone path_compression} {
            if {![dict exists $runs [list $kind $corner $band]]} {
                error "no $kind run"
            }
            set steps [lsort -real -index 0 [dict get $runs [list $kind $corner $band]]]
            if {[llength $steps] != 2} {
                error "$kind has [llength $steps] steps, two are needed"
            }
            lassign $steps fine coarse
            if {abs([lindex $coarse 0] / [lindex $fine 0] - 2.0) > 1e-6} {
                error "$kind steps [lindex $coarse 0] and [lindex $fine 0] are not a halving"
            }
            set folders($kind) [list [lindex $coarse 1] [lindex $fine 1]]
            set step($kind) [lindex $coarse 0]
        }
        set settings [run_settings [lindex $folders(path_two_tone) 0]]
        set path_iip3 [two_tone_levels [lindex $folders(path_two_tone) 0] path_two_tone]
        set half_iip3 [two_tone_levels [lindex $folders(path_two_tone) 1] path_two_tone]
        lassign [compression_levels [lindex $folders(path_compression) 0] path_compression] levels path_gains path_p1db
        lassign [compression_levels [lindex $folders(path_compression) 1] path_compression] - - half_p1db

        # Model at the same tones, levels and windows
        set figures [rfmeas::read_print [file join [lindex $folders(path_two_tone) 0] run.log]]
        set tone_params [dict create df [rfmeas::figure $figures df_hz] \
            window_start [rfmeas::figure $figures window_start_s] \
            window_end [rfmeas::figure $figures window_end_s]]
        set model_iip3 {}
        foreach {level -} $path_iip3 {
            lassign [run_model model_two_tone $corner $band two_tone_$level $settings \
                [dict merge $tone_params [dict create pin_dbm $level]]] folder figures
            set table [rfmeas::read_wrdata [file join $folder model_two_tone.txt]]
            lappend model_iip3 $level [dict get [modelsim::two_tone_iip3 $table $figures] iip3_dbm]
        }
        set model_gains {}
        foreach level $levels {
            lassign [run_model model_compression $corner $band compression_$level $settings \
                [dict create pin_dbm $level]] folder figures
            set table [rfmeas::read_wrdata [file join $folder model_compression.txt]]
            lassign [modelsim::waveform_window $figures] t0 t1
            set time [rfmeas::column $table [dict get $table scale]]
            set vout [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vout] \
                [rfmeas::figure $figures fc_hz] $t0 $t1]]
            lappend model_gains [rfmeas::db20 [expr {$vout / [modelsim::emf_peak $level]}]]
        }
        set model_p1db [modelsim::compression_point $levels $model_gains]

        # Tables
        set worst_iip3 0.0
        set worst_step 0.0
        foreach {level path_value} $path_iip3 {- half_value} $half_iip3 {- model_value} $model_iip3 {
            set difference [expr {$model_value - $path_value}]
            set moved [expr {$half_value - $path_value}]
            if {abs($difference) > abs($worst_iip3)} {
                set worst_iip3 $difference
            }
            if {abs($moved) > abs($worst_step)} {
                set worst_step $moved
            }
            lappend iip3_rows [list $corner $band $level [format %.2f $path_value] \
                [format %.2f $model_value] [format %+.2f $difference] [format %+.3f $moved]]
        }
        set small_path [lindex $path_gains 0]
        set small_model [lindex $model_gains 0]
        foreach level $levels path_gain $path_gains model_gain $model_gains {
            lappend compression_rows [list $corner $band $level \
                [format %.3f [expr {$path_gain - $small_path}]] \
                [format %.3f [expr {$model_gain - $small_model}]]]
        }
        lappend summary_rows [list $corner $band \
            [format %.2f [lindex $path_iip3 1]] [format %.2f [lindex $model_iip3 1]] \
            [format %+.2f $worst_iip3] [format %+.3f $worst_step] \
            [format %.2f $path_p1db] [format %.2f $model_p1db] \
            [format %+.2f [expr {$model_p1db - $path_p1db}]] [format %+.3f [expr {$half_p1db - $path_p1db}]] \
            [format %.3g $step(path_two_tone)]]
    } message]} {
        puts "FAILED $corner band $band: $message"
        incr failed
    }
}

modelsim::write_table $out summary "transistors: trsw_core, lnta and band_cap extracted, $path; model: cards in $fit" \
    {corner band path_iip3_dbm_lowest model_iip3_dbm_lowest worst_model_minus_path_db path_iip3_step_move_db \
     path_p1db_dbm model_p1db_dbm model_minus_path_db path_p1db_step_move_db max_step_s} $summary_rows
modelsim::write_table $out iip3 "IIP3 per tone against level, dBm" \
    {corner band pin_dbm path model model_minus_path path_half_step_move} $iip3_rows
modelsim::write_table $out compression "transducer gain against its first level, dB" \
    {corner band pin_dbm path model} $compression_rows

puts "model_linearity: model runs took [expr {[clock seconds] - $started}] s"
if {$failed || ![llength $summary_rows]} {
    puts "model_linearity: $failed corner and band comparisons failed"
    exit 1
}
