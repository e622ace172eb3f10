# bias_margins screen

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]

# Fail on a transient operating point or a singular matrix in the run's log
set dir [benchpost_dir]

# Require every margin that the deck prints
set figures [rfmeas::read_print [file join $dir run.log]]
foreach name {iref_headroom_v cg_vds_margin_p_v cg_vds_margin_n_v cascode_vds_margin_p_v
        cascode_vds_margin_n_v ref_vds_margin_v ref_cascode_vds_margin_v ref_mirror_vds_margin_v} {
    rfmeas::figure $figures $name
}
