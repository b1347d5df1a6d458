namespace import -force tcltest::*

# HELPERS
# Run one ngspice deck in its own folder; its printed output
proc simulate {name deck} {
    set folder [file join $lp::build ngspice $name]
    file mkdir $folder
    set out [open $folder/deck.sp w]
    puts $out $deck
    close $out
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice $name failed: $output"
    }
    return $output
}

# The number printed as "name = number"; an absent or garbled figure is an error
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "no figure $name in the output"
    }
    if {![regexp {^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "figure $name is $value, not a number"
    }
    return $value
}

# Whether value lies within low to high times the reference
proc inside {value reference low high} {
    expr {$value >= $low * $reference && $value <= $high * $reference}
}

test figure-read {a printed figure is read} {
    figure "x\nc1 = 4.614558e-13\n" c1
} 4.614558e-13
test figure-missing {an absent figure is an error} -body {
    figure "c2 = 1e-12\n" c1
} -returnCodes error -result {no figure c1 in the output}
test figure-garbled {a garbled figure is an error} -body {
    figure "c1 = nan(ind)\n" c1
} -returnCodes error -result {figure c1 is nan(ind), not a number}
test inside-edges {the window holds its edges and not one step past} {
    list [inside 1.0 1.0 1.0 1.15] [inside 1.15 1.0 1.0 1.15] \
        [inside 0.9999 1.0 1.0 1.15] [inside 1.1501 1.0 1.0 1.15]
} {1 1 0 0}

# EXTRACTED SAMPLES
# The samples' netlists as signoff extracts them from the built layouts
set extracted [file join [pwd] build extracted]
set ::extract [catch {exec signoff extract signoff/ota.toml lp_mim_1to3 lp_res_2and4 2>@1} ::extractlog]
test extract-samples {signoff extracts both passive samples} {
    list $::extract [file exists $extracted/lp_mim_1to3.spice] [file exists $extracted/lp_res_2and4.spice]
} {0 1 1}
set library "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"

# Hand figures from the kit's typical models. The continuous
# cap_mim_m3_1 model (continuous/models_capacitors.spice with
# parameters_cap_nom.spice) gives C = Ca (W + dw)(L + dw), with
# Ca = 2.0 fF/um2 and dw = 0.15 um: area W L times Ca plus a perimeter term
# Ca dw (W + L) and Ca dw^2. For a 10 um unit that is
# 200 + 6.0 + 0.045 = 206.045 fF. Capacitor 1 has 2 units, 412.09 fF, and
# capacitor 2 has 6, 1236.27 fF.
set unit [expr {2.0 * (10 + 0.15) * (10 + 0.15)}]
set hand [dict create c1 [expr {2 * $unit}] c2 [expr {6 * $unit}]]

# res_high_po (continuous/models_resistors.spice, parameters_res_nom.spice):
# a body of sheet resistance 325 ohm over (l + 0.247) / weff and one head of
# 345.83 ohm / (weff + 0.1558). For W = 0.35 um, weff = 0.35 - 0.001 -
# 0.0672 (0.69 - 0.35) = 0.32615 um. A 5 um strip is
# 325 x 5.247 / 0.32615 + 345.83 / 0.48195 = 5228.6 + 717.6 = 5946.2 ohm, so
# resistor 1 (2 strips) is 11892 ohm and resistor 2 (4 strips) 23785 ohm.
set weff [expr {0.35 - 0.001 - 0.0672 * (0.69 - 0.35)}]
set strip [expr {325.0 * (5 + 0.247) / $weff + 345.83 / ($weff + 0.1558)}]
dict set hand r1 [expr {2 * $strip}]
dict set hand r2 [expr {4 * $strip}]

# Capacitance of the kit's model over the device lines of the netlist, by
# top-plate net, in fF
proc devices {path} {
    set in [open $path]
    set result {}
    foreach line [split [read $in] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} {
            if {$top eq $bottom} continue
            regexp {w=(\S+)} $rest -> w
            regexp {l=(\S+)} $rest -> l
            set c [expr {2.0 * ($w + 0.15) * ($l + 0.15)}]
            dict set result $top [expr {[dict exists $result $top] ? [dict get $result $top] + $c : $c}]
        }
    }
    close $in
    return $result
}

test mim-devices {the extracted unit devices add up to the hand figures} -body {
    set read [devices $extracted/lp_mim_1to3.spice]
    list [format %.2f [dict get $read top1]] [format %.2f [dict get $read top2]]
} -result [list [format %.2f [dict get $hand c1]] [format %.2f [dict get $hand c2]]]

# Each capacitor's top plate driven, the other plate and the bottom at AC
# ground. The measured figure holds the wiring too, so it may lie up to 15 %
# above the hand figure, never below.
foreach cap {1 2} {
    test mim-c$cap "capacitor $cap of lp_mim_1to3 against the hand figure" -body {
        set drive [expr {$cap == 1 ? "v1 top1 0 dc 0 ac 1\nv2 top2 0 dc 0" : "v1 top1 0 dc 0\nv2 top2 0 dc 0 ac 1"}]
        set output [simulate mim_c$cap [subst {* lp_mim_1to3 capacitor $cap
.lib "$library" tt
.include $extracted/lp_mim_1to3.spice
.option rshunt=1e12
x1 top1 top2 0 lp_mim_1to3
$drive
.control
set num_threads=1
ac lin 1 1meg 1meg
let c = -imag(i(v$cap))/(2*pi*1e6)*1e15
print c
.endc
.end}]]
        set c [figure $output c]
        puts [format "lp_mim_1to3 c%d: %.1f fF simulated, %.1f fF by hand" $cap $c [dict get $hand c$cap]]
        inside $c [dict get $hand c$cap] 1.0 1.15
    } -result 1
}

# Each resistor across 1 V, the other grounded at both ends
test res-values {both resistors of lp_res_2and4 within 2 % of the hand figures} -body {
    set output [simulate res [subst {* lp_res_2and4 resistors
.lib "$library" tt
.include $extracted/lp_res_2and4.spice
x1 r1a r1b r2a r2b 0 lp_res_2and4
v1 r1a 0 dc 1
v2 r1b 0 dc 0
v3 r2a 0 dc 1
v4 r2b 0 dc 0
.control
set num_threads=1
op
let r1 = 1/abs(i(v1))
let r2 = 1/abs(i(v3))
print r1 r2
.endc
.end}]]
    set result {}
    foreach r {r1 r2} {
        set value [figure $output $r]
        puts [format "lp_res_2and4 %s: %.0f ohm simulated, %.0f ohm by hand" $r $value [dict get $hand $r]]
        lappend result [inside $value [dict get $hand $r] 0.98 1.02]
    }
    return $result
} -result {1 1}
