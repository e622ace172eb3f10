# rfmeas tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools rfmeas.tcl]
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]
set boltzmann 1.380649e-23

# Run one deck of tests/cases in a scratch folder outside the tree
proc scratch_folder {name} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        rfmeas-test-[pid]-$name]
    file delete -force $scratch
    file mkdir $scratch
    return $scratch
}

proc run_deck {deck} {
    set scratch [scratch_folder [file rootname $deck]]
    set previous [pwd]
    cd $scratch
    try {
        exec ngspice -b [file join $::cases $deck] > ngspice.log 2>@1
    } finally {
        cd $previous
    }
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

# Exact S-parameters of a resistive T pad (series a, shunt b, series c) in z0
proc tee_pad {a b c z0} {
    set A [expr {1.0 + $a / $b}]
    set B [expr {$a + $c + $a * $c / $b}]
    set C [expr {1.0 / $b}]
    set D [expr {1.0 + $c / $b}]
    set denominator [expr {$A + $B / $z0 + $C * $z0 + $D}]
    return [list [expr {($A + $B / $z0 - $C * $z0 - $D) / $denominator}] \
                 [expr {2.0 / $denominator}] \
                 [expr {(-$A + $B / $z0 - $C * $z0 + $D) / $denominator}]]
}
lassign [tee_pad 26.0 35.0 26.0 50.0] pad_s11 pad_s21 pad_s22
set pad_loss_db [expr {-20.0 * log10($pad_s21)}]

set scratch_files [scratch_folder files]

# Run the decks, leaving a failed one to fail the tests that read it
foreach {name deck} {scratch_ac attenuator_ac.sp scratch_noise attenuator_noise.sp
                     scratch_rc rc_reflection.sp scratch_pi pi_mag.sp} {
    if {[catch {run_deck $deck} $name]} {
        puts "    $deck failed: [set $name]"
        set $name [file join $cases failed-$deck]
    }
}

# Attenuator of known loss

test atten-loss {T pad reads its analytic loss at 2 GHz within 0.01 dB} -body {
    set table [rfmeas::read_wrdata [file join $scratch_ac attenuator_ac.txt]]
    set emf [rfmeas::value_at $table v(src1) 2e9]
    set v1 [rfmeas::value_at $table v(f1) 2e9]
    set v2 [rfmeas::value_at $table v(f2) 2e9]
    lassign [rfmeas::s_from_ports $v1 $v2 $emf] s11 s21
    close_to [expr {-[rfmeas::db20 $s21]}] $pad_loss_db 0.01
} -result ok

test atten-loss-value {analytic loss of the 26/35/26 ohm pad is about 10.02 dB} -body {
    close_to $pad_loss_db 10.022 0.001
} -result ok

test atten-s11 {T pad reflection matches its analytic value} -body {
    set table [rfmeas::read_wrdata [file join $scratch_ac attenuator_ac.txt]]
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table v(f1) 2e9] \
        [rfmeas::value_at $table v(f2) 2e9] [rfmeas::value_at $table v(src1) 2e9]] s11
    close_to [lindex $s11 0] $pad_s11 1e-6
} -result ok

test atten-available-gain {reverse run gives s22 and the available gain} -body {
    set table [rfmeas::read_wrdata [file join $scratch_ac attenuator_ac.txt]]
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table v(f1) 2e9] \
        [rfmeas::value_at $table v(f2) 2e9] [rfmeas::value_at $table v(src1) 2e9]] s11 s21
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table v(r2) 2e9] \
        [rfmeas::value_at $table v(r1) 2e9] [rfmeas::value_at $table v(src2) 2e9]] s22
    set expected [expr {$pad_s21 ** 2 / (1.0 - $pad_s22 ** 2)}]
    close_to [rfmeas::available_gain $s21 $s22] $expected 1e-6
} -result ok

test atten-columns {complex vectors pair their columns, the scale is a column} -body {
    set table [rfmeas::read_wrdata [file join $scratch_ac attenuator_ac.txt]]
    list [dict get $table scale] [dict keys [dict get $table columns]] \
        [llength [lindex [rfmeas::column $table v(f2)] 0]] \
        [llength [rfmeas::column $table frequency]]
} -result {frequency {frequency v(src1) v(f1) v(f2) v(src2) v(r1) v(r2)} 2 41}

