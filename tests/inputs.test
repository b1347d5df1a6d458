namespace import -force tcltest::*

# SIZES
test size-w-zero {W of zero is not positive} {
    refusal lp::pair lp_test -w 0
} {lp::pair: -w 0 is not positive}
test size-w-negative {negative W} {
    refusal lp::pair lp_test -w -2
} {lp::pair: -w -2 is not positive}
test size-l-text {L that is no number} {
    refusal lp::mirror lp_test -l two
} {lp::mirror: -l two is not a number}
test size-nan {a W that Tcl would read as not a number} {
    refusal lp::pair lp_test -w nan
} {lp::pair: -w nan is not a number}
test size-hex {a W written in hex} {
    refusal lp::pair lp_test -w 0x2
} {lp::pair: -w 0x2 is not a number}
test size-octal {a W with a leading zero, which Tcl reads as octal 8} {
    refusal lp::pair lp_test -w 010
} {lp::pair: -w 010 is not a number}
test size-leading-zero {a W of 08, no octal number} {
    refusal lp::pair lp_test -w 08
} {lp::pair: -w 08 is not a number}
test size-zero-point {a W below 1 um written with its zero} {
    refusal lp::pair lp_test -w 0.5
} none
test size-other-digit {a W in digits of another script} {
    refusal lp::mirror lp_test -w "\u0662"
} "lp::mirror: -w \u0662 is not a number"
test size-mim-octal {a MiM unit size with a leading zero} {
    refusal lp::mimarray lp_test -size 010
} {lp::mimarray: -size 010 is not a number}
test grid-below {W one nanometre under a grid point} {
    refusal lp::pair lp_test -w 1.999
} {lp::pair: -w 1.999 is off the 5 nm grid}
test grid-above {W two nanometres over a grid point} {
    refusal lp::pair lp_test -w 2.002
} {lp::pair: -w 2.002 is off the 5 nm grid}
test grid-on {W on the grid} {
    refusal lp::pair lp_test -w 2.005
} none
test grid-l-off {mirror L off the grid} {
    refusal lp::mirror lp_test -l 2.0025
} {lp::mirror: -l 2.0025 is off the 5 nm grid}

# MODEL RANGE
test pfet-l-under {pfet_01v8_lvt L one grid step under 0.35 um} {
    refusal lp::pair lp_test -l 0.345
} {lp::pair: -l 0.345 is outside the pfet_01v8_lvt range 0.35 to 20.2 um}
test pfet-l-min {pfet_01v8_lvt L at 0.35 um} {
    refusal lp::pair lp_test -l 0.35
} none
test pfet-l-over {pfet_01v8_lvt L one grid step over 20.2 um} {
    refusal lp::pair lp_test -l 20.205
} {lp::pair: -l 20.205 is outside the pfet_01v8_lvt range 0.35 to 20.2 um}
test pfet-l-max {pfet_01v8_lvt L at 20.2 um} {
    refusal lp::pair lp_test -l 20.2
} none
test nfet-l-under {nfet_01v8_lvt L one grid step under 0.15 um} {
    refusal lp::mirror lp_test -l 0.145
} {lp::mirror: -l 0.145 is outside the nfet_01v8_lvt range 0.15 to 20.2 um}
test nfet-l-min {nfet_01v8_lvt L at 0.15 um} {
    refusal lp::mirror lp_test -l 0.15
} none
test nfet-w-under {nfet_01v8_lvt W one grid step under 0.42 um} {
    refusal lp::mirror lp_test -w 0.415
} {lp::mirror: -w 0.415 is outside the nfet_01v8_lvt range 0.42 to 100.0 um}
test nfet-w-min {nfet_01v8_lvt W at 0.42 um} {
    refusal lp::mirror lp_test -w 0.42
} none
test pfet-w-over {pfet_01v8_lvt W one grid step over 100 um} {
    refusal lp::pair lp_test -w 100.005
} {lp::pair: -w 100.005 is outside the pfet_01v8_lvt range 0.42 to 100.0 um}
test pfet-w-max {pfet_01v8_lvt W at 100 um} {
    refusal lp::pair lp_test -w 100
} none
test npair-l-min {an NMOS pair takes nfet_01v8_lvt L down to 0.15 um} {
    refusal lp::pair lp_test -device nfet_01v8_lvt -l 0.15
} none

