# RF measurement library

package require Tcl 8.6
package provide rfmeas 1.0

namespace eval rfmeas {
    namespace export read_wrdata column value_at read_print figure \
        complex cadd csub cmul cdiv cscale cabs cconj cphase_deg \
        s_from_ports s_matrix stability mu_factor max_available_gain db20 db10 peak_dbm zin \
        available_gain passive_nf noise_factor friis fourier envelope settle_time \
        window_isolation peak_excursion ready_time stress_margin \
        worst_max worst_min worst_min_at largest_magnitude

    variable reference_kelvin 290.0
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Numbers

proc rfmeas::finite {x} {
    variable decimal
    if {![regexp $decimal $x]} {
        return 0
    }
    if {[catch {expr {double($x)}} value] || [string match -nocase *inf* $value]} {
        return 0
    }
    return 1
}

proc rfmeas::number {x what} {
    if {![finite $x]} {
        error "rfmeas: $what is not a finite number: \"$x\""
    }
    return [expr {double($x)}]
}

proc rfmeas::numbers {values what} {
    if {![llength $values]} {
        error "rfmeas: $what is empty"
    }
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

# Complex arithmetic

proc rfmeas::complex {x} {
    switch -- [llength $x] {
        1 {
            return [list [number $x "real part"] 0.0]
        }
        2 {
            lassign $x re im
            return [list [number $re "real part"] [number $im "imaginary part"]]
        }
        default {
            error "rfmeas: \"$x\" is neither a real nor a complex {re im} value"
        }
    }
}

proc rfmeas::cadd {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc rfmeas::csub {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc rfmeas::cmul {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rfmeas::cdiv {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "rfmeas: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc rfmeas::cscale {k a} {
    set k [number $k "scale factor"]
    lassign [complex $a] re im
    return [list [expr {$k * $re}] [expr {$k * $im}]]
}

proc rfmeas::cabs {a} {
    lassign [complex $a] re im
    return [expr {hypot($re, $im)}]
}

proc rfmeas::cconj {a} {
    lassign [complex $a] re im
    return [list $re [expr {-$im}]]
}

proc rfmeas::cphase_deg {a} {
    lassign [complex $a] re im
    if {$re == 0.0 && $im == 0.0} {
        error "rfmeas: phase of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# ngspice wrdata tables

proc rfmeas::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rfmeas: cannot read $what \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "rfmeas: $what \"$path\" is empty"
    }
    return $text
}

proc rfmeas::read_wrdata {path} {
    set text [read_text $path "wrdata file"]

    # A row cut inside its last number can still parse, but ngspice ends every
    # row with a newline, so a missing one marks a truncated file.
    if {[string index $text end] ne "\n"} {
        error "rfmeas: \"$path\" is truncated (last row has no newline)"
    }

    # Split the header into vectors
    set lines [split [string trimright $text \n] \n]
    set header_index 0
    while {[string trim [lindex $lines $header_index]] eq ""} {
        incr header_index
    }
    set names [regexp -all -inline {\S+} [lindex $lines $header_index]]
    foreach name $names {
        if {[finite $name]} {
            error "rfmeas: \"$path\" has no header of vector names (set wr_vecnames)"
        }
    }
    set scale [lindex $names 0]
    set layout [list [list $scale 1]]
    set index 1
    while {$index < [llength $names]} {
        set name [lindex $names $index]
        if {[lindex $names $index+1] eq $name} {
            lappend layout [list $name 2]
            incr index 2
        } else {
            lappend layout [list $name 1]
            incr index
        }
    }
    set seen {}
    foreach entry $layout {
        set name [lindex $entry 0]
        if {[dict exists $seen $name]} {
            error "rfmeas: \"$path\" names vector \"$name\" twice"
        }
        dict set seen $name {}
    }

    # Read the rows
    set width [llength $names]
    set data [lrepeat [llength $layout] {}]
    set rows 0
    set line_number $header_index
    foreach line [lrange $lines $header_index+1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "rfmeas: \"$path\" line [expr {$line_number + 1}] has\
                [llength $fields] fields, expected $width (truncated or garbled)"
        }
        set position 0
        set column 0
        foreach entry $layout {
            set parts {}
            foreach field [lrange $fields $position [expr {$position + [lindex $entry 1] - 1}]] {
                if {![finite $field]} {
                    error "rfmeas: \"$path\" line [expr {$line_number + 1}] has\
                        a field that is not a finite number: \"$field\""
                }
                lappend parts [expr {double($field)}]
            }
            if {[llength $parts] == 1} {
                lset data $column end+1 [lindex $parts 0]
            } else {
                lset data $column end+1 $parts
            }
            incr position [lindex $entry 1]
            incr column
        }
        incr rows
    }
    if {$rows == 0} {
        error "rfmeas: \"$path\" has no data rows"
    }

    set columns [dict create]
    foreach entry $layout values $data {
        dict set columns [lindex $entry 0] $values
    }
    return [dict create scale $scale columns $columns]
}

proc rfmeas::column {table name} {
    if {![dict exists $table columns $name]} {
        set known [dict keys [dict get $table columns]]
        error "rfmeas: no vector \"$name\" in the table (has: $known)"
    }
    return [dict get $table columns $name]
}

proc rfmeas::near {a b} {
    set tolerance [expr {1e-9 * max(abs($a), abs($b))}]
    return [expr {abs($a - $b) <= $tolerance}]
}

proc rfmeas::interpolate {a b fraction} {
    if {[llength $a] == 1} {
        return [expr {$a + ($b - $a) * $fraction}]
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x + ($y - $x) * $fraction}]
    }
    return $result
}

# Index of the last sample at or below x, by bisection on a rising scale
proc rfmeas::bisect {scale x} {
    set low 0
    set high [expr {[llength $scale] - 1}]
    if {[lindex $scale $low] > $x} {
        return -1
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $scale $high] <= $x} {
        return $high
    }
    return $low
}

proc rfmeas::sample_at {scale values x} {
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {$last < $first} {
        error "rfmeas: scale falls, expected a rising scale"
    }
    if {($x < $first && ![near $x $first]) || ($x > $last && ![near $x $last])} {
        error "rfmeas: $x is outside the scale range \[$first, $last\]"
    }
    set low [bisect $scale $x]
    foreach index [list $low [expr {$low + 1}]] {
        if {$index >= 0 && $index < [llength $scale] && [near [lindex $scale $index] $x]} {
            return [lindex $values $index]
        }
    }
    set high [expr {$low + 1}]
    set xlow [lindex $scale $low]
    set xhigh [lindex $scale $high]
    return [interpolate [lindex $values $low] [lindex $values $high] \
        [expr {($x - $xlow) / ($xhigh - $xlow)}]]
}

proc rfmeas::value_at {table name x} {
    set x [number $x "abscissa"]
    set scale [column $table [dict get $table scale]]
    set values [column $table $name]
    return [sample_at $scale $values $x]
}

# ngspice print, echo and meas output

proc rfmeas::read_print {path} {
    variable decimal
    set text [read_text $path "ngspice log"]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set parts [split [string trimright $value ,] ,]
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            dict set figures $name [string tolower $value]
        } elseif {[llength $parts] == 1 && [finite $value]} {
            dict set figures $name [expr {double($value)}]
        } elseif {[llength $parts] == 2 && [finite [lindex $parts 0]] && [finite [lindex $parts 1]]} {
            dict set figures $name [list [expr {double([lindex $parts 0])}] \
                                         [expr {double([lindex $parts 1])}]]
        }
    }
    return $figures
}

