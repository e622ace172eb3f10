# modelfit tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools rfmeas.tcl]
source [file join $here .. tools runlog.tcl]
source [file join $here .. tools modelfit.tcl]
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]
set boltzmann 1.380649e-23

# Every scratch folder sits under one folder, removed at the end
set scratch_root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    modelfit-test-[pid]]
proc scratch_folder {name} {
    set scratch [file join $::scratch_root $name]
    file delete -force $scratch
    file mkdir $scratch
    return $scratch
}

# Run a deck of tests/cases in a scratch folder, with some .param lines set
proc run_deck {deck {params {}}} {
    set scratch [scratch_folder [file rootname $deck]]
    set channel [open [file join $::cases $deck] r]
    set text [read $channel]
    close $channel
    dict for {name value} $params {
        if {![regsub -line "^\\.param $name=.*\$" $text ".param $name=$value" text]} {
            error "$deck has no .param $name line"
        }
    }
    write_file [file join $scratch $deck] $text
    set previous [pwd]
    cd $scratch
    try {
        exec ngspice -b $deck > ngspice.log 2>@1
    } finally {
        cd $previous
    }
    runlog::check [file join $scratch ngspice.log]
    puts "    ran $deck in $scratch"
    return $scratch
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

proc close_complex {actual expected tolerance} {
    if {[rfmeas::cabs [rfmeas::csub $actual $expected]] <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

# Output amplitudes of a1 (v + c3 v^3 + c5 v^5) for a sine of amplitude A
proc polynomial_levels {a1 c3 c5 amplitudes} {
    set levels {}
    foreach a $amplitudes {
        lappend levels [list $a [expr {$a1 * ($a + 0.75 * $c3 * $a ** 3 + 0.625 * $c5 * $a ** 5)}]]
    }
    return $levels
}

set scratch_files [scratch_folder files]

# Run the decks, leaving a failed one to fail the tests that read it
foreach {name deck} {scratch_pi model_pi_ac.sp} {
    if {[catch {run_deck $deck} $name]} {
        puts "    $deck failed: [set $name]"
        set $name [file join $cases failed-$deck]
    }
}

# Third order

test cubic-recovered {a1 = 6 and c3 = -4.5 come back from five levels within 0.5 %} -body {
    set levels [polynomial_levels 6.0 -4.5 0.0 {0.005 0.02 0.04 0.06 0.09}]
    lassign [modelfit::compression_fit $levels 3] a1 c3
    list [close_to $a1 6.0 1e-9] [close_to $c3 -4.5 0.0225]
} -result {ok ok}

test cubic-sign {an expanding c3 = +3 comes back positive} -body {
    lassign [modelfit::compression_fit [polynomial_levels 2.0 3.0 0.0 {0.01 0.05 0.1}] 3] a1 c3
    close_to $c3 3.0 0.015
} -result ok

test cubic-with-fifth {the fifth-order fit recovers c3 = -4.5 beside c5 = -45} -body {
    set levels [polynomial_levels 6.0 -4.5 -45.0 {0.005 0.02 0.04 0.06 0.09}]
    lassign [modelfit::compression_fit $levels 5] a1 c3 c5
    list [close_to $c3 -4.5 0.0225] [close_to $c5 -45.0 0.45]
} -result {ok ok}

test cubic-fifth-matters {on the same levels a cubic alone misses c3 by more than 5 %} -body {
    set levels [polynomial_levels 6.0 -4.5 -45.0 {0.005 0.02 0.04 0.06 0.09}]
    lassign [modelfit::compression_fit $levels 3] a1 c3
    expr {abs($c3 / -4.5 - 1.0) > 0.05}
} -result 1

test cubic-from-waveform {a sampled tone through a1 (v + c3 v^3) gives c3 back through the Fourier window} -body {
    set freq 2.0e9
    set levels {}
    foreach amplitude {0.01 0.05 0.1} index {0 1 2} {
        set lines [list " time            vant            vout           "]
        for {set k 0} {$k <= 600} {incr k} {
            set t [expr {$k * 20e-12}]
            set v [expr {$amplitude * sin(2.0 * $pi * $freq * $t)}]
            lappend lines [format " %.8e  %.8e  %.8e " $t $v [expr {5.0 * ($v - 4.5 * $v ** 3)}]]
        }
        set path [write_file [file join $scratch_files tone_$index.txt] "[join $lines \n]\n"]
        lappend levels [modelfit::tone_amplitudes $path $freq 5e-9]
    }
    lassign [modelfit::compression_fit $levels 3] a1 c3
    list [close_to $a1 5.0 0.005] [close_to $c3 -4.5 0.0225]
} -result {ok ok}

test cubic-too-few {two levels cannot fit three coefficients} -body {
    modelfit::compression_fit {{0.01 0.06} {0.05 0.29}} 5
} -returnCodes error -match glob -result {*2 levels for 3 coefficients*}

test cubic-bad-level {a negative amplitude fails} -body {
    modelfit::compression_fit {{0.01 0.06} {-0.05 0.29} {0.1 0.5}} 3
} -returnCodes error -match glob -result {*must be positive*}

# Levels referred to the source, and the held and clamped p(v)

# {emf vant vout} of a path whose antenna voltage expands by half a percent a
# step while its output is a1 (A + 3/4 c3 A^3 + 5/8 c5 A^5) of the referred
# amplitude A = 0.45 emf
proc path_levels {a1 c3 c5 emfs} {
    set levels {}
    set expansion 1.0
    foreach emf $emfs {
        set a [expr {0.45 * $emf}]
        lappend levels [list $emf [expr {$a * $expansion}] \
            [expr {$a1 * ($a + 0.75 * $c3 * $a ** 3 + 0.625 * $c5 * $a ** 5)}]]
        set expansion [expr {$expansion * 1.005}]
    }
    return $levels
}
set path_emfs {0.01 0.02 0.04 0.06 0.08 0.1 0.12}

test referred-divider {the first level sets the divider, so later antenna expansion is ignored} -body {
    set referred [modelfit::referred_levels {{0.01 0.0045 0.03} {0.1 0.05 0.28}}]
    list [close_to [lindex $referred 0 0] 0.0045 1e-12] [close_to [lindex $referred 1 0] 0.045 1e-12] \
        [close_to [lindex $referred 1 1] 0.28 1e-12]
} -result {ok ok ok}

test quintic-recovered {c3 = -3.4 and c5 = -24 come back from the referred levels within 1 %} -body {
    set referred [modelfit::referred_levels [path_levels 7.5 -3.4 -24.0 $path_emfs]]
    lassign [modelfit::compression_fit $referred 5] a1 c3 c5
    list [close_to $a1 7.5 1e-6] [close_to $c3 -3.4 0.034] [close_to $c5 -24.0 0.24]
} -result {ok ok ok}

test quintic-not-from-vant {fitted against the antenna voltage, the same path reads a c3 off by more than 5 %} -body {
    set levels {}
    foreach level [path_levels 7.5 -3.4 -24.0 $path_emfs] {
        lappend levels [lrange $level 1 2]
    }
    lassign [modelfit::compression_fit $levels 5] a1 c3
    expr {abs($c3 / -3.4 - 1.0) > 0.05}
} -result 1

test referred-garbled {a garbled amplitude fails} -body {
    modelfit::referred_levels {{0.01 0.0045 0.03} {0.1 0.O5 0.28}}
} -returnCodes error -match glob -result {*not a finite number*}

test referred-truncated {a level cut short fails} -body {
    modelfit::referred_levels {{0.01 0.0045 0.03} {0.1 0.05}}
} -returnCodes error -match glob -result {*is not {emf vant vout}*}

test referred-falling {levels out of order fail} -body {
    modelfit::referred_levels {{0.1 0.045 0.3} {0.01 0.0045 0.03}}
} -returnCodes error -match glob -result {*levels must rise*}

test weak-levels {levels stop at the first whose gain is more than 0.2 dB down} -body {
    set levels [list {0.01 0.1} {0.02 0.2} [list 0.03 [expr {0.3 * 10 ** (-0.19 / 20.0)}]] \
        [list 0.04 [expr {0.4 * 10 ** (-0.21 / 20.0)}]] {0.05 0.5}]
    llength [modelfit::weak_levels $levels 0.2]
} -result 3

test hold-point-known {first peaks of known polynomials} -body {
    list [close_to [modelfit::hold_point -10.0 -100.0] 0.154440 1e-6] \
        [close_to [modelfit::hold_point -3.0 0.0] [expr {1.0 / 3.0}] 1e-12] \
        [close_to [modelfit::hold_point 0.0 -1.0] [expr {5.0 ** -0.25}] 1e-12] \
        [modelfit::hold_point 1.0 1.0]
} -result {ok ok ok Inf}

test describing-cubic {below its peak a cubic's describing gain is 1 + 3/4 c3 A^2} -body {
    close_to [modelfit::describing_gain -4.0 0.0 Inf 0.2] 0.88 1e-9
} -result ok

test describing-limiter {a bare clamp at L driven to 2 L reads (2 / pi)(pi / 6 + sqrt(3) / 4)} -body {
    close_to [modelfit::describing_gain 0.0 0.0 0.1 0.2] [expr {2.0 / $pi * ($pi / 6.0 + sqrt(3.0) / 4.0)}] 1e-4
} -result ok

# Levels of a1 p(A) with the card's p(v), in {A output} pairs
proc clamped_levels {a1 c3 c5 psat amplitudes} {
    set levels {}
    foreach a $amplitudes {
        lappend levels [list $a [expr {$a1 * $a * [modelfit::describing_gain $c3 $c5 $psat $a]}]]
    }
    return $levels
}
set clamp_amplitudes {0.004 0.0125 0.025 0.04 0.06 0.08 0.1 0.115 0.13 0.15 0.17 0.2 0.23 0.27}

test saturation-recovered {psat = 0.12 comes back within 0.5 % beside c3 = -3.4 and c5 = -24} -body {
    set levels [clamped_levels 7.5 -3.4 -24.0 0.12 $clamp_amplitudes]
    close_to [modelfit::saturation_fit $levels 7.5 -3.4 -24.0] 0.12 0.0006
} -result ok

test saturation-whole-fit {weak levels give c3 and c5, then all levels give psat} -body {
    set levels [clamped_levels 7.5 -3.4 -24.0 0.12 $clamp_amplitudes]
    lassign [modelfit::compression_fit [modelfit::weak_levels $levels 0.2] 5] a1 c3 c5
    list [close_to $c3 -3.4 0.034] [close_to $c5 -24.0 2.4] \
        [close_to [modelfit::saturation_fit $levels $a1 $c3 $c5] 0.12 0.0012]
} -result {ok ok ok}

test saturation-too-little {levels compressed by less than 1 dB fail} -body {
    modelfit::saturation_fit [clamped_levels 7.5 -3.4 0.0 1e3 {0.01 0.05 0.1}] 7.5 -3.4 0.0
} -returnCodes error -match glob -result {*too little to set psat*}

test saturation-shallow-code {too little compression fails with its own error code} -body {
    catch {modelfit::saturation_fit [clamped_levels 7.5 -3.4 0.0 1e3 {0.01 0.05 0.1}] 7.5 -3.4 0.0} message options
    dict get $options -errorcode
} -result {MODELFIT SHALLOW}

test unclamped-psat-known {the clamp sits at p(2 A) by hand, or at the hold below it, in both orders} -body {
    # c3 = -3: p(0.2) = 0.2 - 3 * 0.008 = 0.176, and the hold at 1/3 gives 2/9
    list [close_to [modelfit::unclamped_psat {{0.1 0.7} {0.05 0.4}} -3.0 0.0] 0.176 1e-12] \
        [close_to [modelfit::unclamped_psat {{0.05 0.4} {0.1 0.7}} -3.0 0.0] 0.176 1e-12] \
        [close_to [modelfit::unclamped_psat {{0.25 1.0}} -3.0 0.0] [expr {2.0 / 9.0}] 1e-12] \
        [close_to [modelfit::unclamped_psat {{0.5 1.0}} -0.69 1.06] 1.37 1e-12]
} -result {ok ok ok ok}

test unclamped-psat-empty {no levels fail} -body {
    modelfit::unclamped_psat {} -3.0 0.0
} -returnCodes error -match glob -result {*no levels*}

# Two-ports

test series-rc {series 50 ohm and 1 pF in 100 ohm, loaded in 100 ohm, by hand at 2 GHz} -body {
    set reactance [expr {-1.0 / (2.0 * $pi * 2e9 * 1e-12)}]
    set z [list 50.0 $reactance]
    set denominator [rfmeas::cadd $z {200.0 0.0}]
    set s11 [rfmeas::cdiv $z $denominator]
    set s21 [rfmeas::cdiv {200.0 0.0} $denominator]
    lassign [modelfit::terminate $s11 $s21 $s21 $s11 {100.0 0.0} 100.0] zin transfer
    list [close_complex $zin [list 150.0 $reactance] 1e-9] \
        [close_complex $transfer [rfmeas::cdiv {100.0 0.0} [list 150.0 $reactance]] 1e-12] \
        [close_to $reactance -79.5775 1e-4]
} -result {ok ok ok}

test pi-from-deck {simulated pi pad loaded in 200 ohm gives 126.92 ohm and 0.5455 by hand} -body {
    set path [file join $scratch_pi model_pi_ac.txt]
    lassign [modelfit::table_at $path 2e9 {v(f1) v(f2) v(r1) v(r2)}] v1f v2f v1r v2r
    lassign [rfmeas::s_matrix $v1f $v2f $v1r $v2r 1.0] s11 s12 s21 s22
    lassign [modelfit::terminate $s11 $s12 $s21 $s22 {200.0 0.0} 100.0] zin transfer
    list [close_complex $zin [list [expr {300.0 * 220.0 / 520.0}] 0.0] 1e-4] \
        [close_complex $transfer [list [expr {120.0 / 220.0}] 0.0] 1e-6]
} -result {ok ok}

test pi-loaded-run {the same pad simulated in its 200 ohm load agrees with the terminated S-parameters} -body {
    set path [file join $scratch_pi model_pi_ac.txt]
    lassign [modelfit::table_at $path 2e9 {v(f1) v(f2) v(r1) v(r2) v(l1) v(l2) i3}] v1f v2f v1r v2r v1 v2 i1
    lassign [rfmeas::s_matrix $v1f $v2f $v1r $v2r 1.0] s11 s12 s21 s22
    lassign [modelfit::terminate $s11 $s12 $s21 $s22 {200.0 0.0} 100.0] zin transfer
    list [close_complex $zin [rfmeas::cdiv $v1 $i1] 1e-3] \
        [close_complex $transfer [rfmeas::cdiv $v2 $v1] 1e-6]
} -result {ok ok}

# Output network and transconductance

test output-rc {rout and cout come back from impedances with the mixer load on} -body {
    set points {}
    foreach freq {2.0e9 2.4e9} {
        lappend points [list $freq [modelfit::output_load 2265.0 22.8e-15 $freq]]
    }
    lassign [modelfit::output_rc $points] rout cout
    list [close_to $rout 2265.0 1e-6] [close_to $cout 22.8e-15 1e-22]
} -result {ok ok}

test output-load-value {rout of 2 kohm beside the 2 kohm mixer load reads 1 kohm at 1 kHz} -body {
    lassign [modelfit::output_load 2000.0 1e-21 1e3] r x
    close_to $r 1000.0 1e-3
} -result ok

test gm-gives-gain {gm into the load gives the target gain's magnitude} -body {
    set zload [modelfit::output_load 2265.0 22.8e-15 2.0e9]
    set gain {3.1 -6.6}
    set gm [modelfit::transconductance $gain $zload]
    close_to [expr {$gm * [rfmeas::cabs $zload]}] [rfmeas::cabs $gain] 1e-12
} -result ok

test output-rc-negative {an active output conductance fails} -body {
    modelfit::output_rc [list [list 2e9 {-500.0 0.0}]]
} -returnCodes error -match glob -result {*not positive*}

# Noise

test noise-hand {F = 2 with a matched 100 ohm input and no off PA gives vn = sqrt(k T0 100)} -body {
    set vn [modelfit::noise_voltage 2.0 {100.0 0.0} 290.0 2e9 100.0 1e15 1e-24]
    list [close_to $vn [expr {sqrt($boltzmann * 290.0 * 100.0)}] 1e-15] [close_to $vn 6.3277e-10 1e-13]
} -result {ok ok}

test noise-round-trip {the model's factor from the fitted vn is the fitted factor, off PA at 358 K} -body {
    set vn [modelfit::noise_voltage 4.2 {77.8 21.3} 358.15 2e9]
    close_to [modelfit::model_noise_factor $vn {77.8 21.3} 358.15 2e9] 4.2 1e-9
} -result ok

test noise-below-pa {a factor below what the off PA gives fails} -body {
    modelfit::noise_voltage 1.01 {77.8 21.3} 358.15 2e9
} -returnCodes error -match glob -result {*below what the off PA alone gives*}

test noise-ngspice {ngspice .noise of the model's noise path reads the fitted 4.77 dB within 0.01 dB} -body {
    set vn [modelfit::noise_voltage 3.0 {80.0 20.0} 290.0 2e9]
    set scratch [run_deck model_noise_check.sp [list rnoise [expr {$vn * $vn / (4.0 * $boltzmann * 290.0)}]]]
    set transfer [rfmeas::cabs [lindex [modelfit::table_at [file join $scratch model_noise_ac.txt] 2e9 v(out)] 0]]
    set output [lindex [modelfit::table_at [file join $scratch model_noise.txt] 2e9 onoise_spectrum] 0]
    set factor [rfmeas::noise_factor [expr {$output ** 2}] [expr {4.0 * $boltzmann * 290.0 * 100.0 * $transfer ** 2}]]
    close_to [rfmeas::db10 $factor] [rfmeas::db10 3.0] 0.01
} -result ok

# Simulator output

test read-truncated {a wrdata table cut mid-row fails} -body {
    modelfit::table_at [file join $cases attenuator_ac_truncated.txt] 1e6 {v(f1)}
} -returnCodes error -match glob -result {*truncated*}

test read-garbled {a garbled wrdata number fails} -body {
    modelfit::table_at [file join $cases attenuator_ac_garbled.txt] 1e6 {v(f1)}
} -returnCodes error -match glob -result {*not a finite number*}

test read-no-row {a frequency that is not a row of the table fails} -body {
    modelfit::table_at [file join $scratch_pi model_pi_ac.txt] 2.4e9 {v(f1)}
} -returnCodes error -match glob -result {*has no row at 2.4e9*}

test read-missing-vector {a vector the table lacks fails} -body {
    modelfit::table_at [file join $scratch_pi model_pi_ac.txt] 2e9 {vout}
} -returnCodes error -match glob -result {*no vector "vout"*}

test read-tran-truncated {a transient table cut mid-number fails} -body {
    modelfit::tone_amplitudes [file join $cases model_tran_truncated.txt] 2e9 5e-9
} -returnCodes error -match glob -result {*truncated*}

test read-tran-backwards {a transient table whose time falls fails} -body {
    modelfit::tone_amplitudes [file join $cases model_tran_backwards.txt] 2e9 1e-11
} -returnCodes error -match glob -result {*does not rise*}

test read-tran-short {a transient shorter than its window fails} -body {
    modelfit::tone_amplitudes [file join $scratch_files tone_0.txt] 2e9 20e-9
} -returnCodes error -match glob -result {*shorter than*}

test read-log-nan {a nan figure in a log fails} -body {
    modelfit::log_figures [file join $cases model_log_nan.txt] {idd_a vocm_v}
} -returnCodes error -match glob -result {*idd_a*not a finite number*}

test read-log-garbled {a garbled figure in a log fails as missing} -body {
    modelfit::log_figures [file join $cases model_log_garbled.txt] {idd_a vocm_v}
} -returnCodes error -match glob -result {*figure "idd_a" is missing*}

test read-log-singular {a log with a singular matrix fails} -body {
    modelfit::log_figures [file join $cases log_singular.txt] {}
} -returnCodes error -match glob -result {*singular matrix*}

test read-log-figures {a clean log gives its figures} -body {
    write_file [file join $scratch_files clean.log] "idd_a = 1.5e-3\nvocm_v = 0.98\n"
    modelfit::log_figures [file join $scratch_files clean.log] {idd_a vocm_v}
} -result {idd_a 0.0015 vocm_v 0.98}

# Model card

proc full_parameters {} {
    set parameters [dict create fc0 2e9 fc1 2.4e9 rout 2265 cout 22.8e-15 vocm 1.0 \
        idd_rx 1.5e-3 idd_tx 0.2e-3 vsel 0.05]
    foreach set {rx0 rx1 tx0 tx1} {
        foreach name {rin xin gm c3 c5 psat vn} value {80 20 8.6e-3 -4.5 -40 0.12 8.3e-10} {
            dict set parameters ${name}_$set $value
        }
    }
    return $parameters
}

test card-complete {a full set gives one card with every parameter} -body {
    set text [modelfit::card ennix_fit [full_parameters]]
    list [lindex [split $text \n] 0] [regexp -all -line {^\+ \w+=} $text] [string match "*+ vn_tx1=8.3e-10\n+ )\n" $text]
} -result {{.model ennix_fit ennix_rxpath (} 36 1}

test card-missing {a parameter without a value fails} -body {
    modelfit::card ennix_fit [dict remove [full_parameters] vn_rx1]
} -returnCodes error -match glob -result {*vn_rx1 has no value*}

test card-unknown {a name the model lacks fails} -body {
    modelfit::card ennix_fit [dict set [full_parameters] gain_rx0 7]
} -returnCodes error -match glob -result {*"gain_rx0" is not a parameter*}

test card-nan {a NaN value fails} -body {
    set parameters [full_parameters]
    dict set parameters c3_rx0 nan
    modelfit::card ennix_fit $parameters
} -returnCodes error -match glob -result {*c3_rx0*not a finite number*}

file delete -force $scratch_root
puts "    removed $scratch_root"
cleanupTests
