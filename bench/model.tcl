# model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools benchpost.tcl]
source [file join $root tools modelfit.tcl]
source [file join $root tools modelsim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp_k [expr {$env(SIGNOFF_TEMP) + 273.15}]
set vdd [rfmeas::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set tstep [expr {[info exists env(SIGNOFF_TSTEP)] ? [rfmeas::number $env(SIGNOFF_TSTEP) "SIGNOFF_TSTEP"] : 10e-12}]
set centres {0 2.0e9 1 2.4e9}
set started [clock milliseconds]

# Simulator start-up file for each run folder
# Without these lines the kit's 1.8 V devices read wrong and nothing says so.
set spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one deck in its own folder under dir, with some of its .param lines set
proc run_deck {name deck params {files {}}} {
    global root dir header netlist spiceinit
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] $spiceinit
    foreach path $files {
        if {![file isfile $path]} {
            error "model: $deck needs $path, which is missing"
        }
        file copy $path $folder
    }

    modelsim::run_deck [modelsim::stage_deck [file join $root $deck] $folder {} $params \
        [list $header $netlist] run.sp]
    puts stderr [format "model: ran %s (%s) at %.1f s" $name $deck \
        [expr {([clock milliseconds] - $::started) / 1000.0}]]
    return $folder
}

# Front network alone, Rx and Tx, at each centre
foreach {band freq} $centres {
    set folder [run_deck front_$band bench/model_front.sp [list band $band]]
    set figures [modelfit::log_figures [file join $folder run.log] {rx_vgser_v rx_vgsh_v tx_vgser_v tx_vgsh_v tank_r_ohm}]
    set tank_r($band) [dict get $figures tank_r_ohm]
    foreach mode {rx tx} {
        set ports {}
        foreach run {fwd rev} {
            lappend ports {*}[modelfit::table_at [file join $folder front_${mode}_$run.txt] $freq {v1 v2}]
        }
        set front($mode$band) [rfmeas::s_matrix {*}$ports 1.0]
    }
}

# LNTA alone, its DC current returned through the band's tank resistance
# Enable low gives the Tx supply current, enable high the Rx one.
set points {}
set idd_rx 0.0
set idd_tx 0.0
set vocm 0.0
foreach {band freq} $centres {
    set folder [run_deck lnta_$band bench/model_lnta.sp [list rdc $tank_r($band)]]
    set bias [modelfit::log_figures [file join $folder run.log] {idd_a idd_tx_a vocm_v}]
    set idd_rx [expr {$idd_rx + [dict get $bias idd_a] / 2.0}]
    set idd_tx [expr {$idd_tx + [dict get $bias idd_tx_a] / 2.0}]
    set vocm [expr {$vocm + [dict get $bias vocm_v] / 2.0}]
    lassign [modelfit::table_at [file join $folder lnta_fwd.txt] $freq {vin iin vout}] vin iin vout
    set lnta_zin($band) [rfmeas::cdiv $vin $iin]
    set lnta_gain($band) [rfmeas::cdiv $vout $vin]
    lappend points [list $freq [lindex [modelfit::table_at [file join $folder lnta_out.txt] $freq vout] 0]]
}
lassign [modelfit::output_rc $points] rout cout

# Noise figure by the rx_noise method
foreach {band freq} $centres {
    set folder [run_deck noise_$band bench/rx_noise.sp [list band $band]]
    set noise [benchpost_rx_noise $folder $temp_k]
    if {abs([dict get $noise freq] - $freq) > 1e-9 * $freq} {
        error "model: rx_noise ran at [dict get $noise freq] Hz, not $freq"
    }
    set fit_factor($band) [dict get $noise factor]
}

# Odd-order transfer from single tones on the whole path
# Each level is referred to the antenna amplitude that its EMF gives at small
# signal. c3 and c5 come from the levels within 0.2 dB of compression and
# psat from every level within 3 dB, so the weak curvature sets the intercept
# and the output's saturation sets the compression point.
foreach {band freq} $centres {
    set folder [run_deck tran_$band bench/model_tran.sp [list band $band tstep $tstep]]
    set figures [rfmeas::read_print [file join $folder run.log]]
    set window [expr {[rfmeas::figure $figures window_end_s] - [rfmeas::figure $figures window_start_s]}]
    set levels {}
    for {set index 0} {[dict exists $figures pin_dbm_$index]} {incr index} {
        lassign [modelfit::tone_amplitudes [file join $folder tran_$index.txt] $freq $window] vant vout
        lappend levels [list [modelsim::emf_peak [rfmeas::figure $figures pin_dbm_$index]] $vant $vout]
    }
    set referred [modelfit::referred_levels $levels]
    set weak [modelfit::weak_levels $referred 0.2]
    if {[llength $weak] < 4} {
        error "model: band $band has [llength $weak] levels within 0.2 dB of compression, four are needed"
    }
    lassign [modelfit::compression_fit $weak 5] a1 c3_path($band) c5_path($band)
    if {$c3_path($band) >= 0.0} {
        error [format "model: band %d fitted c3 = %.4g is not compressive" $band $c3_path($band)]
    }

    # Put the clamp beyond the measured range when the levels never
    # compress by 1 dB, because then no level shows where the path saturates
    try {
        set psat_path($band) [modelfit::saturation_fit $referred $a1 $c3_path($band) $c5_path($band)]
        puts "fit_psat_from_levels_b$band = 1"
    } trap {MODELFIT SHALLOW} {message} {
        set psat_path($band) [modelfit::unclamped_psat $referred $c3_path($band) $c5_path($band)]
        puts "fit_psat_from_levels_b$band = 0"
        puts "band $band: $message, so psat is set beyond the largest level"
    }
    set weak_levels($band) [llength $weak]
}

# Whole-path gain on transistors, as rx_ac takes it
foreach {band freq} $centres {
    set folder [run_deck rx_ac_$band bench/rx_ac.sp [list band $band]]
    lassign [modelfit::table_at [file join $folder rx_ac.txt] $freq {vant vout}] vant vout
    set transistor_db($band) [rfmeas::db20 [rfmeas::cdiv $vout $vant]]
}

# Fit each set
# The Tx sets keep the LNTA's own p(v) and noise at its input, referred to
# the antenna through the Tx transfer, because the LNTA is the same in both
# modes and only the switch changes.
set parameters [dict create fc0 2.0e9 fc1 2.4e9 rout $rout cout $cout \
    vocm $vocm idd_rx $idd_rx idd_tx $idd_tx vsel 0.05]
foreach {band freq} $centres {
    set zload [modelfit::output_load $rout $cout $freq]
    foreach mode {rx tx} {
        lassign [modelfit::terminate {*}$front($mode$band) $lnta_zin($band) 100.0] zin($mode$band) transfer($mode$band)
    }
    set rx_transfer [rfmeas::cabs $transfer(rx$band)]
    set vn_rx [modelfit::noise_voltage $fit_factor($band) $zin(rx$band) $temp_k $freq]
    foreach mode {rx tx} {
        set ratio [expr {[rfmeas::cabs $transfer($mode$band)] / $rx_transfer}]
        set gain [rfmeas::cmul $transfer($mode$band) $lnta_gain($band)]
        lassign $zin($mode$band) rin xin
        dict set parameters rin_$mode$band $rin
        dict set parameters xin_$mode$band $xin
        dict set parameters gm_$mode$band [modelfit::transconductance $gain $zload]
        dict set parameters c3_$mode$band [expr {$c3_path($band) * $ratio ** 2}]
        dict set parameters c5_$mode$band [expr {$c5_path($band) * $ratio ** 4}]
        dict set parameters psat_$mode$band [expr {$psat_path($band) / $ratio}]
        dict set parameters vn_$mode$band [expr {$vn_rx / $ratio}]
    }
    set fit_db($band) [rfmeas::db20 [rfmeas::cmul $transfer(rx$band) $lnta_gain($band)]]
}
set card_path [file join $dir model_params.spice]
write_text $card_path [modelfit::card ennix_fit $parameters]

# Model runs, each beside a copy of the card and the compiled model
set osdi [file join $root build ennix_rxpath.osdi]
foreach {band freq} $centres {
    set folder [run_deck model_ac_$band bench/model_ac.sp [list band $band] [list $card_path $osdi]]
    set figures [benchpost_ac_figures [rfmeas::read_wrdata [file join $folder model_ac.txt]] $freq]
    set model_db($band) [dict get $figures gain_db]
    set model_s11($band) [dict get $figures s11_db]

    set folder [run_deck model_noise_$band bench/model_noise.sp [list band $band] [list $card_path $osdi]]
    set model_nf($band) [modelsim::noise_figure \
        [rfmeas::read_wrdata [file join $folder model_noise_ac.txt]] \
        [rfmeas::read_wrdata [file join $folder model_noise.txt]] $freq]

    set folder [run_deck model_two_tone_$band bench/model_two_tone.sp [list band $band] [list $card_path $osdi]]
    set figures [modelfit::log_figures [file join $folder run.log] {fc_hz df_hz pin_dbm window_start_s window_end_s}]
    set iip3 [modelsim::two_tone_iip3 [rfmeas::read_wrdata [file join $folder model_two_tone.txt]] $figures]
    set model_iip3($band) [dict get $iip3 iip3_dbm]
}

# Check the noise voltage against the model's own noise run
foreach {band freq} $centres {
    set fitted [rfmeas::db10 $fit_factor($band)]
    if {abs($model_nf($band) - $fitted) > 0.05} {
        error [format "model: band %d noise figure of the model is %.3f dB, fitted %.3f dB" \
            $band $model_nf($band) $fitted]
    }
}

# Fitted figures
foreach {band freq} $centres {
    puts [format "transistor_gain_db_b%d = %.3f" $band $transistor_db($band)]
    puts [format "fit_gain_db_b%d = %.3f" $band $fit_db($band)]
    puts [format "fit_nf_db_b%d = %.3f" $band [rfmeas::db10 $fit_factor($band)]]
    puts [format "fit_c3_b%d = %.4g" $band $c3_path($band)]
    puts [format "fit_c5_b%d = %.4g" $band $c5_path($band)]
    puts [format "fit_psat_v_b%d = %.4g" $band $psat_path($band)]
    puts [format "fit_weak_levels_b%d = %d" $band $weak_levels($band)]
    puts [format "fit_iip3_dbm_b%d = %.3f" $band [modelfit::iip3_available_dbm $c3_path($band) $zin(rx$band) $freq]]
    puts [format "model_gain_db_b%d = %.3f" $band $model_db($band)]
    puts [format "model_nf_db_b%d = %.3f" $band $model_nf($band)]
    puts [format "model_s11_db_b%d = %.3f" $band $model_s11($band)]
    puts [format "model_iip3_dbm_b%d = %.3f" $band $model_iip3($band)]
    puts [format "fit_zin_r_ohm_b%d = %.3f" $band [lindex $zin(rx$band) 0]]
    puts [format "fit_zin_x_ohm_b%d = %.3f" $band [lindex $zin(rx$band) 1]]
}
set errors {}
foreach band {0 1} {
    lappend errors [expr {$model_db($band) - $transistor_db($band)}]
}
puts [format "gain_error_db = %.4f" [rfmeas::largest_magnitude $errors]]
puts [format "gain_db = %.3f" [rfmeas::worst_min [list $model_db(0) $model_db(1)]]]
puts [format "iip3_dbm = %.3f" [rfmeas::worst_min [list $model_iip3(0) $model_iip3(1)]]]
puts [format "fit_idd_rx_a = %.4g" $idd_rx]
puts [format "fit_idd_tx_a = %.4g" $idd_tx]
puts [format "fit_max_step_s = %.3g" $tstep]
puts [format "fit_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
