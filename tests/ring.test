namespace import -force tcltest::*

# INPUT CHECKS
test ring-type {a ring type that does not exist} {
    refusal lp::ring lp_test_ring -type pwell
} {lp::ring: -type pwell is not one of ptap nwell}
test ring-box-count {a box of three numbers} {
    refusal lp::ring lp_test_ring -box {0 0 10}
} {lp::ring: -box {0 0 10} is not four numbers x0 y0 x1 y1}
test ring-box-text {a box corner that is no number} {
    refusal lp::ring lp_test_ring -box {0 0 ten 5}
} {lp::ring: -box x1 ten is not a number}
test ring-box-grid {a corner two nanometres off the grid} {
    refusal lp::ring lp_test_ring -box {0 0 10.002 5}
} {lp::ring: -box x1 10.002 is off the 5 nm grid}
test ring-box-grid-negative {a negative corner off the grid} {
    refusal lp::ring lp_test_ring -box {-1.001 0 10 5}
} {lp::ring: -box x0 -1.001 is off the 5 nm grid}
test ring-box-on-grid {corners on the grid, one negative} {
    refusal lp::ring lp_test_ring -box {-1.005 0 10.005 5}
} none
test ring-narrow {a box one grid step under 0.27 um wide} {
    refusal lp::ring lp_test_ring -box {0 0 0.265 5}
} {lp::ring: -box {0 0 0.265 5} is under 0.27 um across, the tap spacing of rule diff/tap.3}
test ring-low {a box one grid step under 0.27 um high} {
    refusal lp::ring lp_test_ring -type nwell -box {0 0 5 0.265}
} {lp::ring: -box {0 0 5 0.265} is under 0.27 um across, the tap spacing of rule diff/tap.3}
test ring-inverted {a box given right to left} {
    refusal lp::ring lp_test_ring -box {10 0 0 5}
} {lp::ring: -box {10 0 0 5} is inverted, with x1 below x0}
test ring-inverted-y {a box given top to bottom} {
    refusal lp::ring lp_test_ring -box {0 5 10 0}
} {lp::ring: -box {0 5 10 0} is inverted, with y1 below y0}
test ring-inverted-both {a box given upper right corner first} {
    refusal lp::ring lp_test_ring -box {5 5 0 0}
} {lp::ring: -box {5 5 0 0} is inverted, with x1 below x0 and y1 below y0}
test ring-inverted-step {a box one grid step inverted} {
    refusal lp::ring lp_test_ring -box {0 0 10 -0.005}
} {lp::ring: -box {0 0 10 -0.005} is inverted, with y1 below y0}
test ring-flat {a box of no width is too small, not inverted} {
    refusal lp::ring lp_test_ring -box {3 0 3 5}
} {lp::ring: -box {3 0 3 5} is under 0.27 um across, the tap spacing of rule diff/tap.3}
test ring-narrowest {a box 0.27 um wide and 5 um high} {
    refusal lp::ring lp_test_ring -type nwell -box {0 0 0.27 5}
} none
test ring-box-garbled {a box that Tcl can't read as a list} {
    refusal lp::ring lp_test_ring -box "\{0 0 10 5"
} "lp::ring: -box {\{0 0 10 5} is not four numbers x0 y0 x1 y1"
test ring-box-octal {a corner with a leading zero, which Tcl reads as octal} {
    refusal lp::ring lp_test_ring -box {010 0 20 5}
} {lp::ring: -box x0 010 is not a number}
test ring-net {a net name Magic would not keep} {
    refusal lp::ring lp_test_ring -net {v ss}
} {lp::ring: -net 'v ss' is not a net name, a letter followed by letters, digits and underscores}
test ring-net-bang {a net name with a global mark} {
    refusal lp::ring lp_test_ring -net VDD!
} {lp::ring: -net 'VDD!' is not a net name, a letter followed by letters, digits and underscores}
test ring-net-upper {a net name in capitals} {
    refusal lp::ring lp_test_ring -type nwell -net VDD
} none
test ring-name {a cell name keeps its own message} {
    refusal lp::ring lp_test!
} {lp::ring: cell name 'lp_test!' is not a letter followed by letters, digits and underscores}
test ring-kit {a made-up kit} {
    refusal lp::ring lp_test_ring -kit nokit
} {lp::ring: -kit nokit is not a kit lieprim draws for (only sky130)}