# Maximum available gain

# Image attenuation of a symmetric resistive pad from its ABCD matrix,
# 1 / (sqrt(AD) + sqrt(BC))^2, which is its MAG by hand
proc pad_mag {a b c} {
    set A [expr {1.0 + $a / $b}]
    set B [expr {$a + $c + $a * $c / $b}]
    set C [expr {1.0 / $b}]
    set D [expr {1.0 + $c / $b}]
    return [expr {1.0 / (sqrt($A * $D) + sqrt($B * $C)) ** 2}]
}

proc deck_s_matrix {table f} {
    rfmeas::s_matrix [rfmeas::value_at $table v(f1) $f] [rfmeas::value_at $table v(f2) $f] \
        [rfmeas::value_at $table v(r1) $f] [rfmeas::value_at $table v(r2) $f] \
        [rfmeas::value_at $table v(src1) $f]
}

test mag-matched-pad {a matched 6.02 dB pad has MAG 1/4, a positive loss} -body {
    set mag [rfmeas::max_available_gain {0 0} {0.5 0} {0.5 0} {0 0}]
    list [close_to $mag 0.25 1e-12] [close_to [expr {-[rfmeas::db10 $mag]}] 6.0206 1e-4]
} -result {ok ok}

test mag-pad-deck {the 26/35/26 ohm pad reads its image attenuation of 10.023 dB} -body {
    set table [rfmeas::read_wrdata [file join $scratch_ac attenuator_ac.txt]]
    set mag [rfmeas::max_available_gain {*}[deck_s_matrix $table 2e9]]
    list [close_to $mag [pad_mag 26.0 35.0 26.0] 1e-6] \
        [close_to [expr {-[rfmeas::db10 $mag]}] 10.0226 1e-3]
} -result {ok ok}

# Shunt G, series jX, shunt G: K = 1 + 2 (GX)^2 from the Y matrix, so
# 100 ohm and j50 ohm give K = 1.5 and MAG = 1.5 - sqrt(1.25) = 0.381966.
test mag-pi-deck {a mismatched pi of reactance and resistors reads K 1.5 and 4.180 dB} -body {
    set table [rfmeas::read_wrdata [file join $scratch_pi pi_mag.txt]]
    set s [deck_s_matrix $table 2e9]
    lassign [rfmeas::stability {*}$s] k delta
    set mag [rfmeas::max_available_gain {*}$s]
    list [close_to $k 1.5 1e-4] [close_to $mag 0.381966 1e-5] \
        [close_to [expr {-[rfmeas::db10 $mag]}] 4.1797 1e-3]
} -result {ok ok ok}

test mag-pi-not-plain {the pi's MAG differs from its plain |s21|^2 by more than 1 dB} -body {
    set table [rfmeas::read_wrdata [file join $scratch_pi pi_mag.txt]]
    lassign [deck_s_matrix $table 2e9] s11 s12 s21 s22
    set plain [expr {-[rfmeas::db20 $s21]}]
    set mag [expr {-[rfmeas::db10 [rfmeas::max_available_gain $s11 $s12 $s21 $s22]]}]
    expr {$plain - $mag > 1.0}
} -result 1

# K = 7.92 with |delta| = 1.315: K alone passes, mu = -0.911 does not
test mu-unstable {a two-port with K above 1 and |delta| above 1 reads mu -0.911} -body {
    set s {{1.2 0} {0.001 0} {5.0 0} {1.1 0}}
    lassign [rfmeas::stability {*}$s] k delta
    list [close_to $k 7.9225 1e-4] [close_to $delta 1.315 1e-6] \
        [close_to [rfmeas::mu_factor {*}$s] -0.91097 1e-4]
} -result {ok ok ok}

test mu-stable {s11 = s22 = 0.5, s12 = 0.1, s21 = 2 reads mu 0.75 / 0.675} -body {
    close_to [rfmeas::mu_factor {0.5 0} {0.1 0} {2.0 0} {0.5 0}] 1.111111 1e-5
} -result ok

test mu-pi-deck {the passive pi reads mu above 1} -body {
    set table [rfmeas::read_wrdata [file join $scratch_pi pi_mag.txt]]
    expr {[rfmeas::mu_factor {*}[deck_s_matrix $table 2e9]] > 1.0}
} -result 1

