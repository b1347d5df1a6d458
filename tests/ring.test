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
} {lp::ring: -box {0 0 0.265 5} is under 0.27 um across, the tap's own spacing}
test ring-low {a box one grid step under 0.27 um high} {
    refusal lp::ring lp_test_ring -type nwell -box {0 0 5 0.265}
} {lp::ring: -box {0 0 5 0.265} is under 0.27 um across, the tap's own spacing}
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
} {lp::ring: -box {3 0 3 5} is under 0.27 um across, the tap's own spacing}
test ring-smallest {a box of 0.27 um square} {
    refusal lp::ring lp_test_ring -box {0 0 0.27 0.27}
} none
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

# EXTRACTION
# Stands in for signoff's lvs, which refuses a schematic with no device: the
# ring must extract as its one port net and nothing else. Magic names the
# substrate VSUBS where no tap ties it.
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