proc rfmeas::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "rfmeas: figure \"$name\" is missing"
    }
    set value [dict get $figures $name]
    foreach part $value {
        number $part "figure \"$name\""
    }
    return $value
}

# S-parameters and gain

proc rfmeas::s_from_ports {v1 v2 emf} {
    if {[cabs $emf] == 0.0} {
        error "rfmeas: source EMF is zero"
    }
    set s11 [csub [cscale 2.0 [cdiv $v1 $emf]] {1.0 0.0}]
    set s21 [cscale 2.0 [cdiv $v2 $emf]]
    return [list $s11 $s21]
}

proc rfmeas::db20 {x} {
    set magnitude [cabs $x]
    if {$magnitude == 0.0} {
        error "rfmeas: dB of zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc rfmeas::db10 {x} {
    set x [number $x "power ratio"]
    if {$x <= 0.0} {
        error "rfmeas: dB of a power ratio that is not positive: $x"
    }
    return [expr {10.0 * log10($x)}]
}

# Power in dBm of a sine of peak amplitude peak_v across r_ohm
proc rfmeas::peak_dbm {peak_v r_ohm} {
    set peak_v [number $peak_v "peak amplitude"]
    set r_ohm [number $r_ohm "load resistance"]
    if {$r_ohm <= 0.0} {
        error "rfmeas: load resistance must be positive: $r_ohm"
    }
    if {$peak_v <= 0.0} {
        error "rfmeas: peak amplitude must be positive: $peak_v"
    }
    return [expr {10.0 * log10($peak_v * $peak_v / (2.0 * $r_ohm) / 1e-3)}]
}

proc rfmeas::zin {s11 z0} {
    set z0 [number $z0 "reference impedance"]
    if {$z0 <= 0.0} {
        error "rfmeas: reference impedance must be positive"
    }
    set denominator [csub {1.0 0.0} $s11]
    if {[cabs $denominator] == 0.0} {
        error "rfmeas: s11 = 1 is an open circuit"
    }
    return [cscale $z0 [cdiv [cadd {1.0 0.0} $s11] $denominator]]
}

proc rfmeas::available_gain {s21 s22} {
    set reflected [cabs $s22]
    if {$reflected >= 1.0} {
        error "rfmeas: |s22| = $reflected, so the output is not passive"
    }
    set forward [cabs $s21]
    return [expr {$forward * $forward / (1.0 - $reflected * $reflected)}]
}

# S-parameters of a two-port from a forward run (EMF at port 1) and a reverse
# run (EMF at port 2), both ports at the same reference impedance
proc rfmeas::s_matrix {v1_forward v2_forward v1_reverse v2_reverse emf} {
    lassign [s_from_ports $v1_forward $v2_forward $emf] s11 s21
    lassign [s_from_ports $v2_reverse $v1_reverse $emf] s22 s12
    return [list $s11 $s12 $s21 $s22]
}

# Rollett factor K and |delta|
proc rfmeas::stability {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "rfmeas: s12 s21 is zero, K is undefined"
    }
    set k [expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + [cabs $delta] ** 2) / (2.0 * $loop)}]
    return [list $k [cabs $delta]]
}