# INNER HOLES
# The metal1 hole is the box grown by 35 nm on each side, and the kit's
# KLayout deck wants at least 0.14 um2 (m1.7). The least square box is
# 0.305 um, and a box of 0.28 by 0.33 um leaves exactly 0.14 um2.
test ring-hole-small {a box of 0.275 by 0.325 um, wider than the tap spacing, with a hole of 0.136 um2} {
    refused lp_test_hole lp::ring lp_test_hole -type ptap -box {3.425 -1.445 3.7 -1.12}
} {{lp::ring: -box {3.425 -1.445 3.7 -1.12} leaves a metal1 hole of 0.136275 um2 inside the ring, under the 0.14 um2 of rule met1.7 (a square box needs 0.305 um)} 0 {}}
test ring-hole-square-under {a box of 0.3 um square} {
    refused lp_test_hole lp::ring lp_test_hole -type ptap -box {0 0 0.3 0.3}
} {{lp::ring: -box {0 0 0.3 0.3} leaves a metal1 hole of 0.1369 um2 inside the ring, under the 0.14 um2 of rule met1.7 (a square box needs 0.305 um)} 0 {}}
test ring-hole-square {a box of 0.305 um square, the least square box} {
    refusal lp::ring lp_test_hole_square -type ptap -box {0 0 0.305 0.305}
} none
test ring-hole-square-nwell {an n-well ring around the least square box} {
    refusal lp::ring lp_test_hole_nwell -type nwell -box {0 0 0.305 0.305}
} none
test ring-hole-square-tap {a box of 0.27 um square, which meets the tap spacing} {
    refused lp_test_hole lp::ring lp_test_hole -type nwell -box {0 0 0.27 0.27}
} {{lp::ring: -box {0 0 0.27 0.27} leaves a metal1 hole of 0.1156 um2 inside the ring, under the 0.14 um2 of rule met1.7 (a square box needs 0.305 um)} 0 {}}
test ring-hole-exact {a box of 0.28 by 0.33 um leaves a hole of exactly 0.14 um2} {
    refusal lp::ring lp_test_hole_exact -type ptap -box {0 0 0.28 0.33}
} none
test ring-hole-exact-under {a box one grid step lower} {
    refused lp_test_hole lp::ring lp_test_hole -type ptap -box {0 0 0.28 0.325}
} {{lp::ring: -box {0 0 0.28 0.325} leaves a metal1 hole of 0.13825 um2 inside the ring, under the 0.14 um2 of rule met1.7 (a square box needs 0.305 um)} 0 {}}
test ring-hole-narrow-under {a box 0.27 um wide needs 0.345 um of height} {
    refused lp_test_hole lp::ring lp_test_hole -type nwell -box {0 0 0.27 0.34}
} {{lp::ring: -box {0 0 0.27 0.34} leaves a metal1 hole of 0.1394 um2 inside the ring, under the 0.14 um2 of rule met1.7 (a square box needs 0.305 um)} 0 {}}
test ring-hole-narrow {a box 0.27 um wide and 0.345 um high} {
    refusal lp::ring lp_test_hole_narrow -type nwell -box {0 0 0.27 0.345}
} none

