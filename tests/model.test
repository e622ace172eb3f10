# Receive-path model tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools modelsim.tcl]
source [file join $root tools modelfit.tcl]
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]
set boltzmann 1.380649e-23
set typical {vdd 1.8 vdd33 3.3 temp 27}

# Every scratch folder sits under one folder, removed at the end
set scratch_root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    model-test-[pid]]
proc scratch_folder {name} {
    set scratch [file join $::scratch_root $name]
    file delete -force $scratch
    file mkdir $scratch
    return $scratch
}

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Stage a deck beside the compiled model and the example parameters, and run it
proc run_case {deck {params {}}} {
    set folder [scratch_folder [join [list [file rootname [file tail $deck]] {*}$params] -]]
    file link -symbolic [file join $folder ennix_rxpath.osdi] $::osdi
    file copy [file join $::cases model_params_example.spice] [file join $folder model_params.spice]
    set log [modelsim::run_deck [modelsim::stage_deck $deck $folder $::typical $params]]
    puts "    ran [file tail $deck] in $folder"
    return $log
}

# Impedance rin + j xin, with xin from an inductor or a capacitor at fc
proc set_impedance {rin xin fc freq} {
    if {$xin >= 0.0} {
        return [list $rin [expr {$xin * $freq / $fc}]]
    }
    return [list $rin [expr {$xin * $fc / $freq}]]
}

# Compile the model
set build [scratch_folder build]
set osdi [file join $build ennix_rxpath.osdi]
puts "    compiling model/ennix_rxpath.va"
exec openvaf [file join $root model ennix_rxpath.va] -o $osdi 2>@1
puts "    compiled $osdi"

# Run the decks, leaving a failed one to fail the tests that read it
foreach {name deck params} [list \
        zin_log [file join $cases model_zin.sp] {} \
        modes_log [file join $cases model_modes.sp] {} \
        gain_log [file join $cases model_gain.sp] {} \
        hold_log [file join $cases model_hold.sp] {} \
        two_tone_log [file join $root bench model_two_tone.sp] {pin_dbm -30} \
        small_log [file join $root bench model_compression.sp] {pin_dbm -40} \
        compressed_log [file join $root bench model_compression.sp] {pin_dbm -8} \
        noise_log [file join $root bench model_noise.sp] {} \
        ac_log [file join $root bench model_ac.sp] {band 1}] {
    if {[catch {run_case $deck $params} $name]} {
        puts "    [file tail $deck] failed: [set $name]"
        set $name [file join $cases failed-[file tail $deck].log]
    }
}

# Input impedance of each set

test zin-centres {each set reads rin + j xin at its own centre} -body {
    set figures [rfmeas::read_print $zin_log]
    set result {}
    foreach {set rin xin} {rx0 90 -20 rx1 110 30 tx0 1500 -900 tx1 60 0} {
        lappend result [close_to [rfmeas::figure $figures ${set}_re] $rin 1e-6] \
            [close_to [rfmeas::figure $figures ${set}_im] $xin 1e-6]
    }
    set result
} -result {ok ok ok ok ok ok ok ok}

test zin-reactance {a negative xin is a capacitor and a positive one an inductor} -body {
    set figures [rfmeas::read_print $zin_log]
    list [close_to [rfmeas::figure $figures rx0_half_im] [lindex [set_impedance 90 -20 2.0e9 1.0e9] 1] 1e-6] \
         [close_to [rfmeas::figure $figures rx1_half_im] [lindex [set_impedance 110 30 2.4e9 1.2e9] 1] 1e-6]
} -result {ok ok}

test mode-open-rxen {an open RXEN is pulled down, selects Tx and draws the Tx current} -body {
    set figures [rfmeas::read_print $modes_log]
    list [expr {abs([rfmeas::figure $figures open_rxen]) < 1e-6}] \
        [close_to [rfmeas::figure $figures open_re] 1500 1e-6] \
        [close_to [rfmeas::figure $figures idd_on] 0.2e-3 1e-9]
} -result {1 ok ok}

test mode-rx-current {RXEN at VDD18 draws the Rx current and 1.8 V into the 200 kohm pull-down} -body {
    set figures [rfmeas::read_print $modes_log]
    close_to [rfmeas::figure $figures idd_rx] [expr {1e-3 + 1.8 / 200e3}] 1e-9
} -result ok