test mag-direction {a reverse run read as forward leaves s12 and s21 apart} -body {
    lassign [rfmeas::s_matrix {0.5 0} {0.25 0} {0.125 0} {0.5 0} 1.0] s11 s12 s21 s22
    list $s11 $s12 $s21 $s22
} -result {{0.0 0.0} {0.25 0.0} {0.5 0.0} {0.0 0.0}}

test mag-unstable {a two-port with K below 1 fails} -body {
    rfmeas::max_available_gain {0.5 0} {0.5 0} {2.0 0} {0.5 0}
} -returnCodes error -match glob -result {*not unconditionally stable (K = 0.53125,*}

test mag-reflecting {an input reflecting more than it receives fails} -body {
    rfmeas::max_available_gain {1.2 0} {0.3 0} {0.3 0} {0 0}
} -returnCodes error -match glob -result {*not unconditionally stable*}

test mag-unilateral {a zero s12 fails} -body {
    rfmeas::max_available_gain {0 0} {0 0} {0.5 0} {0 0}
} -returnCodes error -match glob -result {*s12 s21 is zero*}

test mag-garbled {a garbled parameter fails} -body {
    rfmeas::max_available_gain {0 0} {0.5 0} {0.5x 0} {0 0}
} -returnCodes error -match glob -result {*not a finite number*}

# Attenuator noise at 85 C

test atten-noise-85c {pad at 85 C reads 1 + (L - 1) T/T0 within 0.05 dB} -body {
    set transfer [rfmeas::read_wrdata [file join $scratch_noise attenuator_transfer.txt]]
    set noise [rfmeas::read_wrdata [file join $scratch_noise attenuator_noise.txt]]
    set gain [rfmeas::cdiv [rfmeas::value_at $transfer v(p2) 2e9] \
        [rfmeas::value_at $transfer v(src) 2e9]]
    set n_source [expr {4.0 * $boltzmann * 290.0 * 50.0 * [rfmeas::cabs $gain] ** 2}]
    set n_other [expr {[rfmeas::value_at $noise onoise_spectrum 2e9] ** 2}]
    set measured [rfmeas::noise_factor $n_other $n_source]
    set loss [expr {(1.0 - $pad_s22 ** 2) / $pad_s21 ** 2}]
    set expected [rfmeas::passive_nf $loss 358.15]
    close_to [rfmeas::db10 $measured] [rfmeas::db10 $expected] 0.05
} -result ok

test atten-noise-hot-source {the hot pad reads above its 290 K figure} -body {
    expr {[rfmeas::passive_nf 10.0 358.15] > [rfmeas::passive_nf 10.0 290.0] + 2.0}
} -result 1

# RC of known reflection

test rc-gamma {series 20 ohm and 2 pF reflect the analytic gamma at 1 GHz} -body {
    set table [rfmeas::read_wrdata [file join $scratch_rc rc_ac.txt]]
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table v(p1) 1e9] {0 0} \
        [rfmeas::value_at $table v(src) 1e9]] s11
    set load [list 20.0 [expr {-1.0 / (2.0 * $pi * 1e9 * 2e-12)}]]
    set gamma [rfmeas::cdiv [rfmeas::csub $load {50 0}] [rfmeas::cadd $load {50 0}]]
    list [close_to [rfmeas::cabs $s11] [rfmeas::cabs $gamma] 1e-6] \
         [close_to [rfmeas::cphase_deg $s11] [rfmeas::cphase_deg $gamma] 1e-3]
} -result {ok ok}

test rc-gamma-value {analytic gamma of the RC is 0.802 at -62.0 degrees} -body {
    set load [list 20.0 [expr {-1.0 / (2.0 * $pi * 1e9 * 2e-12)}]]
    set gamma [rfmeas::cdiv [rfmeas::csub $load {50 0}] [rfmeas::cadd $load {50 0}]]
    list [close_to [rfmeas::cabs $gamma] 0.8024 1e-4] \
         [close_to [rfmeas::cphase_deg $gamma] -61.99 0.01]
} -result {ok ok}