# The metal1 hole of a drawn ring in um2, the bounding box of metal1 and
# mcon, which make up the metal1 plane, less their area
proc metalhole {name} {
    set in [open $lp::build/mag/$name.mag]
    set mag [read $in]
    close $in
    set scale 10.0
    set layer {}
    set area 0
    set xs {}
    set ys {}
    foreach line [split $mag \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {$layer in {metal1 viali} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set box [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * ([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys])}]
    return [format %g [expr {($box - $area) * $scale * $scale / 1e6}]]
}
test ring-hole-drawn-exact {the drawn hole around the box of 0.28 by 0.33 um is the 0.14 um2 the check takes} -setup {
    lp::ring lp_test_hole_exact -type ptap -box {0 0 0.28 0.33}
} -body {
    metalhole lp_test_hole_exact
} -result 0.14
test ring-hole-drawn-square {the drawn hole of an n-well ring around the least square box} -setup {
    lp::ring lp_test_hole_nwell -type nwell -box {0 0 0.305 0.305}
} -body {
    metalhole lp_test_hole_nwell
} -result 0.140625

# Magic writes the implant 0.125 um around the tap and closes a gap inside
# the ring up to 0.37 um wide. A box side of 0.625 um leaves one of 0.375 um,
# under the 0.38 um implant spacing.
test ring-implant-nwell {an n-well ring 0.625 um across} {
    refused lp_test_implant lp::ring lp_test_implant -type nwell -box {0 0 0.625 5}
} {{lp::ring: -box {0 0 0.625 5} is 0.625 um across, which leaves an implant gap of 0.375 um inside the ring, under the 0.38 um of rule nsd.1} 0 {}}
test ring-implant-ptap {a p-tap ring 0.625 um high} {
    refused lp_test_implant lp::ring lp_test_implant -type ptap -box {0 0 5 0.625}
} {{lp::ring: -box {0 0 5 0.625} is 0.625 um across, which leaves an implant gap of 0.375 um inside the ring, under the 0.38 um of rule psd.1} 0 {}}
test ring-implant-closed {a box 0.62 um across, whose implant gap Magic closes} {
    refusal lp::ring lp_test_implant_closed -type ptap -box {0 0 0.62 5}
} none
test ring-implant-open {a box 0.63 um across, whose implant gap meets the spacing} {
    refusal lp::ring lp_test_implant_open -type nwell -box {0 0 5 0.63}
} none

# THE KIT'S KLAYOUT DECK
# Magic's rules pass a metal1 hole under 0.14 um2, and the kit's KLayout deck
# fails it as m1.7. One GDS holds the rings at the least boxes above and, as
# the deck's own control, a loop that lp::loop draws around the 0.275 by
# 0.325 um box that lp::ring refuses.
test ring-hole-deck {the kit's KLayout deck passes every least ring and fails the control's hole} -setup {
    set cells {}
    foreach {name type box} {
        square_ptap ptap {0 0 0.305 0.305}
        square_nwell nwell {0 0 0.305 0.305}
        exact ptap {0 0 0.28 0.33}
        narrow nwell {0 0 0.27 0.345}
        closed ptap {0 0 0.62 5}
        open nwell {0 0 5 0.63}
    } {
        lappend cells [lp::ring lp_test_deck_$name -type $type -box $box]
    }
    load lp_test_deck_control -silent
    lp::loop ptap vss {0 0 275 325}
    lappend cells lp_test_deck_control
    load lp_test_deck -silent
    foreach cell $cells index [lp::range [llength $cells]] {
        getcell $cell child ll parent [lp::u [expr {$index * 10000}]] 0um
    }
    file mkdir $lp::build/gds
    gds write $lp::build/gds/lp_test_deck.gds
} -body {
    deckitems lp_test_deck
} -result lp_test_deck_control:m1.7

# EXTRACTION
# lp::ring alone must extract as its one port net and no device. Magic names
# the substrate VSUBS where no tap ties it.
proc nets {name} {
    set in [open $lp::build/ext/$name.ext]
    set nodes {}
    set devices 0
    set ports {}
    foreach line [split [read $in] \n] {
        switch -- [lindex $line 0] {
            node {
                lappend nodes [lindex $line 1]
            }
            substrate {
                lappend nodes substrate:[lindex $line 1]
            }
            device {
                incr devices
            }
            port {
                lappend ports [lindex $line 1]
            }
        }
    }
    close $in
    return [list [lsort -unique $nodes] $devices $ports]
}
test ring-ptap-net {the p-tap ring extracts as vss, which ties the substrate} -setup {
    lp::ring lp_test_ptap -type ptap -box {0 0 10 5} -net vss
} -body {
    nets lp_test_ptap
} -result {substrate:vss 0 vss}
test ring-nwell-net {the n-well ring extracts as vdd beside an untied substrate} -setup {
    lp::ring lp_test_nwell -type nwell -box {0 0 10 5} -net vdd
} -body {
    nets lp_test_nwell
} -result {{substrate:VSUBS vdd} 0 vdd}