test mode-unpowered {without VDD18 the model is in Tx and draws no current} -body {
    set figures [rfmeas::read_print $modes_log]
    list [close_to [rfmeas::figure $figures unpowered_re] 1500 1e-6] \
        [expr {abs([rfmeas::figure $figures idd_off]) < 1e-12}]
} -result {ok 1}

# Gain and noise into a known load

set load_conductance [expr {1.0 / 1600.0 + 1.0 / 2000.0}]
set load_susceptance [expr {2.0 * $pi * 2.0e9 * (50e-15 + 100e-15)}]
set load_magnitude [expr {1.0 / hypot($load_conductance, $load_susceptance)}]

test gain-centre {gain is gm |rout || cout || load| at the centre} -body {
    set figures [rfmeas::read_print $gain_log]
    set gain [rfmeas::cabs [list [rfmeas::figure $figures centre_re] [rfmeas::figure $figures centre_im]]]
    close_to $gain [expr {10e-3 * $load_magnitude}] 1e-4
} -result ok

test gain-sign {V(OUT_P, OUT_N) follows V(ANT_P, ANT_N) at low frequency} -body {
    set figures [rfmeas::read_print $gain_log]
    list [close_to [rfmeas::figure $figures low_re] [expr {10e-3 / $load_conductance}] 1e-3] \
         [expr {abs([rfmeas::figure $figures low_im]) < 0.01}]
} -result {ok 1}

test noise-output {output noise density is vn gm |Z| with a noiseless load} -body {
    set figures [rfmeas::read_print $gain_log]
    close_to [rfmeas::figure $figures onoise_spectrum] [expr {2e-9 * 10e-3 * $load_magnitude}] 1e-12
} -result ok

# Cubic and its hold

proc hold_rows {path} {
    set table [rfmeas::read_wrdata $path]
    return [list [rfmeas::column $table [dict get $table scale]] [rfmeas::column $table vout]]
}

test hold-peak {beyond sqrt(-1 / (3 c3)) the output stays at gm rout 2/3 vpeak} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_rx.txt]] sweep vout
    set vpeak [expr {sqrt(1.0 / 60.0)}]
    set held [expr {10e-3 * 1000.0 * 2.0 / 3.0 * $vpeak}]
    set result {}
    foreach v {0.3 0.6 -0.3 -0.6} {
        set index [lsearch -real $sweep $v]
        lappend result [close_to [lindex $vout $index] [expr {$v > 0 ? $held : -$held}] 1e-6]
    }
    set result
} -result {ok ok ok ok}

test hold-cubic {inside the peak the output is gm rout (v + c3 v^3)} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_rx.txt]] sweep vout
    set index [lsearch -real $sweep 0.08]
    close_to [lindex $vout $index] [expr {10e-3 * 1000.0 * (0.08 - 20.0 * 0.08 ** 3)}] 1e-6
} -result ok

test hold-monotonic {the held transfer never folds back} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_rx.txt]] sweep vout
    set falls 0
    foreach previous [lrange $vout 0 end-1] next [lrange $vout 1 end] {
        if {$next < $previous - 1e-9} {
            incr falls
        }
    }
    set falls
} -result 0

test hold-linear {with c3 = 0 the transfer is linear to the sweep's end} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_tx.txt]] sweep vout
    close_to [lindex $vout end] [expr {2e-3 * 1000.0 * 0.6}] 1e-6
} -result ok

# Quintic held at its first peak, and the clamp

# First peak of v - 10 v^3 - 100 v^5, where 1 - 30 v^2 - 500 v^4 = 0
set quintic_peak [expr {sqrt((-30.0 + sqrt(900.0 + 2000.0)) / 1000.0)}]
proc quintic {v} {
    return [expr {$v - 10.0 * $v ** 3 - 100.0 * $v ** 5}]
}

test quintic-peak {beyond its first peak, 0.1544 V, the quintic is held} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_quintic.txt]] sweep vout
    set held [expr {10e-3 * 1000.0 * [quintic $quintic_peak]}]
    set result [list [close_to $quintic_peak 0.15444 1e-5]]
    foreach v {0.2 0.6 -0.2 -0.6} {
        set index [lsearch -real $sweep $v]
        lappend result [close_to [lindex $vout $index] [expr {$v > 0 ? $held : -$held}] 1e-6]
    }
    set result
} -result {ok ok ok ok ok}

test quintic-inside {inside the peak the output is gm rout (v + c3 v^3 + c5 v^5)} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_quintic.txt]] sweep vout
    set index [lsearch -real $sweep 0.08]
    close_to [lindex $vout $index] [expr {10e-3 * 1000.0 * [quintic 0.08]}] 1e-6
} -result ok

