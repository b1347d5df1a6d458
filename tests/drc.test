namespace import -force tcltest::*

# Magic's full rule deck on the generators' corner sizes, which signoff
# does not see because only the sample cells are listed there
proc drcerrors {name} {
    load $name -silent
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    set why [drc listall why]
    if {$count == 0} {
        return 0
    }
    return [list $count [lmap {text boxes} $why {set text}]]
}

test drc-finds-errors {the deck finds a metal1 sliver under the minimum width} -setup {
    load lp_drc_sliver -silent
    box values 0um 0um 0.1um 2um
    paint metal1
} -body {
    lindex [drcerrors lp_drc_sliver] 0
} -result 1

set sizes {
    lp_drc_pair_short    {lp::pair lp_drc_pair_short -l 0.35 -w 0.42}
    lp_drc_pair_long     {lp::pair lp_drc_pair_long -style centroid -l 4 -w 5 -fingers 8}
    lp_drc_npair         {lp::pair lp_drc_npair -device nfet_01v8_lvt -l 0.15 -w 0.42 -fingers 4}
    lp_drc_mirror_short  {lp::mirror lp_drc_mirror_short -l 0.15 -w 0.42 -ratio 2}
    lp_drc_mirror_pmos   {lp::mirror lp_drc_mirror_pmos -device pfet_01v8_lvt -l 0.5 -w 3 -units 2 -ratio {1 3}}
    lp_drc_ptap_least    {lp::ring lp_drc_ptap_least -type ptap -box {0 0 0.305 0.305}}
    lp_drc_ptap_sides    {lp::ring lp_drc_ptap_sides -type ptap -box {0 0 3.335 0.31}}
    lp_drc_ptap_short    {lp::ring lp_drc_ptap_short -type ptap -box {0 0 3.335 0.305}}
    lp_drc_nwell_least   {lp::ring lp_drc_nwell_least -type nwell -box {0 0 0.305 0.305}}
    lp_drc_nwell_filled  {lp::ring lp_drc_nwell_filled -type nwell -box {0 0 1.695 1.695}}
    lp_drc_nwell_hole    {lp::ring lp_drc_nwell_hole -type nwell -box {-0.5 -0.5 1.2 1.2}}
    lp_drc_nwell_odd     {lp::ring lp_drc_nwell_odd -type nwell -box {0.005 0 7.005 3.335}}
    lp_drc_mim_least     {lp::mimarray lp_drc_mim_least -nx 1 -ny 1 -size 2 -dummies 0}
    lp_drc_mim_centre    {lp::mimarray lp_drc_mim_centre -nx 3 -ny 1 -size 2.005 -ratio {1 2} -dummies 1}
    lp_drc_mim_large     {lp::mimarray lp_drc_mim_large -nx 2 -ny 2 -size 30 -ratio {1 1} -dummies 0}
    lp_drc_res_wide      {lp::resarray lp_drc_res_wide -width 5.73 -length 1 -units {1 2}}
    lp_drc_res_long      {lp::resarray lp_drc_res_long -width 0.69 -length 100 -units {2 2 2}}
    lp_drc_res_odd       {lp::resarray lp_drc_res_odd -width 1.41 -length 3.335 -units {3 2}}
    lp_drc_block_tall    {lp::block lp_drc_block_tall -ring nwell -net vdd -ports {a b vdd} -columns [list [list [tallmirror 2]]]}
    lp_drc_block_series  {lp::block lp_drc_block_series -ring ptap -net vss -ports {g s h k vss} -columns [list [list [seriesrow]] [list [lp::unitpart -device nfet_01v8_lvt -w 0.42 -l 0.15 -name m2 -gate h -drain k -source vss -bulk vss]]]}
}
# A PMOS mirror of six rows, 50 um tall and 37 um wide, whose inner rows
# are out of reach of the ring's n-tap without strips between them
proc tallmirror {taps} {
    lp::mirrorpart -device pfet_01v8_lvt -w 5 -l 2 -units 12 -ratio 2 -rows 6 -drains {a b} -source vdd -taps $taps
}

# Fingers in series at the least sizes, with a bottom gate
proc seriesrow {} {
    lp::rowpart -device nfet_01v8_lvt -w 0.42 -l 0.15 -fingers {{dummy vss} {m1 g} {m1 g} {m1 s} {dummy vss}} \
        -sd {vss vss a b vss vss} -topgate g -bottomgate s -top {vss} -bottom {} -inner {a b} -source vss -bulk vss
}

foreach {name command} $sizes {
    test drc-$name "full rules on $command" -setup $command -body [list drcerrors $name] -result 0
}

test drc-block-unstrapped {the tall mirror without tap strips breaks the latch-up rule LU.3} -setup {
    lp::block lp_drc_block_bare -ring nwell -net vdd -ports {a b vdd} -columns [list [list [tallmirror 0]]]
} -body {
    lassign [drcerrors lp_drc_block_bare] count texts
    list [expr {$count > 0}] [lsort -unique $texts]
} -result {1 {{P-diff distance to N-tap must be < 15.0um (LU.3)}}}