# Edwards-Sinsky factor mu, the distance from the centre of the Smith chart
# to the nearest unstable load. mu > 1 alone is enough for unconditional
# stability, where K > 1 also needs |delta| < 1.
proc rfmeas::mu_factor {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [cconj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "rfmeas: mu is undefined for this two-port"
    }
    return [expr {(1.0 - [cabs $s11] ** 2) / $denominator}]
}

# Maximum available gain, |s21/s12| (K - sqrt(K^2 - 1)), of an unconditionally
# stable two-port. A lossless reciprocal two-port has K = 1 exactly, so K is
# allowed to fall below 1 by rounding only.
proc rfmeas::max_available_gain {s11 s12 s21 s22} {
    lassign [stability $s11 $s12 $s21 $s22] k delta
    if {$k < 1.0 - 1e-9 || $delta >= 1.0} {
        error [format "rfmeas: two-port is not unconditionally stable (K = %.6g, |delta| = %.6g)" $k $delta]
    }
    set k [expr {max($k, 1.0)}]
    return [expr {[cabs $s21] / [cabs $s12] * ($k - sqrt($k * $k - 1.0))}]
}

# Noise

proc rfmeas::passive_nf {loss temp_k} {
    variable reference_kelvin
    set loss [number $loss "loss"]
    set temp_k [number $temp_k "temperature"]
    if {$temp_k <= 0.0} {
        error "rfmeas: temperature must be positive kelvin: $temp_k"
    }
    set excess [expr {$loss - 1.0}]
    if {$excess < -1e-9} {
        error "rfmeas: loss $loss is below 1, a negative noise contribution"
    }
    return [expr {1.0 + max($excess, 0.0) * $temp_k / $reference_kelvin}]
}

proc rfmeas::noise_factor {n_other n_source} {
    set n_other [number $n_other "noise of the network"]
    set n_source [number $n_source "noise of the source"]
    if {$n_other <= 0.0} {
        error "rfmeas: noise of the network is $n_other, not positive"
    }
    if {$n_source <= 0.0} {
        error "rfmeas: noise of the source is $n_source, not positive"
    }
    return [expr {1.0 + $n_other / $n_source}]
}