test clamp-level {with psat = 0.05 the output stops at gm rout psat, and follows p(v) below it} -body {
    lassign [hold_rows [file join [file dirname $hold_log] hold_clamp.txt]] sweep vout
    set result {}
    foreach v {0.1 0.6 -0.1 -0.6} {
        set index [lsearch -real $sweep $v]
        lappend result [close_to [lindex $vout $index] [expr {$v > 0 ? 0.5 : -0.5}] 1e-6]
    }
    set index [lsearch -real $sweep 0.03]
    lappend result [close_to [lindex $vout $index] [expr {10.0 * [quintic 0.03]}] 1e-6]
} -result {ok ok ok ok ok}

test clamp-monotonic {neither the held quintic nor the clamp folds back} -body {
    set falls 0
    foreach name {hold_quintic.txt hold_clamp.txt} {
        lassign [hold_rows [file join [file dirname $hold_log] $name]] sweep vout
        foreach previous [lrange $vout 0 end-1] next [lrange $vout 1 end] {
            if {$next < $previous - 1e-9} {
                incr falls
            }
        }
    }
    set falls
} -result 0

# One tone through the model_compression deck

test compression-deck {the deck's gain drop at -8 dBm, past the clamp, is the fit's describing gain of the card's p(v)} -body {
    set gains {}
    set amplitudes {}
    foreach log [list $small_log $compressed_log] {
        set figures [rfmeas::read_print $log]
        set table [rfmeas::read_wrdata [file join [file dirname $log] model_compression.txt]]
        lassign [modelsim::waveform_window $figures] t0 t1
        set time [rfmeas::column $table time]
        lappend amplitudes [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vant] 2.0e9 $t0 $t1]]
        lappend gains [dict get [modelsim::tone_gain $table $figures] gain_db]
    }
    set expected [rfmeas::db20 [modelfit::describing_gain -18.0 0.0 0.08 [lindex $amplitudes 1]]]
    list [expr {[lindex $amplitudes 1] > 0.14}] \
        [close_to [expr {[lindex $gains 1] - [lindex $gains 0]}] $expected 0.02]
} -result {1 ok}

# Two tones through the model_two_tone deck

test two-tone-cubic {the intercept in antenna volts is sqrt(4 / (3 |c3|))} -body {
    set folder [file dirname $two_tone_log]
    set table [rfmeas::read_wrdata [file join $folder model_two_tone.txt]]
    set figures [rfmeas::read_print $two_tone_log]
    set time [rfmeas::column $table time]
    set f1 [expr {[rfmeas::figure $figures fc_hz] - [rfmeas::figure $figures df_hz]}]
    set f2 [expr {[rfmeas::figure $figures fc_hz] + [rfmeas::figure $figures df_hz]}]
    lassign [modelsim::waveform_window $figures] t0 t1
    set tone [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vant] $f1 $t0 $t1]]
    set ratio [expr {[rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vout] $f1 $t0 $t1]] /
                     [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vout] [expr {2 * $f1 - $f2}] $t0 $t1]]}]
    close_to [expr {$tone * sqrt($ratio)}] [expr {sqrt(4.0 / (3.0 * 18.0))}] 0.005
} -result ok

test two-tone-dbm {IIP3 in dBm is the antenna intercept at the source's available power} -body {
    set folder [file dirname $two_tone_log]
    set table [rfmeas::read_wrdata [file join $folder model_two_tone.txt]]
    set figures [rfmeas::read_print $two_tone_log]
    set time [rfmeas::column $table time]
    set f1 [expr {[rfmeas::figure $figures fc_hz] - [rfmeas::figure $figures df_hz]}]
    lassign [modelsim::waveform_window $figures] t0 t1
    set transfer [expr {[rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vant] $f1 $t0 $t1]] /
                        [modelsim::emf_peak -30]}]
    set emf [expr {sqrt(4.0 / (3.0 * 18.0)) / $transfer}]
    set expected [expr {10.0 * log10($emf ** 2 / 800.0 / 1e-3)}]
    close_to [dict get [modelsim::two_tone_iip3 $table $figures] iip3_dbm] $expected 0.1
} -result ok

# Noise figure and match through the bench decks