# FINGER COUNTS
test pair-fingers-under {3 fingers a side} {
    refusal lp::pair lp_test -fingers 3
} {lp::pair: -fingers 3: the abba style places a multiple of 4 fingers a side}
test pair-fingers-over {5 fingers a side} {
    refusal lp::pair lp_test -style centroid -fingers 5
} {lp::pair: -fingers 5: the centroid style places a multiple of 4 fingers a side}
test pair-fingers-zero {no fingers} {
    refusal lp::pair lp_test -fingers 0
} {lp::pair: -fingers 0 is not a whole number of at least 1}
test pair-fingers-eight {8 fingers a side in two rows} {
    refusal lp::pair lp_test -style centroid -fingers 8
} none
test pair-rows-abba {the abba style in two rows} {
    refusal lp::pair lp_test -style abba -rows 2
} {lp::pair: -rows 2: the abba style places one row}
test pair-rows-odd {three rows of a centroid pair} {
    refusal lp::pair lp_test -style centroid -fingers 12 -rows 3
} {lp::pair: -rows 3: the centroid style takes an even number of rows, each with an even share of the 12 units}
test pair-rows-share {four rows with one unit each} {
    refusal lp::pair lp_test -style centroid -fingers 4 -rows 4
} {lp::pair: -rows 4: the centroid style takes an even number of rows, each with an even share of the 4 units}
test pair-rows-garbled {a row count in hex} {
    refusal lp::pair lp_test -style centroid -rows 0x4
} {lp::pair: -rows 0x4 is not a whole number of at least 1}
test pair-rows-four {8 fingers a side in four rows} {
    refusal lp::pair lp_test -style centroid -fingers 8 -rows 4
} none
test mirror-units-zero {no reference units} {
    refusal lp::mirror lp_test -units 0
} {lp::mirror: -units 0 is not a whole number of at least 1}
test mirror-ratio-fraction {a ratio that is no whole number} {
    refusal lp::mirror lp_test -ratio 2.5
} {lp::mirror: -ratio 2.5 is not a whole number of at least 1}
test mirror-ratio-empty {no output} {
    refusal lp::mirror lp_test -ratio {}
} {lp::mirror: -ratio is empty}
test mirror-two-odd {1:3 leaves two odd groups} {
    refusal lp::mirror lp_test -units 1 -ratio 3
} {lp::mirror: -units 1 -ratio {3}: 2 groups have an odd unit count, and a one-row common centroid takes at most one}
test mirror-one-odd {1:2 leaves one odd group} {
    refusal lp::mirror lp_test -units 1 -ratio 2
} none
test mirror-two-outputs {1:2:4 with two outputs} {
    refusal lp::mirror lp_test -units 2 -ratio {1 2}
} none

# COUNT FORMS
# A count is plain decimal digits; each form below would reach the generator
# as a number through Tcl's own integer test
foreach {name value} {
    hex 0x8 octal 010 leading-zero 08 octal-prefix 0o10 binary 0b1000
    plus +8 minus -8 space-before { 8} space-after {8 } exponent 8e0
    point 8.0 empty {}
} {
    test count-$name "a finger count of $value refused" [list refusal lp::pair lp_test -fingers $value] \
        "lp::pair: -fingers $value is not a whole number of at least 1"
}
test count-other-digit {a count in digits of another script} {
    refusal lp::pair lp_test -fingers "\u0668"
} "lp::pair: -fingers \u0668 is not a whole number of at least 1"
test count-eight {-fingers 8 still draws a one-row pair} {
    refusal lp::pair lp_test -fingers 8
} none
test count-mirror-units {mirror -units in hex} {
    refusal lp::mirror lp_test -units 0x2
} {lp::mirror: -units 0x2 is not a whole number of at least 1}
test count-mirror-ratio {mirror -ratio with a leading zero} {
    refusal lp::mirror lp_test -ratio {1 03}
} {lp::mirror: -ratio 03 is not a whole number of at least 1}
test count-mim-nx {MiM -nx in hex} {
    refusal lp::mimarray lp_test -nx 0x2
} {lp::mimarray: -nx 0x2 is not a whole number of at least 1}
test count-mim-ny {MiM -ny with a leading zero} {
    refusal lp::mimarray lp_test -ny 02
} {lp::mimarray: -ny 02 is not a whole number of at least 1}
test count-mim-ratio {MiM -ratio with a sign} {
    refusal lp::mimarray lp_test -nx 4 -ny 2 -ratio {1 +3}
} {lp::mimarray: -ratio +3 is not a whole number of at least 1}
test count-mim-plain {MiM counts in plain digits still draw} {
    refusal lp::mimarray lp_test -nx 2 -ny 2 -size 2 -ratio 1 -dummies 0
} none
test count-res-units {resistor -units in octal} {
    refusal lp::resarray lp_test -units {2 010}
} {lp::resarray: -units 010 is not a whole number of at least 1}
test count-res-garbled {resistor -units that Tcl can't read as a list} {
    refusal lp::resarray lp_test -units "\{2 4"
} "lp::resarray: -units {\{2 4} is not a list"
test count-mirror-garbled {mirror -ratio that Tcl can't read as a list} {
    refusal lp::mirror lp_test -ratio "\{1 4"
} "lp::mirror: -ratio {\{1 4} is not a list"
test count-mim-garbled {MiM -ratio that Tcl can't read as a list} {
    refusal lp::mimarray lp_test -ratio "\{1 3"
} "lp::mimarray: -ratio {\{1 3} is not a list"
foreach {name value} {hex 0x1 leading-zero 01 word true space { 1} point 1.0} {
    test flag-dummies-$name "MiM dummies flag of $value refused" \
        [list refusal lp::mimarray lp_test -dummies $value] "lp::mimarray: -dummies $value is not 0 or 1"
}

