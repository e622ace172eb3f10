# Bench post-processor start

set benchpost_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $benchpost_root tools rfmeas.tcl]
source [file join $benchpost_root tools runlog.tcl]

# Screen the run's log and give its folder
proc benchpost_dir {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "benchpost: SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
    runlog::check [file join $dir run.log]
    return $dir
}

# Signals that hold Tx: gates at their Tx levels, VSD and every stack node at stack_level
proc benchpost_tx_signals {table vdd33 stack_level} {
    set signals [list \
        [list VGSER [rfmeas::column $table vgser] 0.0 [expr {0.1 * $vdd33}]] \
        [list VGSH [rfmeas::column $table vgsh] $vdd33 [expr {0.1 * $vdd33}]]]
    foreach node {vsd a_p mid_p b_p a_n mid_n b_n} {
        lappend signals [list [string toupper $node] [rfmeas::column $table $node] \
            $stack_level [expr {0.1 * $stack_level}]]
    }
    return $signals
}

# Noise figure of switch plus LNTA from rx_noise's outputs in dir, with the
# front network at temp_k and the source at 290 K
proc benchpost_rx_noise {dir temp_k} {
    set boltzmann 1.380649e-23
    set t0 290.0
    set figures [rfmeas::read_print [file join $dir run.log]]

    # Front network available gain, source matched to 100 ohm differential
    set ports {}
    foreach run {fwd rev} {
        set table [rfmeas::read_wrdata [file join $dir noise_$run.txt]]
        set freq [lindex [rfmeas::column $table [dict get $table scale]] 0]
        lappend ports [rfmeas::value_at $table v1 $freq] [rfmeas::value_at $table v2 $freq]
    }
    lassign [rfmeas::s_matrix {*}$ports 1.0] s11 s12 s21 s22
    set gain_front [rfmeas::available_gain $s21 $s22]
    set f_front [rfmeas::passive_nf [expr {1.0 / $gain_front}] $temp_k]

    # LNTA noise factor from the front network's output impedance
    set rsource [rfmeas::figure $figures zout_r_ohm]
    set table [rfmeas::read_wrdata [file join $dir noise_lnta_ac.txt]]
    set transfer [rfmeas::cabs [rfmeas::value_at $table vout $freq]]
    set n_source [expr {4.0 * $boltzmann * $t0 * $rsource * $transfer ** 2}]
    set table [rfmeas::read_wrdata [file join $dir noise_lnta.txt]]
    set n_other [expr {[rfmeas::value_at $table onoise_spectrum $freq] ** 2}]
    set f_lnta [rfmeas::noise_factor $n_other $n_source]

    set factor [rfmeas::friis $f_front $gain_front $f_lnta]
    return [dict create freq $freq gain_front $gain_front f_front $f_front \
        f_lnta $f_lnta factor $factor]
}

# Switch devices of trsw_core, each as its drain, gate, source and body nodes
proc benchpost_switch_devices {} {
    return {
        M1_P {a_p g1_p mid_p pw1_p}
        M2_P {mid_p g2_p b_p pw2_p}
        M1_N {a_n g1_n mid_n pw1_n}
        M2_N {mid_n g2_n b_n pw2_n}
        MSH  {lna_p gsh lna_n 0}
        MBYP_P {b_p bypass vsd 0}
        MBYP_N {b_n bypass vsd 0}
    }
}

# Stress items of the switch under a tone: device terminal pairs against the
# g5v0d10v5 rating, the MIMs against 5.0 V, and the well junctions. Body
# junctions are signed, reverse up to the rating and forward at most 0.5 V.
proc benchpost_stress_items {} {
    set pairs {
        gate-source g s 5.5
        gate-drain  g d 5.5
        gate-body   g b 5.5
        body-drain  b d {5.5 0.5}
        body-source b s {5.5 0.5}
        drain-source d s 10.5
    }
    set devices {}
    foreach {device nodes} [benchpost_switch_devices] {
        lassign $nodes node(d) node(g) node(s) node(b)
        foreach {pair first second limit} $pairs {
            if {$node($first) ne "0" || $node($second) ne "0"} {
                lappend devices [list "$device $pair" $node($first) $node($second) {*}$limit]
            }
        }
    }

    set mims {}
    foreach leg {p n} {
        foreach {name a b} {
            antenna_block ant a  lna_block b lna  m1_drain_source a mid
            m1_gate_drain g1 a  m1_gate_source g1 mid  m2_gate_drain g2 mid  m2_gate_source g2 b
            m1_well_drain pw1 a  m1_well_source pw1 mid  m2_well_drain pw2 mid  m2_well_source pw2 b
        } {
            lappend mims [list "${name}_$leg" ${a}_$leg ${b}_$leg 5.0]
        }
    }

    set wells {}
    foreach leg {p n} {
        lappend wells [list "pw1_dnw_$leg" pw1_$leg dnw_$leg 5.5 0.5] \
            [list "pw2_dnw_$leg" pw2_$leg dnw_$leg 5.5 0.5] \
            [list "dnw_substrate_$leg" 0 dnw_$leg 5.5 0.5]
    }
    return [dict create device $devices mim $mims well_junction $wells]
}

# Print each stress margin of a table and the pair that sets it
proc benchpost_stress_margins {table} {
    dict for {group items} [benchpost_stress_items] {
        lassign [rfmeas::stress_margin $table $items] margin label
        set name [expr {$group eq "device" ? "stress" : $group}]
        puts [format "%s_margin_v = %.4f" $name $margin]
        puts "[string map {_ { }} $name] margin set by $label"
    }
}

# Worst S11 across a band sweep of vant and vout, and the gain at its centre
proc benchpost_ac_figures {table centre} {
    set s11_list {}
    foreach vant [rfmeas::column $table vant] {
        lassign [rfmeas::s_from_ports $vant {0 0} 1.0] s11
        lappend s11_list [rfmeas::db20 $s11]
    }
    set vant [rfmeas::value_at $table vant $centre]
    set vout [rfmeas::value_at $table vout $centre]
    return [dict create s11_db [rfmeas::worst_max $s11_list] \
        gain_db [rfmeas::db20 [rfmeas::cdiv $vout $vant]]]
}