test noise-figure-deck {model_noise gives the hand noise figure of vn and the off PA} -body {
    set folder [file dirname $noise_log]
    set transfer [rfmeas::read_wrdata [file join $folder model_noise_ac.txt]]
    set noise [rfmeas::read_wrdata [file join $folder model_noise.txt]]
    set h [rfmeas::cabs [rfmeas::value_at $transfer vout 2.0e9]]

    # Add the off PA's 27 C noise current into the antenna node, whose
    # impedance is 100 ohm || off PA || model input

    set omega [expr {2.0 * $pi * 2.0e9}]
    set model_y [rfmeas::cdiv {1 0} {92.0 -14.0}]
    set node_y [rfmeas::cadd [list [expr {1.0 / 100.0 + 1.0 / 2000.0}] [expr {$omega * 0.4e-12}]] $model_y]
    set node_z [rfmeas::cabs [rfmeas::cdiv {1 0} $node_y]]
    set gain [expr {$h * 100.0 / $node_z}]
    set n_pa [expr {4.0 * $boltzmann * 300.15 / 2000.0 * ($node_z * $gain) ** 2}]
    set n_vn [expr {(0.92e-9 * $gain) ** 2}]
    set n_source [expr {4.0 * $boltzmann * 290.0 * 100.0 * $h ** 2}]
    set expected [expr {10.0 * log10(1.0 + ($n_pa + $n_vn) / $n_source)}]
    close_to [modelsim::noise_figure $transfer $noise 2.0e9] $expected 0.01
} -result ok

test ac-deck-band1 {model_ac in band 1 sweeps 2.2 to 2.6 GHz and reads Zin through S11} -body {
    set table [rfmeas::read_wrdata [file join [file dirname $ac_log] model_ac.txt]]
    set freq [rfmeas::column $table frequency]
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table vant 2.4e9] {0 0} 1.0] s11
    set omega [expr {2.0 * $pi * 2.4e9}]
    set model_y [rfmeas::cdiv {1 0} {104.0 9.0}]
    set load [rfmeas::cdiv {1 0} [rfmeas::cadd [list [expr {1.0 / 2000.0}] [expr {$omega * 0.4e-12}]] $model_y]]
    set gamma [rfmeas::cdiv [rfmeas::csub $load {100 0}] [rfmeas::cadd $load {100 0}]]
    list [llength $freq] [close_to [lindex $freq 0] 2.2e9 1.0] [close_to [lindex $freq end] 2.6e9 1.0] \
         [close_to [rfmeas::cabs [rfmeas::csub $s11 $gamma]] 0.0 1e-6]
} -result {21 ok ok ok}

# Failures

test missing-osdi {a deck whose compiled model is absent fails} -body {
    set folder [scratch_folder missing]
    modelsim::run_deck [modelsim::stage_deck [file join $cases model_missing.sp] $folder]
} -returnCodes error -match glob -result {*ngspice failed*absent_model.osdi*}

test missing-params {a bench deck without model_params.spice fails} -body {
    set folder [scratch_folder no-params]
    file link -symbolic [file join $folder ennix_rxpath.osdi] $osdi
    modelsim::run_deck [modelsim::stage_deck [file join $root bench model_ac.sp] $folder $typical]
} -returnCodes error -match glob -result {*ngspice*model_ac*}

test stage-unknown-param {staging a parameter that the deck does not set fails} -body {
    modelsim::stage_deck [file join $root bench model_ac.sp] [scratch_folder unknown] $typical {pin_dbm -20}
} -returnCodes error -result {modelsim: model_ac.sp has no .param pin_dbm line}

# Figures from known waveforms

# Two tones of 1 V with products of lower and upper amplitude at 1 GHz +- 10 MHz
proc two_tone_file {path lower upper} {
    set text "time vant vout\n"
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 25e-12}]
        set v [expr {cos(2 * $pi * 0.99e9 * $t) + cos(2 * $pi * 1.01e9 * $t)
                     + $lower * cos(2 * $pi * 0.97e9 * $t) + $upper * cos(2 * $pi * 1.03e9 * $t)}]
        append text [format "%.12e %.12e %.12e\n" $t [expr {0.1 * $v}] $v]
    }
    return [write_file $path $text]
}
set tone_figures {fc_hz 1e9 df_hz 1e7 pin_dbm -40.0 window_start_s 0.0 window_end_s 1e-7}