test rc-zin {s11 converts back to the RC impedance} -body {
    set table [rfmeas::read_wrdata [file join $scratch_rc rc_ac.txt]]
    lassign [rfmeas::s_from_ports [rfmeas::value_at $table v(p1) 1e9] {0 0} 1.0] s11
    lassign [rfmeas::zin $s11 50.0] resistance reactance
    list [close_to $resistance 20.0 1e-4] \
         [close_to $reactance [expr {-1.0 / (2.0 * $pi * 1e9 * 2e-12)}] 1e-4]
} -result {ok ok}

test rc-print {meas and print output agree with the wrdata table} -body {
    set table [rfmeas::read_wrdata [file join $scratch_rc rc_ac.txt]]
    set figures [rfmeas::read_print [file join $scratch_rc ngspice.log]]
    set v1 [rfmeas::value_at $table v(p1) 1e9]
    set printed [rfmeas::figure $figures v1_at_1g]
    list [close_to [rfmeas::figure $figures v1_mag] [rfmeas::cabs $v1] 1e-6] \
         [close_to [lindex $printed 0] [lindex $v1 0] 1e-5] \
         [close_to [lindex $printed 1] [lindex $v1 1] 1e-5]
} -result {ok ok ok}

# Broken ngspice output

test wrdata-truncated {a file cut mid-row fails} -body {
    rfmeas::read_wrdata [file join $cases attenuator_ac_truncated.txt]
} -returnCodes error -match glob -result {*truncated*}

test wrdata-cut-field {a file cut inside its last number fails} -body {
    rfmeas::read_wrdata [file join $cases attenuator_ac_cut_field.txt]
} -returnCodes error -match glob -result {*truncated*}

test wrdata-short-row {a row with fields missing fails and names its line} -body {
    rfmeas::read_wrdata [file join $cases attenuator_ac_short_row.txt]
} -returnCodes error -match glob -result {*line 6 has 11 fields, expected 13*}

test wrdata-garbled {a garbled number fails} -body {
    rfmeas::read_wrdata [file join $cases attenuator_ac_garbled.txt]
} -returnCodes error -match glob -result {*line 7*not a finite number*4.998l9755e-01*}

test wrdata-nan {a nan field fails} -body {
    rfmeas::read_wrdata [file join $cases attenuator_ac_nan.txt]
} -returnCodes error -match glob -result {*not a finite number*-nan*}

test wrdata-missing {a missing file fails} -body {
    rfmeas::read_wrdata [file join $cases no_such_output.txt]
} -returnCodes error -match glob -result {*cannot read*}

test wrdata-empty {an empty file fails} -setup {
    set path [write_file [file join $scratch_files empty.txt] ""]
} -body {
    rfmeas::read_wrdata $path
} -returnCodes error -match glob -result {*empty*}

test wrdata-no-header {rows without a header fail} -setup {
    set path [write_file [file join $scratch_files bare.txt] " 1.0e+00  2.0e+00 \n 2.0e+00  3.0e+00 \n"]
} -body {
    rfmeas::read_wrdata $path
} -returnCodes error -match glob -result {*no header*}

test wrdata-no-rows {a header alone fails} -setup {
    set path [write_file [file join $scratch_files header.txt] " time            v(out)          \n"]
} -body {
    rfmeas::read_wrdata $path
} -returnCodes error -match glob -result {*no data rows*}

test wrdata-inf {an overflowing number fails} -setup {
    set path [write_file [file join $scratch_files inf.txt] " time v(out) \n 0.0e+00 1.0e+999 \n"]
} -body {
    rfmeas::read_wrdata $path
} -returnCodes error -match glob -result {*not a finite number*}

test print-missing {an absent figure fails} -body {
    rfmeas::figure [dict create gain_db 12.0] iso_db
} -returnCodes error -match glob -result {*"iso_db" is missing*}

test print-nan {a nan figure fails} -setup {
    set path [write_file [file join $scratch_files nan.log] \
        "gain_db             =  -nan\nNo. of Data Rows : 1\niso_db = 3.2e+01\n"]
} -body {
    set figures [rfmeas::read_print $path]
    list [rfmeas::figure $figures iso_db] [catch {rfmeas::figure $figures gain_db} message] $message
} -match glob -result {32.0 1 *not a finite number*}

# Noise factor checks

test noise-negative-other {a negative network noise fails} -body {
    rfmeas::noise_factor -1e-19 2e-20
} -returnCodes error -match glob -result {*not positive*}

test noise-zero-source {a zero source share fails} -body {
    rfmeas::noise_factor 1e-19 0.0
} -returnCodes error -match glob -result {*not positive*}