# NAMES
test style-unknown {a style that does not exist} {
    refusal lp::pair lp_test -style abab
} {lp::pair: -style abab is not abba or centroid}
test device-unknown {a kit device the primitives do not draw} {
    refusal lp::mirror lp_test -device nfet_01v8
} {lp::mirror: -device nfet_01v8 is not one of nfet_01v8_lvt pfet_01v8_lvt}
test kit-unknown {a made-up kit} {
    refusal lp::pair lp_test -kit nokit
} {lp::pair: -kit nokit is not a kit lieprim draws for (only sky130)}
test kit-unknown-mirror {a made-up kit, mirror} {
    refusal lp::mirror lp_test -kit nokit
} {lp::mirror: -kit nokit is not a kit lieprim draws for (only sky130)}
test option-unknown {an option that does not exist} {
    refusal lp::pair lp_test -width 2
} {lp::pair: unknown option -width (known: -style -device -w -l -fingers -rows -nets -kit)}
test name-bad {a cell name Magic would not keep} {
    refusal lp::pair {lp test}
} {lp::pair: cell name 'lp test' is not a letter followed by letters, digits and underscores}

# NET NAMES
test nets-odd {a port without its net} {
    refusal lp::pair lp_test -nets {da x1 db}
} {lp::pair: -nets {da x1 db} does not give each port a net}
test nets-garbled {nets that Tcl can't read as a list} {
    refusal lp::pair lp_test -nets "\{da x1"
} "lp::pair: -nets {\{da x1} is not a list"
test nets-port {a port the pair does not have} {
    refusal lp::pair lp_test -nets {dc x1}
} {lp::pair: -nets names dc, which is not a port (da db ga gb tail)}
test nets-pmos-vss {a PMOS pair has no substrate port} {
    refusal lp::pair lp_test -nets {vss gnd}
} {lp::pair: -nets names vss, which is not a port (da db ga gb tail)}
test nets-nmos-vss {an NMOS pair renames its substrate port} {
    refusal lp::pair lp_test -device nfet_01v8_lvt -nets {vss gnd}
} none
test nets-name {a net name Magic would not keep} {
    refusal lp::pair lp_test -nets {da x-1}
} {lp::pair: -nets 'x-1' is not a net name, a letter followed by letters, digits and underscores}
test nets-twice {one port renamed twice} {
    refusal lp::pair lp_test -nets {da x1 da x2}
} {lp::pair: -nets renames da twice}
test nets-shared {two drains on one net} {
    refusal lp::pair lp_test -nets {da x1 db x1}
} {lp::pair: -nets puts da and db on one net x1}
test nets-shared-default {a drain renamed to the other drain's own name} {
    refusal lp::pair lp_test -nets {da db}
} {lp::pair: -nets puts da and db on one net db}
test nets-shared-case {two nets that differ in case only, one to SPICE} {
    refusal lp::pair lp_test -nets {da X1 db x1}
} {lp::pair: -nets puts da and db on one net X1}
test nets-swapped {the drains swapped} {
    refusal lp::pair lp_test -nets {da db db da}
} none

# NOTHING LEFT BEHIND
test refused-leaves-nothing {a refused call leaves no cell and no file} -body {
    refusal lp::pair lp_refused -l 0.345
    leftover lp_refused
} -result {0 {}}
test failed-drawing-leaves-nothing {an error while drawing removes the cell and its files} -body {
    catch {lp::cell lp_broken {
        lp::P pdiff 0 0 1000 1000
        file mkdir $lp::build/mag
        close [open $lp::build/mag/lp_broken.mag w]
        error "drawing failed"
    }} message
    list $message {*}[leftover lp_broken]
} -result {{drawing failed} 0 {}}
