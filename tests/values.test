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

# PROTECTION DIODES
# The ring samples each hold a 6 by 6 um diode, 36 um2 and 24 um
set ::diodeextract [catch {exec signoff extract signoff/ota.toml lp_ring_ptap lp_ring_nwell 2>@1} ::diodeextractlog]
test extract-diodes {signoff extracts both ring samples} {
    list $::diodeextract [file exists $extracted/lp_ring_ptap.spice] [file exists $extracted/lp_ring_nwell.spice]
} {0 1 1}
set diodemodels "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/spice"

# The lines "+ name = value" of a model file, by lower-case name
proc modelparameters {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\+\s*(\w+)\s*=\s*([^;\s]+)} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# At 1 V of reverse bias a diode carries its saturation current: js times
# the area in um2 plus jsw times the perimeter in um. ngspice scales each
# term to the temperature T as its diotemp.c does at the default tlev of 0:
#
#     Is(T) = Is exp((T/Tnom - 1) EG / (N Vt(T))) (T/Tnom)^(XTI/N)
#
# Tnom is the model's tref of 30 C, and the sidewall term takes NS, which
# the models leave at its default of 1, in place of N. At 85 C the plate of
# pw2nd gives 99.0 fA x 153.3 + 14.4 fA x 669.1 = 24.81 pA, and that of
# pd2nw 0.773 fA x 174.8 + 19.30 fA x 1140.7 = 22.15 pA. ngspice at 30 C
# gives js A + jsw P exactly, so it does take tref as Tnom. The band-gap form
# EG - GAP1 T^2 / (T + GAP2) from 27 C, with N on both terms, gives 27.5 pA
# and 5.5 pA, a quarter of the pd2nw figure, whose current is mostly
# sidewall.
proc saturation {parameters area perimeter celsius} {
    foreach name {js jsw n eg xti tref} {
        if {![dict exists $parameters $name]} {
            error "the diode model has no $name"
        }
        set value [dict get $parameters $name]
        if {![regexp {^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "the diode model's $name is $value, not a number"
        }
        set $name $value
    }
    foreach name {tlev tnom ns} {
        if {[dict exists $parameters $name]} {
            error "the diode model sets $name, which the hand figure does not follow"
        }
    }
    set t [expr {$celsius + 273.15}]
    set tnom [expr {$tref + 273.15}]
    set vt [expr {8.617333e-5 * $t}]
    set current 0.0
    foreach {density size emission} [list $js $area $n $jsw $perimeter 1.0] {
        set scale [expr {exp(($t / $tnom - 1) * $eg / ($emission * $vt)) * pow($t / $tnom, $xti / $emission)}]
        set current [expr {$current + $density * $size * $scale}]
    }
    return $current
}
set pw2nd [modelparameters $diodemodels/sky130_fd_pr__diode_pw2nd_05v5.model.spice]
set pd2nw [modelparameters $diodemodels/sky130_fd_pr__diode_pd2nw_05v5.model.spice]

test diode-model-read {the parameters of the pw2nd model as the kit's file gives them} {
    lmap name {js jsw n eg xti tref} {dict get $pw2nd $name}
} {2.75e-015 6e-016 1.2928 1.05 2.0 30}
test diode-model-file-missing {a model file that does not exist is an error} -body {
    modelparameters $diodemodels/nosuch.model.spice
} -returnCodes error -match glob -result {couldn't open "*nosuch.model.spice": no such file or directory}
test diode-model-missing {a model without jsw is an error} -body {
    saturation [dict remove $pw2nd jsw] 36 24 85
} -returnCodes error -result {the diode model has no jsw}
test diode-model-garbled {a js that is no number is an error} -body {
    saturation [dict replace $pw2nd js 2.75e-015x] 36 24 85
} -returnCodes error -result {the diode model's js is 2.75e-015x, not a number}
test diode-model-tlev {a model that sets tlev is an error} -body {
    saturation [dict replace $pw2nd tlev 1] 36 24 85
} -returnCodes error -result {the diode model sets tlev, which the hand figure does not follow}
test diode-hand-tref {at the model's tref the hand figure is js A + jsw P} {
    format %.6g [saturation $pw2nd 36 24 30]
} 1.134e-13
test diode-hand-figures {the hand figures at 85 C as worked above, in pA} {
    lmap parameters [list $pw2nd $pd2nw] {format %.2f [expr {[saturation $parameters 36 24 85] * 1e12}]}
} {24.81 22.15}

# Each diode's anode on ground and its cathode at 1 V: in above vss, and
# vdd above in. The current is read at the cathode, because the models put
# a series resistance under 1e-9 ohm at the anode, and across that
# conductance ngspice loses a current of picoamperes in rounding (a source
# on a driven anode reads 0). gmin of 1e-18 S keeps ngspice's default shunt
# of 1e-12 S, which would add 1 pA at 1 V, out of the figures. Our runs came
# within 0.01 % of the hand figures, so 2 % still catches a plate of the
# wrong size or a shunt left in.
test diode-reverse {both ring samples' diodes within 2 % of the hand figures at 1 V reverse and 85 C} -body {
    set output [simulate diodes [subst {* lp_ring_ptap and lp_ring_nwell at 1 V reverse bias
.lib "$library" tt
.include $extracted/lp_ring_ptap.spice
.include $extracted/lp_ring_nwell.spice
.options gmin=1e-18
.temp 85
x1 in1 0 lp_ring_ptap
v1 in1 0 dc 1
x2 0 vdd2 lp_ring_nwell
v2 vdd2 0 dc 1
.control
set num_threads=1
op
let ptap = abs(i(v1))
let nwell = abs(i(v2))
print ptap nwell
.endc
.end}]]
    set result {}
    foreach {cell parameters} [list ptap $pw2nd nwell $pd2nw] {
        set value [figure $output $cell]
        set hand [saturation $parameters 36 24 85]
        puts [format "lp_ring_%s: %.2f pA simulated, %.2f pA by hand" $cell [expr {$value * 1e12}] [expr {$hand * 1e12}]]
        lappend result [inside $value $hand 0.98 1.02]
    }
    return $result
} -result {1 1}