test noise-nan {a nan term fails} -body {
    rfmeas::noise_factor NaN 2e-20
} -returnCodes error -match glob -result {*not a finite number*}

test noise-factor-value {noise factor is 1 + n_other / n_source} -body {
    rfmeas::noise_factor 3e-20 1e-20
} -result 4.0

test passive-gain {a loss below 1 is a negative contribution and fails} -body {
    rfmeas::passive_nf 0.9 300.0
} -returnCodes error -match glob -result {*negative noise contribution*}

test passive-rounding {a loss a hair below 1 reads a noiseless network} -body {
    rfmeas::passive_nf [expr {1.0 - 1e-12}] 300.0
} -result 1.0

test friis-value {Friis adds the second stage divided by the first gain} -body {
    close_to [rfmeas::friis 2.0 10.0 3.0] 2.2 1e-12
} -result ok

test friis-negative {a second stage below 1 fails} -body {
    rfmeas::friis 2.0 10.0 0.8
} -returnCodes error -match glob -result {*negative contribution*}

test friis-gain {a gain that is not positive fails} -body {
    rfmeas::friis 2.0 0.0 3.0
} -returnCodes error -match glob -result {*not positive*}

test available-gain-mismatch {an output mismatch raises the available gain} -body {
    close_to [rfmeas::available_gain {0.3 0.4} {0 -0.6}] [expr {0.25 / 0.64}] 1e-12
} -result ok

test available-gain-active {|s22| of 1 or more fails} -body {
    rfmeas::available_gain {0.5 0} {0.6 0.8}
} -returnCodes error -match glob -result {*not passive*}

test db20-zero {dB of zero fails} -body {
    rfmeas::db20 {0 0}
} -returnCodes error -match glob -result {*zero*}

test db10-negative {dB of a negative power fails} -body {
    rfmeas::db10 -2.0
} -returnCodes error -match glob -result {*not positive*}

test db-values {db20 and db10 of known ratios} -body {
    list [close_to [rfmeas::db20 {0 -0.5}] -6.0206 1e-4] [close_to [rfmeas::db10 0.5] -3.0103 1e-4]
} -result {ok ok}

# Table lookup

set lookup [dict create scale time columns [dict create \
    time {0.0 1.0 3.0} v(out) {0.0 2.0 -2.0} v(c) {{1.0 0.0} {0.0 1.0} {0.0 -3.0}}]]

test value-exact {an exact scale point returns its sample} -body {
    rfmeas::value_at $lookup v(out) [expr {1.0 + 1e-12}]
} -result 2.0

test value-interpolated {real values interpolate linearly} -body {
    rfmeas::value_at $lookup v(out) 2.5
} -result -1.0

test value-complex {complex values interpolate in both parts} -body {
    rfmeas::value_at $lookup v(c) 0.25
} -result {0.75 0.25}

test value-outside {a point outside the scale fails} -body {
    rfmeas::value_at $lookup v(out) 3.1
} -returnCodes error -match glob -result {*outside*}

test value-unknown {an unknown vector fails} -body {
    rfmeas::value_at $lookup v(in) 1.0
} -returnCodes error -match glob -result {*no vector "v(in)"*}

# Worst of several figures

test worst-max {largest of unequal values in both orders} -body {
    list [rfmeas::worst_max {-1.6 0.4}] [rfmeas::worst_max {0.4 -1.6}] [rfmeas::worst_max {-3 -2}]
} -result {0.4 0.4 -2.0}

test worst-min {smallest of unequal values in both orders} -body {
    list [rfmeas::worst_min {-1.6 0.4}] [rfmeas::worst_min {0.4 -1.6}] [rfmeas::worst_min {3 2}]
} -result {-1.6 -1.6 2.0}

test largest-magnitude {largest magnitude with mixed signs in both orders} -body {
    list [rfmeas::largest_magnitude {-1.6 0.4}] [rfmeas::largest_magnitude {0.4 -1.6}] \
         [rfmeas::largest_magnitude {-0.03 0.02}]
} -result {1.6 1.6 0.03}

test worst-empty {an empty list fails} -body {
    rfmeas::worst_max {}
} -returnCodes error -match glob -result {*empty*}

