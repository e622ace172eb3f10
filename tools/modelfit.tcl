# Behavioural model fit

package require Tcl 8.6
package provide modelfit 1.0

namespace eval modelfit {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable pi [expr {acos(-1.0)}]

    # Parameters of the ennix_rxpath card, per set and shared
    variable set_names {rx0 rx1 tx0 tx1}
    variable set_parameters {rin xin gm c3 c5 psat vn}
    variable shared_parameters {fc0 fc1 rout cout vocm idd_rx idd_tx vsel}
}

# Simulator output

# Values of some vectors at one frequency, which must be a row of the table
proc modelfit::table_at {path freq names} {
    set table [rfmeas::read_wrdata $path]
    set scale [rfmeas::column $table [dict get $table scale]]
    set found 0
    foreach x $scale {
        if {abs($x - $freq) <= 1e-9 * abs($freq)} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "modelfit: \"$path\" has no row at $freq"
    }
    set values {}
    foreach name $names {
        lappend values [rfmeas::value_at $table $name $freq]
    }
    return $values
}

# Figures echoed in an ngspice log, after screening the log
proc modelfit::log_figures {path names} {
    runlog::check $path
    set figures [rfmeas::read_print $path]
    set result [dict create]
    foreach name $names {
        dict set result $name [rfmeas::figure $figures $name]
    }
    return $result
}

# Fundamental amplitudes of vant and vout over the last whole periods of a run
proc modelfit::tone_amplitudes {path freq window} {
    set table [rfmeas::read_wrdata $path]
    set time [rfmeas::column $table [dict get $table scale]]
    set previous -Inf
    foreach t $time {
        if {$t <= $previous} {
            error "modelfit: \"$path\" has a time scale that does not rise at $t"
        }
        set previous $t
    }
    set t1 [lindex $time end]
    set t0 [expr {$t1 - $window}]
    if {$t0 < [lindex $time 0]} {
        error "modelfit: \"$path\" ends at $t1, shorter than the $window s window"
    }
    set result {}
    foreach name {vant vout} {
        set component [rfmeas::fourier $time [rfmeas::column $table $name] $freq $t0 $t1]
        lappend result [rfmeas::cabs $component]
    }
    return $result
}

# Linear networks

proc modelfit::reflection {z z0} {
    set z0 [rfmeas::number $z0 "reference impedance"]
    return [rfmeas::cdiv [rfmeas::csub $z [list $z0 0.0]] [rfmeas::cadd $z [list $z0 0.0]]]
}

# Two-port with both ports at z0, terminated at port 2 in zload. Returns the
# input impedance and the voltage transfer V2/V1.
proc modelfit::terminate {s11 s12 s21 s22 zload z0} {
    set gamma_load [reflection $zload $z0]
    set loop [rfmeas::csub {1.0 0.0} [rfmeas::cmul $s22 $gamma_load]]
    if {[rfmeas::cabs $loop] == 0.0} {
        error "modelfit: s22 times the load reflection is 1"
    }
    set gamma_in [rfmeas::cadd $s11 \
        [rfmeas::cdiv [rfmeas::cmul [rfmeas::cmul $s12 $s21] $gamma_load] $loop]]
    set zin [rfmeas::zin $gamma_in $z0]
    set transfer [rfmeas::cdiv [rfmeas::cmul $s21 [rfmeas::cadd {1.0 0.0} $gamma_load]] \
        [rfmeas::cmul $loop [rfmeas::cadd {1.0 0.0} $gamma_in]]]
    return [list $zin $transfer]
}

proc modelfit::parallel {args} {
    set admittance {0.0 0.0}
    foreach z $args {
        set admittance [rfmeas::cadd $admittance [rfmeas::cdiv {1.0 0.0} $z]]
    }
    return [rfmeas::cdiv {1.0 0.0} $admittance]
}

proc modelfit::capacitor {c freq} {
    variable pi
    if {$c <= 0.0} {
        error "modelfit: capacitance must be positive: $c"
    }
    return [list 0.0 [expr {-1.0 / (2.0 * $pi * $freq * $c)}]]
}

# Differential load of the model's output: rout, cout and the mixer input
# (rmix differential, cmix from each side to VSS)
proc modelfit::output_load {rout cout freq {rmix 2000.0} {cmix 50e-15}} {
    return [parallel [list $rout 0.0] [capacitor $cout $freq] \
        [list $rmix 0.0] [capacitor [expr {$cmix / 2.0}] $freq]]
}

