# Model records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelsim.tcl]

set usage "usage: tclsh tools/model_records.tcl (--fit FOLDER | --params FILE) \[--corners tt,ss_hot\] \[--out FOLDER\]"
set options [dict create --corners tt,ss_hot --out [file join $root build model_records]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {$key ni {--fit --params --corners --out}} {
        puts stderr $usage
        exit 2
    }
    dict set options $key $value
}
if {[dict exists $options --fit] == [dict exists $options --params]} {
    puts stderr $usage
    exit 2
}

set osdi [file join $root build ennix_rxpath.osdi]
set out [file normalize [dict get $options --out]]
set ac_frequencies {1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9}
set compression_levels {}
for {set level -40} {$level <= 0} {incr level 2} {
    lappend compression_levels $level
}
set compression_shown {-40 -30 -20 -12 -8 -4 0}
set iip3_levels {-40 -35 -30 -25 -20 -15 -10}

# Read the corners from the locked limits
proc corner_settings {name} {
    set channel [open [file join $::root signoff ennix.limits.toml] r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} {
            continue
        }
        regexp -line {^vdd\s*=\s*(\S+)} $block -> vdd
        regexp -line {^temp\s*=\s*(\S+)} $block -> temp
        regexp -line {vdd33\s*=\s*([0-9.]+)} $block -> vdd33
        if {![info exists vdd] || ![info exists temp] || ![info exists vdd33]} {
            error "model_records: corner $name lacks vdd, temp or vdd33"
        }
        return [dict create vdd $vdd vdd33 $vdd33 temp $temp]
    }
    error "model_records: no corner $name in signoff/ennix.limits.toml"
}

# Stage and run one deck for a corner, band and parameter set
proc run {deck corner band folder params} {
    set folder [file join $::out $corner band$band $folder]
    file delete -force $folder
    file mkdir $folder
    file copy [dict get $::sources $corner] [file join $folder model_params.spice]
    file link -symbolic [file join $folder ennix_rxpath.osdi] $::osdi
    set path [modelsim::stage_deck [file join $::root bench $deck.sp] $folder \
        [corner_settings $corner] [dict merge [dict create band $band] $params]]
    set log [modelsim::run_deck $path]
    return [list $folder [rfmeas::read_print $log]]
}

# Find the parameter file of each corner
if {![file isfile $osdi]} {
    puts stderr "model_records: $osdi is not built (make osdi)"
    exit 1
}
set corners [split [dict get $options --corners] ,]
set sources [dict create]
foreach corner $corners {
    if {[dict exists $options --params]} {
        set source [file normalize [dict get $options --params]]
    } else {
        set source [file normalize [file join [dict get $options --fit] spec model $corner model_params.spice]]
    }
    if {![file isfile $source]} {
        puts stderr "model_records: no parameter file $source for $corner"
        exit 1
    }
    dict set sources $corner $source
}
file mkdir $out

set ac_rows {}
set band_rows {}
set compression_rows {}
set iip3_rows {}
set failed 0

foreach corner $corners {
    foreach band {0 1} {
        if {[catch {
            set centre [expr {2.0e9 + 0.4e9 * $band}]
            puts "running $corner band $band"
            flush stdout

            # Match and gain from 1.6 to 2.8 GHz
            lassign [run model_ac $corner $band ac {fstart 1.6e9 fstop 2.8e9 points 61}] folder
            set table [rfmeas::read_wrdata [file join $folder model_ac.txt]]
            set sweep [modelsim::ac_sweep $table]
            foreach freq $ac_frequencies {
                foreach row $sweep {
                    if {[rfmeas::near [lindex $row 0] $freq]} {
                        lappend ac_rows [list $corner $band [format %.1f [expr {$freq / 1e9}]] \
                            [format %.2f [lindex $row 1]] [format %.2f [lindex $row 2]]]
                    }
                }
            }
            set in_band {}
            foreach row $sweep {
                set freq [lindex $row 0]
                if {$freq >= $centre - 0.2e9 - 1.0 && $freq <= $centre + 0.2e9 + 1.0} {
                    lappend in_band [lindex $row 2]
                }
            }
            if {[llength $in_band] != 21} {
                error "band $band holds [llength $in_band] sweep points, expected 21"
            }
            set centre_gain [dict get [benchpost_ac_figures $table $centre] gain_db]

            # Noise figure at the centre
            lassign [run model_noise $corner $band noise {}] folder
            set nf [modelsim::noise_figure [rfmeas::read_wrdata [file join $folder model_noise_ac.txt]] \
                [rfmeas::read_wrdata [file join $folder model_noise.txt]] $centre]

            # Gain against level, one tone
            set gains {}
            foreach level $compression_levels {
                lassign [run model_compression $corner $band compression_$level [list pin_dbm $level]] folder figures
                set table [rfmeas::read_wrdata [file join $folder model_compression.txt]]
                lappend gains [dict get [modelsim::tone_gain $table $figures] gain_db]
            }
            set p1db [modelsim::compression_point $compression_levels $gains]
            foreach level $compression_levels gain $gains {
                if {$level in $compression_shown} {
                    lappend compression_rows [list $corner $band $level [format %.2f $gain]]
                }
            }

            # IIP3 against level, two tones
            foreach level $iip3_levels {
                lassign [run model_two_tone $corner $band two_tone_$level [list pin_dbm $level]] folder figures
                set table [rfmeas::read_wrdata [file join $folder model_two_tone.txt]]
                lappend iip3_rows [list $corner $band $level \
                    [format %.2f [dict get [modelsim::two_tone_iip3 $table $figures] iip3_dbm]]]
            }

            lappend band_rows [list $corner $band [format %.2f $centre_gain] \
                [format %.2f [rfmeas::worst_max $in_band]] [format %.2f $nf] [format %.2f $p1db]]
        } message]} {
            puts "FAILED $corner band $band: $message"
            incr failed
        }
    }
}

# Print and keep the tables
set source_line "parameters: [join [lmap corner $corners {list $corner [dict get $sources $corner]}] {, }]"
modelsim::write_table $out band "model, $source_line" \
    {corner band gain_db s11_worst_db nf_db p1db_in_dbm} $band_rows
modelsim::write_table $out ac "model, $source_line" \
    {corner band freq_ghz gain_db s11_db} $ac_rows
modelsim::write_table $out compression "model, $source_line" \
    {corner band pin_dbm gain_db} $compression_rows
modelsim::write_table $out iip3 "model, $source_line" \
    {corner band pin_dbm iip3_dbm} $iip3_rows

if {$failed} {
    puts "model_records: $failed corner and band runs failed"
    exit 1
}
puts "model_records: [llength $band_rows] corner and band runs recorded in $out"