proc rfmeas::friis {f1 g1 f2} {
    set f1 [number $f1 "first noise factor"]
    set g1 [number $g1 "first available gain"]
    set f2 [number $f2 "second noise factor"]
    if {$g1 <= 0.0} {
        error "rfmeas: available gain $g1 is not positive"
    }
    if {$f1 < 1.0 - 1e-9 || $f2 < 1.0 - 1e-9} {
        error "rfmeas: noise factor below 1 ($f1, $f2), a negative contribution"
    }
    return [expr {$f1 + ($f2 - 1.0) / $g1}]
}

# Transient waveforms

# Integrate v cos and v sin over [t0, t1] by the trapezoid rule, starting the
# search at index hint. Returns the component and the samples inside.
proc rfmeas::window_component {t v freq t0 t1 hint} {
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set count [llength $t]
    set index [expr {max($hint, 0)}]
    while {$index < $count && [lindex $t $index] < $t0 && ![near [lindex $t $index] $t0]} {
        incr index
    }
    set points [list [list $t0 [sample_at $t $v $t0]]]
    set inside 0
    while {$index < $count} {
        set time [lindex $t $index]
        if {$time > $t1 || [near $time $t1]} {
            if {[near $time $t1]} {
                incr inside
            }
            break
        }
        if {![near $time $t0]} {
            lappend points [list $time [lindex $v $index]]
        }
        incr inside
        incr index
    }
    lappend points [list $t1 [sample_at $t $v $t1]]

    set cosine 0.0
    set sine 0.0
    lassign [lindex $points 0] previous_time previous_value
    set previous_cos [expr {$previous_value * cos($omega * $previous_time)}]
    set previous_sin [expr {$previous_value * sin($omega * $previous_time)}]
    foreach point [lrange $points 1 end] {
        lassign $point time value
        set value_cos [expr {$value * cos($omega * $time)}]
        set value_sin [expr {$value * sin($omega * $time)}]
        set step [expr {$time - $previous_time}]
        set cosine [expr {$cosine + 0.5 * $step * ($previous_cos + $value_cos)}]
        set sine [expr {$sine + 0.5 * $step * ($previous_sin + $value_sin)}]
        set previous_time $time
        set previous_cos $value_cos
        set previous_sin $value_sin
    }
    set span [expr {$t1 - $t0}]
    return [list [list [expr {2.0 * $cosine / $span}] [expr {-2.0 * $sine / $span}]] \
        $inside $index]
}

proc rfmeas::check_waveform {t v} {
    if {[llength $t] != [llength $v]} {
        error "rfmeas: time has [llength $t] samples, the waveform [llength $v]"
    }
    if {[llength $t] < 2} {
        error "rfmeas: waveform has fewer than 2 samples"
    }
    foreach value $v {
        if {[llength $value] != 1} {
            error "rfmeas: waveform must be real"
        }
    }
}

proc rfmeas::check_window {t t0 t1} {
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$t1 <= $t0} {
        error "rfmeas: window \[$t0, $t1\] is empty"
    }
    if {($t0 < $first && ![near $t0 $first]) || ($t1 > $last && ![near $t1 $last])} {
        error "rfmeas: window \[$t0, $t1\] is outside the data \[$first, $last\]"
    }
}