# Output resistance and capacitance of a block from its impedance measured
# with the mixer load on, at one or more frequencies
proc modelfit::output_rc {points {rmix 2000.0} {cmix 50e-15}} {
    variable pi
    if {![llength $points]} {
        error "modelfit: no output impedance points"
    }
    set conductance 0.0
    set capacitance 0.0
    foreach point $points {
        lassign $point freq z
        set load [rfmeas::cdiv {1.0 0.0} [parallel [list $rmix 0.0] \
            [capacitor [expr {$cmix / 2.0}] $freq]]]
        lassign [rfmeas::csub [rfmeas::cdiv {1.0 0.0} $z] $load] g b
        set conductance [expr {$conductance + $g / [llength $points]}]
        set capacitance [expr {$capacitance + $b / (2.0 * $pi * $freq) / [llength $points]}]
    }
    if {$conductance <= 0.0 || $capacitance <= 0.0} {
        error "modelfit: output conductance $conductance S or capacitance $capacitance F is not positive"
    }
    return [list [expr {1.0 / $conductance}] $capacitance]
}

# Transconductance whose current into zload gives the gain's magnitude. The
# model's gm is real and positive, so a complex gain keeps only its magnitude.
proc modelfit::transconductance {gain zload} {
    set magnitude [rfmeas::cabs $zload]
    if {$magnitude == 0.0} {
        error "modelfit: load impedance is zero"
    }
    return [expr {[rfmeas::cabs $gain] / $magnitude}]
}

# Odd-order nonlinearity

# Least-squares fit of the fundamental's gain against the input amplitude A,
# g(A) = a1 + 3/4 a3 A^2 + 5/8 a5 A^4 (order 5) or without a5 (order 3), from
# {A output_amplitude} pairs. Returns a1, c3 = a3 / a1 and c5 = a5 / a1.
proc modelfit::compression_fit {levels {order 5}} {
    if {$order ni {3 5}} {
        error "modelfit: order must be 3 or 5, not $order"
    }
    set terms [expr {$order == 5 ? 3 : 2}]
    if {[llength $levels] < $terms} {
        error "modelfit: [llength $levels] levels for $terms coefficients"
    }

    # Normal equations in x = A^2
    set rows {}
    foreach level $levels {
        if {[llength $level] != 2} {
            error "modelfit: level \"$level\" is not {input output}"
        }
        lassign $level input output
        set input [rfmeas::number $input "input amplitude"]
        set output [rfmeas::number $output "output amplitude"]
        if {$input <= 0.0 || $output <= 0.0} {
            error "modelfit: amplitudes must be positive ($input, $output)"
        }
        set x [expr {$input * $input}]
        set basis [list 1.0 [expr {0.75 * $x}] [expr {0.625 * $x * $x}]]
        lappend rows [list [lrange $basis 0 $terms-1] [expr {$output / $input}]]
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $terms} {incr i} {
        set line {}
        for {set j 0} {$j < $terms} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row 0 $i] * [lindex $row 0 $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row 0 $i] * [lindex $row 1]}]
        }
        lappend vector $sum
    }
    set coefficients [solve $matrix $vector]
    lassign $coefficients a1 a3 a5
    if {$a1 <= 0.0} {
        error "modelfit: fitted small-signal gain $a1 is not positive"
    }
    set c5 [expr {$terms == 3 ? $a5 / $a1 : 0.0}]
    return [list $a1 [expr {$a3 / $a1}] $c5]
}

# Refer each level's output to the antenna amplitude that the same EMF gives
# at small signal, from {emf vant vout} triples in rising order. The whole
# path's input impedance rises as the LNTA compresses, so the antenna voltage
# expands and hides part of the compression. Referring to the EMF keeps that
# in p(v), because the model's own input is linear.
proc modelfit::referred_levels {levels} {
    if {[llength $levels] < 2} {
        error "modelfit: [llength $levels] levels, two or more are needed"
    }
    set result {}
    set previous 0.0
    foreach level $levels {
        if {[llength $level] != 3} {
            error "modelfit: level \"$level\" is not {emf vant vout}"
        }
        lassign [rfmeas::numbers $level "level"] emf vant vout
        if {$emf <= $previous || $vant <= 0.0 || $vout <= 0.0} {
            error "modelfit: levels must rise and amplitudes be positive ($emf, $vant, $vout)"
        }
        if {![llength $result]} {
            set divider [expr {$vant / $emf}]
        }
        lappend result [list [expr {$emf * $divider}] $vout]
        set previous $emf
    }
    return $result
}