test worst-garbled {a non-number fails} -body {
    rfmeas::largest_magnitude {0.4 nan}
} -returnCodes error -match glob -result {*not a finite number*}

# Fourier component on a non-uniform grid

# Seeded jittered time steps about T/100 wide
proc jittered_grid {freq t_end seed} {
    expr {srand($seed)}
    set period [expr {1.0 / $freq}]
    set times {0.0}
    set time 0.0
    while {$time < $t_end} {
        set time [expr {min($time + $period / 100.0 * (0.2 + 1.6 * rand()), $t_end)}]
        lappend times $time
    }
    return $times
}

set tone_freq 2e9
set tone_times [jittered_grid $tone_freq 10e-9 7]
set tone_values {}
foreach time $tone_times {
    lappend tone_values [expr {0.7 * cos(2.0 * $pi * $tone_freq * $time + 35.0 * $pi / 180.0)
        + 0.2 * cos(4.0 * $pi * $tone_freq * $time) + 0.05}]
}

test fourier-tone {amplitude and phase of a tone with a harmonic and offset} -body {
    set component [rfmeas::fourier $tone_times $tone_values $tone_freq 2e-9 7e-9]
    list [close_to [rfmeas::cabs $component] 0.7 1e-3] \
         [close_to [rfmeas::cphase_deg $component] 35.0 0.1]
} -result {ok ok}

test fourier-harmonic {the second harmonic reads its own amplitude} -body {
    set component [rfmeas::fourier $tone_times $tone_values [expr {2 * $tone_freq}] 2e-9 7e-9]
    list [close_to [rfmeas::cabs $component] 0.2 1e-3] \
         [close_to [rfmeas::cphase_deg $component] 0.0 0.2]
} -result {ok ok}

test fourier-sine {a sine reads -90 degrees} -body {
    set values {}
    foreach time $tone_times {
        lappend values [expr {1.5 * sin(2.0 * $pi * $tone_freq * $time)}]
    }
    set component [rfmeas::fourier $tone_times $values $tone_freq 0.0 10e-9]
    list [close_to [rfmeas::cabs $component] 1.5 2e-3] \
         [close_to [rfmeas::cphase_deg $component] -90.0 0.1]
} -result {ok ok}

test average-offset {the mean of the tone is its 0.05 offset} -body {
    close_to [rfmeas::average $tone_times $tone_values 2e-9 7e-9] 0.05 1e-4
} -result ok

test average-ramp {a negative ramp averages to its midpoint, sign kept} -body {
    set values {}
    foreach time $tone_times {
        lappend values [expr {-2.0e-3 - 1.0e5 * $time}]
    }
    close_to [rfmeas::average $tone_times $values 2e-9 6e-9] -2.4e-3 1e-8
} -result ok

test average-outside {a window past the data fails} -body {
    rfmeas::average $tone_times $tone_values 8e-9 11e-9
} -returnCodes error -match glob -result {*outside the data*}

test fourier-partial-period {a window of 2.5 periods fails} -body {
    rfmeas::fourier $tone_times $tone_values $tone_freq 2e-9 3.25e-9
} -returnCodes error -match glob -result {*not a whole number*}

test fourier-outside {a window past the data fails} -body {
    rfmeas::fourier $tone_times $tone_values $tone_freq 8e-9 11e-9
} -returnCodes error -match glob -result {*outside the data*}

test fourier-sparse {fewer than 8 samples a period fails} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 60} {incr k} {
        set time [expr {$k * 10e-9 / 60}]
        lappend times $time
        lappend values [expr {cos(2.0 * $pi * $tone_freq * $time)}]
    }
    rfmeas::fourier $times $values $tone_freq 0.0 10e-9
} -returnCodes error -match glob -result {*fewer than 8*}

# Envelope and settling

test envelope-step {envelope follows an amplitude step period by period} -body {
    set freq 1e9
    set times [jittered_grid $freq 20e-9 11]
    set values {}
    foreach time $times {
        set amplitude [expr {$time < 10e-9 ? 0.5 : 1.0}]
        lappend values [expr {$amplitude * sin(2.0 * $pi * $freq * $time)}]
    }
    set points [rfmeas::envelope $times $values $freq 0.0 20e-9]
    list [llength $points] \
        [close_to [lindex $points 0 0] 0.5e-9 1e-15] \
        [close_to [lindex $points 4 1] 0.5 2e-3] \
        [close_to [lindex $points 15 1] 1.0 2e-3]
} -result {20 ok ok ok}