proc rfmeas::fourier {t v freq t0 t1} {
    check_waveform $t $v
    set freq [number $freq "frequency"]
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    if {$freq <= 0.0} {
        error "rfmeas: frequency must be positive"
    }
    check_window $t $t0 $t1
    set periods [expr {($t1 - $t0) * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6 * $whole} {
        error "rfmeas: window holds $periods periods, not a whole number"
    }
    set start [expr {max([bisect $t $t0], 0)}]
    lassign [window_component $t $v $freq $t0 $t1 $start] component inside
    if {$inside < 8 * $whole} {
        error "rfmeas: window has $inside samples for $whole periods, fewer than 8 a period"
    }
    return $component
}

proc rfmeas::envelope {t v freq t_start t_end} {
    check_waveform $t $v
    set freq [number $freq "frequency"]
    set t_start [number $t_start "envelope start"]
    set t_end [number $t_end "envelope end"]
    if {$freq <= 0.0} {
        error "rfmeas: frequency must be positive"
    }
    check_window $t $t_start $t_end
    set period [expr {1.0 / $freq}]
    set periods [expr {int(floor(($t_end - $t_start) * $freq + 1e-6))}]
    if {$periods < 1} {
        error "rfmeas: \[$t_start, $t_end\] holds no whole period"
    }
    set result {}
    set hint [expr {max([bisect $t $t_start], 0)}]
    for {set k 0} {$k < $periods} {incr k} {
        set w0 [expr {$t_start + $k * $period}]
        set w1 [expr {$t_start + ($k + 1) * $period}]
        lassign [window_component $t $v $freq $w0 $w1 $hint] component inside next
        if {$inside < 8} {
            error "rfmeas: period at $w0 has $inside samples, fewer than 8"
        }
        lappend result [list [expr {0.5 * ($w0 + $w1)}] [cabs $component]]
        set hint [expr {max($next - 2, 0)}]
    }
    return $result
}

# Isolation from v_in to v_out at freq in consecutive windows of width from
# t0 to t1, by the Fourier component over each window. Returns a list of
# {window start, isolation in dB}.
proc rfmeas::window_isolation {t v_in v_out freq t0 t1 width} {
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    set width [number $width "window width"]
    if {$width <= 0.0} {
        error "rfmeas: window width must be positive"
    }
    set count [expr {($t1 - $t0) / $width}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6 * $whole} {
        error "rfmeas: \[$t0, $t1\] holds $count windows of $width, not a whole number"
    }
    set v_in [numbers $v_in "input waveform"]
    set v_out [numbers $v_out "output waveform"]
    set result {}
    for {set k 0} {$k < $whole} {incr k} {
        set w0 [expr {$t0 + $k * $width}]
        set w1 [expr {$t0 + ($k + 1) * $width}]
        set input [fourier $t $v_in $freq $w0 $w1]
        set output [fourier $t $v_out $freq $w0 $w1]
        lappend result [list $w0 [db20 [cdiv $input $output]]]
    }
    return $result
}

# Largest magnitude over several waveforms of one time scale. Each signal is
# {label values}. Returns the magnitude, its time and the label that sets it.
proc rfmeas::peak_excursion {t signals} {
    if {![llength $signals]} {
        error "rfmeas: no signals to search"
    }
    set peak {}
    foreach signal $signals {
        if {[llength $signal] != 2} {
            error "rfmeas: signal \"[string range $signal 0 40]\" is not {label values}"
        }
        lassign $signal label values
        check_waveform $t $values
        foreach time $t value $values {
            set magnitude [expr {abs([number $value "sample of $label"])}]
            if {![llength $peak] || $magnitude > [lindex $peak 0]} {
                set peak [list $magnitude [number $time "time"] $label]
            }
        }
    }
    return $peak
}

# Settling is counted from t_event to the first point of the final run that
# stays within tol_db of final. A run that begins before t_event gives 0.
proc rfmeas::settle_time {envelope final tol_db t_event} {
    set final [number $final "final amplitude"]
    set tol_db [number $tol_db "tolerance"]
    set t_event [number $t_event "event time"]
    if {$final <= 0.0 || $tol_db <= 0.0} {
        error "rfmeas: final amplitude and tolerance must be positive"
    }
    if {![llength $envelope]} {
        error "rfmeas: envelope is empty"
    }
    set last_outside -1
    set index 0
    foreach point $envelope {
        lassign $point time amplitude
        number $time "envelope time"
        set amplitude [number $amplitude "envelope amplitude"]
        if {$amplitude <= 0.0 || abs(20.0 * log10($amplitude / $final)) > $tol_db} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside == [llength $envelope] - 1} {
        error "rfmeas: envelope never settles within $tol_db dB of $final"
    }
    set settled [lindex $envelope [expr {$last_outside + 1}] 0]
    return [expr {max($settled - $t_event, 0.0)}]
}

# Time from t_event until every signal stays within its tolerance of its
# target to the end of the data, with the crossing of the last one to enter
# interpolated. Each signal is {label values target tolerance}. Returns the
# time and the label of the signal that sets it.
proc rfmeas::ready_time {t signals t_event} {
    set t_event [number $t_event "event time"]
    if {![llength $signals]} {
        error "rfmeas: no signals to wait for"
    }
    set count [llength $t]
    set latest {}
    foreach signal $signals {
        if {[llength $signal] != 4} {
            error "rfmeas: signal \"[string range $signal 0 40]\" is not {label values target tolerance}"
        }
        lassign $signal label values target tolerance
        check_waveform $t $values
        set target [number $target "target of $label"]
        set tolerance [number $tolerance "tolerance of $label"]
        if {$tolerance <= 0.0} {
            error "rfmeas: tolerance of $label must be positive"
        }

        # Find the last sample outside the band
        set last_outside -1
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            set value [number [lindex $values $index] "sample of $label"]
            if {abs($value - $target) > $tolerance} {
                set last_outside $index
                break
            }
        }
        if {$last_outside == $count - 1} {
            error "rfmeas: $label ends outside $tolerance of $target"
        }
        if {$last_outside < 0} {
            set entry [lindex $t 0]
        } else {
            set t0 [lindex $t $last_outside]
            set t1 [lindex $t $last_outside+1]
            set v0 [lindex $values $last_outside]
            set v1 [lindex $values $last_outside+1]
            set edge [expr {$v0 > $target ? $target + $tolerance : $target - $tolerance}]
            set entry [expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
        }
        if {![llength $latest] || $entry > [lindex $latest 0]} {
            set latest [list $entry $label]
        }
    }
    lassign $latest entry label
    return [list [expr {max($entry - $t_event, 0.0)}] $label]
}

proc rfmeas::stress_margin {table items} {
    if {![llength $items]} {
        error "rfmeas: no terminal pairs to check"
    }
    set worst {}
    foreach item $items {
        switch [llength $item] {
            4 {
                lassign $item label node_a node_b limit
                set limit [number $limit "limit of $label"]
                set junction 0
            }
            5 {
                lassign $item label node_a node_b reverse forward
                set reverse [number $reverse "reverse limit of $label"]
                set forward [number $forward "forward limit of $label"]
                set junction 1
            }
            default {
                error "rfmeas: pair \"$item\" is not {label node_a node_b limit} or {label anode cathode reverse forward}"
            }
        }
        set a [node_column $table $node_a $node_b]
        set b [node_column $table $node_b $node_a]

        # Junctions are signed: anode above cathode is forward bias
        set margin {}
        foreach x $a y $b {
            if {[llength $x] != 1 || [llength $y] != 1} {
                error "rfmeas: $label needs real node voltages"
            }
            set v [expr {$x - $y}]
            if {!$junction} {
                set here [expr {$limit - abs($v)}]
            } elseif {$v > 0.0} {
                set here [expr {$forward - $v}]
            } else {
                set here [expr {$reverse + $v}]
            }
            if {$margin eq "" || $here < $margin} {
                set margin $here
            }
        }
        if {![llength $worst] || $margin < [lindex $worst 0]} {
            set worst [list $margin $label]
        }
    }
    return $worst
}

# A node's voltages, with "0" as ground beside the other node of its pair
proc rfmeas::node_column {table node other} {
    if {$node ne "0"} {
        return [column $table $node]
    }
    if {$other eq "0"} {
        error "rfmeas: a pair needs at least one node other than ground"
    }
    return [lrepeat [llength [column $table $other]] 0.0]
}

# Mean of a waveform over [t0, t1] by the trapezoid rule
proc rfmeas::average {t v t0 t1} {
    check_waveform $t $v
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    check_window $t $t0 $t1
    lassign [window_component $t $v 0.0 $t0 $t1 [expr {max([bisect $t $t0], 0)}]] component inside
    if {$inside < 2} {
        error "rfmeas: window \[$t0, $t1\] has $inside samples, fewer than 2"
    }
    return [expr {0.5 * [lindex $component 0]}]
}

# Worst of several figures

proc rfmeas::worst_max {values} {
    return [tcl::mathfunc::max {*}[numbers $values "list of figures"]]
}

proc rfmeas::worst_min {values} {
    return [tcl::mathfunc::min {*}[numbers $values "list of figures"]]
}

# Least of a swept figure, with the abscissa where it falls
proc rfmeas::worst_min_at {values scale} {
    set values [numbers $values "swept figure"]
    set scale [numbers $scale "sweep scale"]
    if {[llength $values] != [llength $scale]} {
        error "rfmeas: swept figure has [llength $values] points, its scale [llength $scale]"
    }
    set least {}
    foreach value $values x $scale {
        if {![llength $least] || $value < [lindex $least 0]} {
            set least [list $value $x]
        }
    }
    return $least
}

proc rfmeas::largest_magnitude {values} {
    set magnitudes {}
    foreach value [numbers $values "list of figures"] {
        lappend magnitudes [expr {abs($value)}]
    }
    return [tcl::mathfunc::max {*}$magnitudes]
}