# Levels whose gain is within limit_db of the first level's
proc modelfit::weak_levels {levels limit_db} {
    set result {}
    foreach level $levels {
        lassign $level input output
        set gain [expr {$output / $input}]
        if {![llength $result]} {
            set reference $gain
        }
        if {20.0 * log10($gain / $reference) < -$limit_db} {
            break
        }
        lappend result $level
    }
    return $result
}

# Amplitude beyond which v + c3 v^3 + c5 v^5 is held, its first peak, or Inf
# when the slope 1 + 3 c3 v^2 + 5 c5 v^4 never reaches zero
proc modelfit::hold_point {c3 c5} {
    set b [expr {3.0 * $c3}]
    set discriminant [expr {$b * $b - 20.0 * $c5}]
    if {$discriminant < 0.0 || sqrt($discriminant) <= $b} {
        return Inf
    }
    return [expr {sqrt(2.0 / (sqrt($discriminant) - $b))}]
}

# Clamp for levels that show no saturation: the held polynomial at twice
# the largest level, so that the clamp stays beyond the measured range
proc modelfit::unclamped_psat {levels c3 c5} {
    if {![llength $levels]} {
        error "modelfit: no levels to place the clamp beyond"
    }
    set largest 0.0
    foreach level $levels {
        set largest [expr {max($largest, abs([lindex $level 0]))}]
    }
    return [transfer $c3 $c5 Inf [expr {2.0 * $largest}]]
}

# The model's p(v): the polynomial held at its first peak, clamped at psat
proc modelfit::transfer {c3 c5 psat v} {
    set peak [hold_point $c3 $c5]
    set u [expr {min(max($v, -$peak), $peak)}]
    set p [expr {$u + $c3 * $u ** 3 + $c5 * $u ** 5}]
    return [expr {min(max($p, -$psat), $psat)}]
}

# Fundamental of p(A sin t) over A, by the midpoint rule on a quarter period
proc modelfit::describing_gain {c3 c5 psat amplitude {points 64}} {
    variable pi
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {($k + 0.5) * $pi / (2.0 * $points)}]
        set sum [expr {$sum + [transfer $c3 $c5 $psat [expr {$amplitude * sin($angle)}]] * sin($angle)}]
    }
    return [expr {2.0 * $sum / $points / $amplitude}]
}