# Exponential rise after an event at 200 ns with tau = 100 ns. Within 1 dB of
# the final value after tau * -ln(1 - 10^(-1/20)) = 221.9 ns.
set rising {}
for {set k 0} {$k < 4000} {incr k} {
    set time [expr {$k * 0.5e-9}]
    if {$time < 200e-9} {
        lappend rising [list $time 0.01]
    } else {
        lappend rising [list $time [expr {1.0 - exp(-($time - 200e-9) / 100e-9)}]]
    }
}

test settle-rising {settling of an exponential rise} -body {
    close_to [rfmeas::settle_time $rising 1.0 1.0 200e-9] 221.9e-9 0.6e-9
} -result ok

test settle-overshoot {an approach from above counts too} -body {
    set falling {}
    for {set k 0} {$k < 2000} {incr k} {
        set time [expr {$k * 0.5e-9}]
        lappend falling [list $time [expr {1.0 + 0.3 * exp(-$time / 100e-9)}]]
    }
    close_to [rfmeas::settle_time $falling 1.0 1.0 0.0] 90.0e-9 0.6e-9
} -result ok

test settle-never {an envelope that ends outside the band fails} -body {
    rfmeas::settle_time [lrange $rising 0 500] 1.0 1.0 200e-9
} -returnCodes error -match glob -result {*never settles*}

# Mode readiness

# Rising and falling exponentials from 50 ns, sampled every 1 ns to 2 us
set ready_time {}
set ready_slow {}
set ready_fast {}
set ready_gate {}
for {set k 0} {$k <= 2000} {incr k} {
    set time [expr {$k * 1e-9}]
    set age [expr {max($time - 50e-9, 0.0)}]
    lappend ready_time $time
    lappend ready_slow [expr {3.3 * (1.0 - exp(-$age / 300e-9))}]
    lappend ready_fast [expr {3.3 * (1.0 - exp(-$age / 100e-9))}]
    lappend ready_gate [expr {3.3 * exp(-$age / 20e-9)}]
}

test ready-slowest {the slower rise sets the time, in both orders} -body {
    set expected [expr {300e-9 * log(10.0)}]
    set fast [list fast $ready_fast 3.3 0.33]
    set slow [list slow $ready_slow 3.3 0.33]
    lassign [rfmeas::ready_time $ready_time [list $fast $slow] 50e-9] first first_label
    lassign [rfmeas::ready_time $ready_time [list $slow $fast] 50e-9] second second_label
    list [close_to $first $expected 0.1e-9] $first_label [close_to $second $expected 0.1e-9] $second_label
} -result {ok slow ok slow}

test ready-falling {a falling gate enters its band from above} -body {
    lassign [rfmeas::ready_time $ready_time [list [list gate $ready_gate 0.0 0.33]] 50e-9] time label
    list [close_to $time [expr {20e-9 * log(10.0)}] 0.1e-9] $label
} -result {ok gate}

test ready-never {a signal that ends outside its band fails} -body {
    rfmeas::ready_time $ready_time [list [list slow $ready_slow 3.3 0.001]] 50e-9
} -returnCodes error -match glob -result {*slow ends outside*}

test ready-missing {no signals, or a short waveform, fails} -body {
    list [catch {rfmeas::ready_time $ready_time {} 50e-9}] \
         [catch {rfmeas::ready_time $ready_time [list [list slow [lrange $ready_slow 0 99] 3.3 0.33]] 50e-9}]
} -result {1 1}

test ready-garbled {a non-number sample or target fails} -body {
    list [catch {rfmeas::ready_time $ready_time [list [list slow [lreplace $ready_slow 1500 1500 nan] 3.3 0.33]] 50e-9}] \
         [catch {rfmeas::ready_time $ready_time [list [list slow $ready_slow vdd 0.33]] 50e-9}]
} -result {1 1}

# Antenna level

test dbm-known {23 dBm and 0 dBm into 100 ohm, and 10 dBm into 50 ohm} -body {
    list [close_to [rfmeas::peak_dbm 6.317060 100.0] 23.0 1e-4] \
         [close_to [rfmeas::peak_dbm 0.447214 100.0] 0.0 1e-4] \
         [close_to [rfmeas::peak_dbm 1.0 50.0] 10.0 1e-4]
} -result {ok ok ok}

