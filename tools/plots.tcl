# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools benchpost.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/plots.tcl RUNS PLOTS"
    exit 2
}
lassign $argv runs plots
set work [file join $runs plots]

# Folder of one run made by signoff sim --out RUNS/BENCH
proc run_folder {bench name} {
    global runs
    set pattern [file join $runs $bench spec $bench $name]
    set found [glob -nocomplain -types d $pattern]
    if {[llength $found] != 1} {
        error "no single run $bench $name under $runs (found [llength $found]); run make datasheet"
    }
    set folder [lindex $found 0]
    foreach log {run.log post.log} {
        if {![file isfile [file join $folder $log]]} {
            error "run $bench $name has no $log in $folder"
        }
    }
    return $folder
}

proc band_folder {bench corner band} {
    return [run_folder $bench "${corner}_band_${band}*"]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Draw one plot and check that the picture is there
proc draw {name script} {
    global work plots
    set png [file join $plots $name.png]
    set gp [file join $work $name.gp]
    file delete -force $png
    write_file $gp "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced\nset output '$png'\n$script\nunset output\n"
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        error "gnuplot failed on $gp: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no picture for $gp"
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

# S11 and gain of both bands at tt and ss_hot
proc plot_rx_ac {} {
    global work
    foreach corner {tt ss_hot} {
        set rows {}
        foreach band {0 1} {
            set table [rfmeas::read_wrdata [file join [band_folder rx_ac $corner $band] rx_ac.txt]]
            foreach freq [rfmeas::column $table frequency] \
                    vant [rfmeas::column $table vant] vout [rfmeas::column $table vout] {
                lassign [rfmeas::s_from_ports $vant {0 0} 1.0] s11
                lappend rows [format "%.6g %.4f %.4f" [expr {$freq * 1e-9}] \
                    [rfmeas::db20 $s11] [rfmeas::db20 [rfmeas::cdiv $vout $vant]]]
            }
            lappend rows ""
        }
        write_file [file join $work rx_ac_$corner.dat] "[join $rows \n]\n"
    }
    set tt [file join $work rx_ac_tt.dat]
    set hot [file join $work rx_ac_ss_hot.dat]
    set common "set grid\nset xlabel 'Frequency (GHz)'\nset xrange \[1.8:2.6\]\nset key bottom right\nset arrow from 2.2, graph 0 to 2.2, graph 1 nohead dt 3 lc 'gray40'"
    draw s11 "$common
set ylabel 'S11 (dB)'
set yrange \[-25:-4\]
set label 'band 0' at 1.85, -6
set label 'band 1' at 2.25, -6
plot '$tt' using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc 'blue' title 'tt', \\
     '$hot' using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc 'red' title 'ss_hot', \\
     -8 with lines dt 2 lw 2 lc 'black' title 'limit -8 dB', \\
     -10 with lines dt 4 lw 1 lc 'gray40' title 'stretch -10 dB'"
    draw gain "$common
set ylabel 'Gain, antenna node to mixer load (dB)'
set yrange \[10:20\]
set label 'band 0' at 1.85, 19.3
set label 'band 1' at 2.25, 19.3
plot '$tt' using 1:3 with linespoints pt 7 ps 0.5 lw 2 lc 'blue' title 'tt', \\
     '$hot' using 1:3 with linespoints pt 7 ps 0.5 lw 2 lc 'red' title 'ss_hot', \\
     12 with lines dt 2 lw 2 lc 'black' title 'limit 12 dB'"
}

# Noise figure at both band centres and every corner
proc plot_noise {} {
    global work
    set rows {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set row $corner
        foreach band {0 1} {
            set figures [rfmeas::read_print [file join [band_folder rx_noise $corner $band] post.log]]
            append row [format " %.3f" [rfmeas::figure $figures nf_db]]
        }
        lappend rows $row
    }
    set data [file join $work noise.dat]
    write_file $data "[join $rows \n]\n"
    draw noise "set grid ytics
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set ylabel 'Noise figure (dB)'
set yrange \[0:9\]
set key top right
plot '$data' using 2:xtic(1) lc 'blue' title 'band 0, 2.0 GHz', \\
     '' using 3 lc 'orange' title 'band 1, 2.4 GHz', \\
     7 with lines dt 2 lw 2 lc 'black' title 'limit 7 dB'"
}

# Terminal pair that sets the stress margin under the 23 dBm tone
proc plot_stress {} {
    global work
    set folder [run_folder tx_tone ff_cold]
    set log [rfmeas::read_text [file join $folder post.log] "tx_tone post-processor log"]
    if {![regexp -line {^stress margin set by (\S+) (\S+)-(\S+)$} $log -> device first second]} {
        error "tx_tone at ff_cold names no device and pair that set the stress margin"
    }
    set margin [rfmeas::figure [rfmeas::read_print [file join $folder post.log]] stress_margin_v]

    # Take the pair's item as tx_tone judges it
    set item {}
    foreach candidate [dict get [benchpost_stress_items] device] {
        if {[lindex $candidate 0] eq "$device $first-$second"} {
            set item $candidate
        }
    }
    if {![llength $item]} {
        error "tx_tone names an unknown pair $device $first-$second"
    }
    if {[llength $item] == 5} {
        lassign $item label node_a node_b reverse forward
        set upper $forward
        set lower [expr {-$reverse}]
    } else {
        lassign $item label node_a node_b rating
        set upper $rating
        set lower [expr {-$rating}]
    }

    set table [rfmeas::read_wrdata [file join $folder tx_tone.txt]]
    lassign [rfmeas::stress_margin $table [list $item]] check
    if {abs($check - $margin) > 1e-3} {
        error [format "tx_tone margin %.4f V does not match %.4f V on %s" $margin $check $label]
    }
    set time [rfmeas::column $table time]
    set a [rfmeas::node_column $table $node_a $node_b]
    set b [rfmeas::node_column $table $node_b $node_a]
    set rows {}
    foreach t $time x $a y $b {
        lappend rows [format "%.6f %.5f" [expr {$t * 1e9}] [expr {$x - $y}]]
    }
    set data [file join $work stress.dat]
    write_file $data "[join $rows \n]\n"
    set title "$device $first-$second voltage, ff_cold, 23 dBm from 300 ns"
    draw stress "set multiplot layout 1,2 title '$title'
set grid
set ylabel 'Voltage (V)'
set yrange \[[expr {$lower - 1}]:[expr {$upper + 1}]\]
set xlabel 'Time (ns)'
set key off
set xrange \[0:600\]
plot '$data' using 1:2 with lines lc 'blue', $upper with lines dt 2 lw 2 lc 'red', $lower with lines dt 2 lw 2 lc 'red'
set xrange \[598:600\]
set key right center
set format y ''
unset ylabel
plot '$data' using 1:2 with lines lw 2 lc 'blue' title 'pair voltage', \\
     $upper with lines dt 2 lw 2 lc 'red' title 'limits $lower and $upper V', $lower with lines dt 2 lw 2 lc 'red' notitle
unset multiplot"
}

# Gain envelope through the change to Rx
proc plot_settling {} {
    global work
    set files {}
    foreach corner {tt ss_hot} {
        set folder [run_folder frontend $corner]
        set table [rfmeas::read_wrdata [file join $folder frontend.txt]]
        set time [rfmeas::column $table time]
        set rows {}
        foreach out [rfmeas::envelope $time [rfmeas::column $table vout] 2e9 0.0 2.2e-6] \
                ant [rfmeas::envelope $time [rfmeas::column $table vant] 2e9 0.0 2.2e-6] {
            lappend rows [format "%.3f %.4f" [expr {[lindex $out 0] * 1e9}] \
                [rfmeas::db20 [expr {[lindex $out 1] / [lindex $ant 1]}]]]
        }
        set settle [rfmeas::figure [rfmeas::read_print [file join $folder post.log]] settle_ns]
        lappend files [file join $work settling_$corner.dat] $corner $settle
        write_file [file join $work settling_$corner.dat] "[join $rows \n]\n"
        puts "plots: frontend $corner envelope, [llength $rows] periods"
    }
    lassign $files tt_data tt_name tt_settle hot_data hot_name hot_settle
    draw settling "set grid
set xlabel 'Time (ns)'
set ylabel 'Gain, antenna to mixer load (dB)'
set xrange \[0:2200\]
set yrange \[-40:25\]
set key bottom right
set arrow from 200, graph 0 to 200, graph 1 nohead dt 3 lc 'gray40'
set label 'RXEN rises' at 215, -35
set arrow from [expr {200 + $tt_settle}], graph 0 to [expr {200 + $tt_settle}], graph 1 nohead dt 2 lc 'blue'
set arrow from [expr {200 + $hot_settle}], graph 0 to [expr {200 + $hot_settle}], graph 1 nohead dt 2 lc 'red'
plot '$tt_data' using 1:2 with lines lw 2 lc 'blue' title 'tt, settled [format %.0f $tt_settle] ns after RXEN', \\
     '$hot_data' using 1:2 with lines lw 2 lc 'red' title 'ss_hot, settled [format %.0f $hot_settle] ns after RXEN'"
}

# Run every plot
if {[catch {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir $work $plots
    puts "plots: runs from $runs, pictures to $plots"
    plot_rx_ac
    plot_noise
    plot_stress
    plot_settling
} message]} {
    puts stderr "plots: ERROR: $message"
    exit 1
}
puts "plots: done"
