# Sample cells that signoff/ota.toml lists, built by make in Magic

if {[catch {
    source prims/load.tcl
    lp::pair lp_pair_abba -style abba -device pfet_01v8_lvt -w 2 -l 1 -fingers 4
    lp::pair lp_pair_centroid -style centroid -device pfet_01v8_lvt -w 2 -l 1 -fingers 4
    lp::mirror lp_mirror_1to4 -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio 4
    lp::mirror lp_mirror_rows3 -device pfet_01v8_lvt -w 2 -l 1 -units 1 -ratio {2 6} -rows 3
    lp::diode lp_ring_ptap -type pw2nd -w 6 -l 6 -net in
    lp::diode lp_ring_nwell -type pd2nw -w 6 -l 6 -net in
    lp::mimarray lp_mim_1to3 -nx 4 -ny 2 -size 10 -ratio {1 3} -dummies 1
    lp::resarray lp_res_2and4 -width 0.35 -length 5 -units {2 4}
} message]} {
    puts stderr "cells/samples.tcl: $message"
    exit 1
}
exit 0