# Clamp psat that best fits the gain, in dB against a1, of every level
# within limit_db of compression. The highest level must be compressed by
# more than 1 dB, or the levels do not set the clamp.
proc modelfit::saturation_fit {levels a1 c3 c5 {limit_db 3.0}} {
    set points {}
    set deepest 0.0
    foreach level $levels {
        lassign $level input output
        set loss [expr {-20.0 * log10($output / $input / $a1)}]
        set deepest [expr {max($deepest, $loss)}]
        if {$loss <= $limit_db} {
            lappend points [list $input $loss]
        }
    }
    if {$deepest < 1.0} {
        return -code error -errorcode {MODELFIT SHALLOW} \
            [format "modelfit: the levels compress by %.3f dB at most, too little to set psat" $deepest]
    }

    # Coarse scan in logarithmic steps, then golden section about the best
    set low [expr {0.2 * [lindex $points 0 0]}]
    set high [expr {5.0 * [lindex $levels end 0]}]
    set best {}
    set steps 60
    for {set k 0} {$k <= $steps} {incr k} {
        set psat [expr {$low * ($high / $low) ** (double($k) / $steps)}]
        set error [saturation_error $points $c3 $c5 $psat]
        if {![llength $best] || $error < [lindex $best 1]} {
            set best [list $k $error]
        }
    }
    set ratio [expr {($high / $low) ** (1.0 / $steps)}]
    set a [expr {$low * $ratio ** max([lindex $best 0] - 1, 0)}]
    set b [expr {$low * $ratio ** min([lindex $best 0] + 1, $steps)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 40} {incr k} {
        set x1 [expr {$b - $golden * ($b - $a)}]
        set x2 [expr {$a + $golden * ($b - $a)}]
        if {[saturation_error $points $c3 $c5 $x1] <= [saturation_error $points $c3 $c5 $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    return [expr {($a + $b) / 2.0}]
}

proc modelfit::saturation_error {points c3 c5 psat} {
    set sum 0.0
    foreach point $points {
        lassign $point amplitude loss
        set model [expr {-20.0 * log10([describing_gain $c3 $c5 $psat $amplitude])}]
        set sum [expr {$sum + ($model - $loss) ** 2}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i end+1 [lindex $vector $i]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "modelfit: singular fit, the levels do not separate the terms"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Antenna

# Transfer from the source EMF to the antenna node, with the off PA across it
proc modelfit::source_divider {zin freq {rsource 100.0} {rpa 2000.0} {cpa 0.4e-12}} {
    set zshunt [parallel [list $rpa 0.0] [capacitor $cpa $freq] $zin]
    return [rfmeas::cdiv $zshunt [rfmeas::cadd [list $rsource 0.0] $zshunt]]
}

# Available power in dBm, per tone, of a 100 ohm source whose EMF puts the
# intercept of p(v) = v + c3 v^3 on the antenna
proc modelfit::iip3_available_dbm {c3 zin freq {rsource 100.0}} {
    set c3 [rfmeas::number $c3 "c3"]
    if {$c3 == 0.0} {
        error "modelfit: c3 is zero, the intercept is at infinity"
    }
    set emf [expr {sqrt(4.0 / (3.0 * abs($c3))) / [rfmeas::cabs [source_divider $zin $freq $rsource]]}]
    return [expr {10.0 * log10($emf * $emf / (8.0 * $rsource) / 1e-3)}]
}

# Noise

# Noise at the antenna node in rx_noise's environment. The source is 100 ohm
# differential at 290 K, the off PA (rpa in parallel with cpa) sits across the
# antenna at temp_k, and the model's input impedance zin is noiseless. Returns
# the source's and the off PA's noise voltage densities there, in V^2/Hz.
proc modelfit::antenna_noise {zin temp_k freq {rsource 100.0} {rpa 2000.0} {cpa 0.4e-12}} {
    variable boltzmann
    variable reference_kelvin
    set zshunt [parallel [list $rpa 0.0] [capacitor $cpa $freq] $zin]
    set divider [source_divider $zin $freq $rsource $rpa $cpa]
    set node [parallel [list $rsource 0.0] $zshunt]
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $rsource * [rfmeas::cabs $divider] ** 2}]
    set pa [expr {4.0 * $boltzmann * $temp_k / $rpa * [rfmeas::cabs $node] ** 2}]
    return [list $source $pa]
}

# The model adds vn to the sensed antenna voltage ahead of its transconductor
# only, so every source of noise meets the same gain and the noise factor is
# F = 1 + (pa + vn^2) / source, with both densities at the antenna node as
# antenna_noise gives them. noise_voltage inverts that for a fitted F.
proc modelfit::noise_voltage {factor zin temp_k freq args} {
    set factor [rfmeas::number $factor "noise factor"]
    lassign [antenna_noise $zin $temp_k $freq {*}$args] source pa
    set excess [expr {($factor - 1.0) * $source - $pa}]
    if {$excess <= 0.0} {
        error "modelfit: noise factor $factor is below what the off PA alone gives"
    }
    return [expr {sqrt($excess)}]
}

proc modelfit::model_noise_factor {vn zin temp_k freq args} {
    lassign [antenna_noise $zin $temp_k $freq {*}$args] source pa
    return [expr {1.0 + ($pa + $vn * $vn) / $source}]
}

# Model card

proc modelfit::card {name parameters} {
    variable set_names
    variable set_parameters
    variable shared_parameters
    set names $shared_parameters
    foreach set $set_names {
        foreach parameter $set_parameters {
            lappend names ${parameter}_$set
        }
    }
    set known [dict keys $parameters]
    foreach key $known {
        if {$key ni $names} {
            error "modelfit: \"$key\" is not a parameter of ennix_rxpath"
        }
    }
    set lines [list ".model $name ennix_rxpath ("]
    foreach parameter $names {
        if {![dict exists $parameters $parameter]} {
            error "modelfit: parameter $parameter has no value"
        }
        set value [rfmeas::number [dict get $parameters $parameter] "parameter $parameter"]
        lappend lines [format "+ %s=%.9g" $parameter $value]
    }
    lappend lines "+ )"
    return "[join $lines \n]\n"
}