test dbm-garbled {a zero, negative or garbled input fails} -body {
    list [catch {rfmeas::peak_dbm 0.0 100.0}] [catch {rfmeas::peak_dbm 1.0 -100.0}] \
         [catch {rfmeas::peak_dbm 6.3x 100.0}] [catch {rfmeas::peak_dbm {} 100.0}]
} -result {1 1 1 1}

# Terminal stress

set stress [dict create scale time columns [dict create \
    time {0 1 2 3} \
    d1 {0.0 5.0 1.0 0.0} s1 {0.0 0.0 0.0 0.0} g1 {0.0 -5.3 0.0 0.0} \
    d2 {0.0 1.0 4.6 0.0}]]

test stress-pair {the smallest margin names its pair, with a negative excursion} -body {
    set items {
        {M1_ds d1 s1 5.5}
        {M1_gs g1 s1 5.5}
        {M2_d d2 0 5.0}
    }
    set forward [rfmeas::stress_margin $stress $items]
    set backward [rfmeas::stress_margin $stress [lreverse $items]]
    list [close_to [lindex $forward 0] 0.2 1e-9] [lindex $forward 1] [lindex $backward 1]
} -result {ok M1_gs M1_gs}

test stress-limits {a lower limit can set the margin over a larger swing} -body {
    lindex [rfmeas::stress_margin $stress {{M1_ds d1 s1 5.5} {M2_d d2 0 5.0}}] 1
} -result M2_d

test stress-unknown {an unknown node fails} -body {
    rfmeas::stress_margin $stress {{M3_ds d3 s1 5.5}}
} -returnCodes error -match glob -result {*no vector "d3"*}

test stress-junction-forward {a junction forward by 0.6 V fails a 0.5 V forward limit, in both orders} -body {
    set table [dict create scale time columns [dict create \
        time {0 1 2} pw {0.0 0.6 0.0} dn {0.0 0.0 0.0} d1 {0.0 1.0 0.0} s1 {0.0 0.0 0.0}]]
    set items {{well pw dn 5.5 0.5} {M1_ds d1 s1 5.5}}
    set forward [rfmeas::stress_margin $table $items]
    set backward [rfmeas::stress_margin $table [lreverse $items]]
    list [close_to [lindex $forward 0] -0.1 1e-9] [lindex $forward 1] [lindex $backward 1]
} -result {ok well well}

test stress-junction-reverse {a junction reversed by 5.0 V passes a 5.5 V rating, in both orders} -body {
    set table [dict create scale time columns [dict create \
        time {0 1 2} pw {0.0 -5.0 0.0} dn {0.0 0.0 0.0} d1 {0.0 5.2 0.0} s1 {0.0 0.0 0.0}]]
    set items {{well pw dn 5.5 0.5} {M1_ds d1 s1 5.5}}
    set forward [rfmeas::stress_margin $table $items]
    set backward [rfmeas::stress_margin $table [lreverse $items]]
    list [close_to [lindex $forward 0] 0.3 1e-9] [lindex $forward 1] [lindex $backward 1]
} -result {ok M1_ds M1_ds}

test stress-junction-sign {the same 0.6 V passes reversed and fails forward, with ground on either side} -body {
    set table [dict create scale time columns [dict create time {0 1} n {0.0 0.6}]]
    list [close_to [lindex [rfmeas::stress_margin $table {{body 0 n 5.5 0.5}}] 0] 4.9 1e-9] \
         [close_to [lindex [rfmeas::stress_margin $table {{body n 0 5.5 0.5}}] 0] -0.1 1e-9]
} -result {ok ok}

test stress-garbled {a pair of the wrong length or with both nodes grounded fails} -body {
    list [catch {rfmeas::stress_margin $stress {{M1_ds d1 s1}}}] \
         [catch {rfmeas::stress_margin $stress {{M1 0 0 5.5}}}] \
         [catch {rfmeas::stress_margin $stress {{M1 d1 s1 5.5 x}}}]
} -result {1 1 1}

# Remove scratch folders
foreach scratch [list $scratch_ac $scratch_noise $scratch_rc $scratch_pi $scratch_files] {
    file delete -force $scratch
}

cleanupTests