test iip3-known {60 dB below the tones puts IIP3 30 dB above the input} -body {
    set table [rfmeas::read_wrdata [two_tone_file [file join [scratch_folder tones] even.txt] 1e-3 1e-3]]
    close_to [dict get [modelsim::two_tone_iip3 $table $tone_figures] iip3_dbm] -10.0 1e-3
} -result ok

test iip3-worst-lower {the lower intercept is taken when the lower product is larger} -body {
    set table [rfmeas::read_wrdata [two_tone_file [file join [scratch_folder tones] lower.txt] 2e-3 1e-3]]
    close_to [dict get [modelsim::two_tone_iip3 $table $tone_figures] iip3_dbm] \
        [expr {-40.0 + 10.0 * log10(1.0 / 2e-3)}] 1e-3
} -result ok

test iip3-worst-upper {the upper intercept is taken when the upper product is larger} -body {
    set table [rfmeas::read_wrdata [two_tone_file [file join [scratch_folder tones] upper.txt] 1e-3 2e-3]]
    close_to [dict get [modelsim::two_tone_iip3 $table $tone_figures] iip3_dbm] \
        [expr {-40.0 + 10.0 * log10(1.0 / 2e-3)}] 1e-3
} -result ok

test iip3-missing-window {a log without its window fails} -body {
    set table [rfmeas::read_wrdata [two_tone_file [file join [scratch_folder tones] bare.txt] 1e-3 1e-3]]
    modelsim::two_tone_iip3 $table {fc_hz 1e9 df_hz 1e7 pin_dbm -40.0}
} -returnCodes error -result {rfmeas: figure "window_start_s" is missing}

test iip3-missing-file {a missing waveform fails} -body {
    rfmeas::read_wrdata [file join [scratch_folder tones] absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

test tone-gain-known {a tone at 0.1 V in and 1 V out reads 20 dB} -body {
    set table [rfmeas::read_wrdata [two_tone_file [file join [scratch_folder tones] gain.txt] 0 0]]
    close_to [dict get [modelsim::tone_gain $table {fc_hz 0.99e9 window_start_s 0.0 window_end_s 1e-7}] gain_db] 20.0 1e-6
} -result ok

test emf-level {-10 dBm available from 100 ohm is 0.2828 V peak EMF} -body {
    close_to [modelsim::emf_peak -10] [expr {sqrt(0.08)}] 1e-9
} -result ok

test compression-interpolated {gain 1 dB down is found between the bracketing levels} -body {
    close_to [modelsim::compression_point {-40 -30 -20 -10 0} {20.0 20.0 19.5 18.5 17.0}] -15.0 1e-9
} -result ok

test compression-never {a gain that never falls 1 dB fails} -body {
    modelsim::compression_point {-40 -30 -20} {20.0 19.8 19.5}
} -returnCodes error -match glob -result {*never falls 1 dB*}

test compression-falling-levels {levels out of order fail} -body {
    modelsim::compression_point {-20 -30 -40} {20.0 19.0 17.0}
} -returnCodes error -result {modelsim: input levels must rise}

test noise-figure-known {a network noise equal to the 290 K source reads 3.01 dB} -body {
    set folder [scratch_folder nf]
    set transfer [rfmeas::read_wrdata [write_file [file join $folder transfer.txt] \
        "frequency vout vout\n2.0e9 2.0 0.0\n"]]
    set density [expr {sqrt(4.0 * $boltzmann * 290.0 * 100.0 * 4.0)}]
    set noise [rfmeas::read_wrdata [write_file [file join $folder noise.txt] \
        "frequency onoise_spectrum\n2.0e9 $density\n"]]
    close_to [modelsim::noise_figure $transfer $noise 2.0e9] [expr {10.0 * log10(2.0)}] 1e-9
} -result ok

test ac-figures-known {the worst S11 is taken off centre and the gain at the centre} -body {
    set folder [scratch_folder ac]
    set table [rfmeas::read_wrdata [write_file [file join $folder ac.txt] \
        "frequency vant vant vout vout\n1.9e9 0.65 0.0 2.0 0.0\n2.0e9 0.6 0.0 3.0 0.0\n2.1e9 0.55 0.05 2.0 0.0\n"]]
    set figures [benchpost_ac_figures $table 2.0e9]
    list [close_to [dict get $figures s11_db] [expr {20.0 * log10(0.3)}] 1e-9] \
         [close_to [dict get $figures gain_db] [expr {20.0 * log10(5.0)}] 1e-9]
} -result {ok ok}

file delete -force $scratch_root
puts "    removed $scratch_root"
cleanupTests
