#!/usr/bin/env tclsh
# Usage: tclsh design/ota/hand.tcl [-range LOW HIGH] [-fixture FILE] [-simulated FILE] [-out FILE]

namespace eval hand {
    # Aspect ratios outside this range stop the script
    variable range {0.5 200}

    # Sweep devices: one W and the chosen L, and the two drain voltages that
    # give lambda
    variable sweep {w 10 l 2 vds1 0.4 vds2 0.6 step 0.005}

    # Probes of the netlist's devices add a third, low drain voltage, near the
    # least that M2 and M6 see at the hot corners
    variable low 0.25

    # Mismatch: pairs in one deck at a fixed seed, the count fixed. Two
    # hundred pairs hold the standard error of A_VT near 5 %, against 11 %
    # for forty.
    variable mismatch {pairs 200 seed 7 w 10 l 2 vgs 0.55}

    variable workers 4

    # The netlist as built, and the devices of it that the prediction reads,
    # by instance name less the x and the finger number
    variable netlist design/ota/ota.spice
    variable roles {
        m1 pfet m2 pfet m3 nfet m4 nfet m5 pfet m6 nfet m7 pfet m8 pfet mp2 pfet mra pfet
        mn1 nfet mn2 nfet rref res_ rz res_ cc cap_
    }

    # The simulated figures, a copy of signoff's values.csv, and the rows of
    # it compared, with their units
    variable simulated design/ota/simulated.csv
    variable units {gain dB ugf MHz pm deg idd uA offset_sigma mV}

    # A prediction that misses its simulated figure by more than this share
    # (for gain, of V/V) is marked, and must have its reason below
    variable miss 0.2
    variable run {a copy of spec/values.csv from `signoff sim signoff/ota.toml loop supply offset --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_1v32,sf_cold,fs_hot,sf_cold_slow,fs_hot_1v32,sf_hot_slow --samples 40`, run outside CI on the extracted ota cell drawn from the sources of commit 7a5151b, with 40 mismatch samples at each corner}
    variable reasons {
        gain {
            corners {sf_hot_slow}
            text {The follower holds the output, M6's drain, at vcm, and the supply bench of the same run printed vcm_v = 0.28 V and vsd1_v = 0.24 V there, so M2 and M6 both sit well under the 0.4 to 0.6 V of the sweeps' lambda. At 0.25 V the sweeps give the hot corners' M2 and M6 about a third more gds than lambda does (the tables above), and with both there the hand gain falls to 68.8 dB, under the simulated 69.4 dB.}
        }
        ugf {
            corners {ss_cold sf_cold}
            text {The hand's gm1 runs high at the cold corners. An operating point of design/ota/ota.spice as a follower (ngspice on the schematic, outside CI) gives a reference current of 1.00 uA at ss_cold against the hand's 1.25 uA, and 0.95 uA at sf_cold against 1.00 uA. The loop sets I Rref, about 70 mV, as the difference of two gate voltages near 0.5 V read off two sweeps, so a few millivolts of error in either, as from the body effect on MN2 that the factor n only stands in for, move the current by tens of per cent. At ss_cold M5 also carries 4.6 rather than 5 times M8 with 0.13 V across it (vsd5_v of the supply bench), and the operating point's gm1 is 48 uS at both corners against the hand's 65 and 53 uS. The rest lies in the crossover: the simulated UGF is 0.89 to 0.90 of the operating point's gm1/(2 pi Cc) at tt and sf_cold alike, where the hand's own solution gives 0.95 to 0.97, since it leaves out the extracted capacitance on x2 and out.}
        }
    }

    # Design choices for the OTA. The UGF target leaves margin over the 2 MHz
    # row for the corners with high R and C. The 5 V/us slew row is out of
    # reach for a class-A output in 40 uA, so slew sets I5 only as far as
    # 2 V/us. vcm sits 0.25 V over the window's bottom edge and must stay
    # 0.2 V over VSS for M6. The reference and the vcm replica take the
    # plan's budget.
    variable design {
        gb 3e6 sr 2e6 cl 10e-12 gmid1 20 gmid3 22 vsd1 0.1 vsd5 0.1
        vcm_offset 0.25 headroom 0.2 reference 1.5e-6 replica 1e-6
    }

    # Where design/ota/ota.spice leaves these sizes, and what the benches
    # showed that made it
    variable adjustments {
        {M5, M7, M8, the reference's second branch and the replica's source are units of one PMOS mirror, two fingers of 5.25 by 4 um, in eight rows of six in 2-D common centroid. M8 takes 2 units for 1.1 uA at tt, M5 10 for I5 = 5.5 uA and M7 32 for I7 = 17.6 uA. I5 lies above the slew figure of 4.4 uA because gm1 must hold the UGF over 2 MHz at sf_cold_slow (R and C high) with the zero above the crossover; I7 gave up as much current as I5 took, so the supply current is unchanged. gm1 at tt rose from 42.4 to 52.4 uS.}
        {M1 and M2 go to W/L = 200, 16 fingers of 25 by 2 um a side, in two rows. At W/L = 100 the loop bench gave 2.16 MHz at ff_hot, 1.86 MHz at worst over mismatch at 1.08 V, and 65.7 dB at sf_cold; the wider pair runs at a higher gm/ID.}
        {The PMOS mirror takes L = 4 um at the same W/L, which cuts M7's output conductance. With the wider pair this took the gain from 69.0 to 70.2 dB at tt and from 65.7 to 66.9 dB at sf_cold.}
        {M6 is 4 fingers of 12 by 2 um, W/L = 24, a third of the procedure's. Its gate is most of the capacitance at x2, and with Rz it sets the pole that limits the phase margin at the fast corners. Against the earlier 8 fingers of 17.25 um its gate capacitance at tt falls from 1.27 to 0.47 pF and gm6 from 408 to 325 uS, part of that from the lower I7 (operating points of both netlists).}
        {M3 and M4 are 4 fingers of 2.35 by 2.5 um a side, at M6's current density, so that VGS4 = VGS6 and the mirror adds no systematic offset (I6/I4 = 6.4 = S6/S4). L = 2.5 um rather than 2 um gives each side 23.5 um2 and took the offset sigma at tt from 1.99 to 1.64 mV.}
        {Cc is 2.5 pF, four units of 17.5 um, a little over the rule's 0.22 CL for margin at the fast corners after layout. Rz is two units of the reference's resistor, 17.6 kohm; (CL + Cc)/(gm6 Cc) with the netlist's gm6 of 325 uS at tt gives 15.3 kohm, and the two units put the zero at 4.4 MHz, just above the second pole at 4.2 MHz (with the gate of M6 alone at x2), where it cancels it. The reference's resistor is 8 units of 8.8 kohm (l = 7.9 um), which keeps the supply current of the earlier 5 units of 13.4 kohm.}
        {The vcm replica adds an NMOS diode (mro, 4 fingers of 10 um) to VGS3 and runs its pair copy mr1 (2 fingers of 12 by 2 um) at about 3 times the pair's density. vcm had sat near the pair's bottom edge at the hot corners, where M2 with 0.12 V over its saturation voltage held the gain at ff_hot to 66.5 dB. With mr1 at 6 um fingers, about 6 times the pair's density, M1 kept 0.20 V and M6 0.25 V at sf_hot_slow, and the worst of 40 samples there fell to 65.2 dB after extraction. Now vcm stays at least 0.24 V above VSS at every locked corner, and the drops across M5 and M1 at vcm are at least 0.13 V and 0.23 V (the supply bench's vsd5_v and vsd1_v on the extracted ota cell).}
    }
}

# A plain decimal number; Tcl would also take nan, inf and hex
proc hand::decimal {value} {
    return [regexp {^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$} $value]
}

# CORNERS
# The [[corner]] tables of a limits file as a dict, name -> fields
proc hand::corners {path} {
    if {![file readable $path]} {
        error "corners: $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set blocks {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {$line eq {[[corner]]}} {
            lappend blocks {}
            set inside 1
        } elseif {[string index $line 0] eq "\["} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^(\w+)\s*=\s*("([^"]*)"|(\S+))$} $line -> key - quoted bare]} {
                error "corners: $path line $number not understood: $line"
            }
            set block [lindex $blocks end]
            dict set block $key [expr {$quoted ne "" ? $quoted : $bare}]
            lset blocks end $block
        }
    }
    set corners {}
    foreach block $blocks {
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "corners: a corner in $path has no $key"
            }
        }
        dict set corners [dict get $block name] $block
    }
    if {![dict size $corners]} {
        error "corners: $path holds no corner"
    }
    return $corners
}

# NGSPICE
# Run decks, each {name text} in its own folder under root, at most workers
# at a time and one thread each; returns name -> printed output
proc hand::simulate {root decks} {
    variable workers
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set outputs {}
    set queue $decks
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$workers - 1}]]
        set queue [lrange $queue $workers end]
        set running {}
        foreach {name text} [concat {*}$batch] {
            set folder [file join $root $name]
            file delete -force $folder
            file mkdir $folder
            set out [open $folder/deck.sp w]
            puts $out $text
            close $out
            lappend running $name [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1}" r]
        }
        foreach {name pipe} $running {
            set folder [file join $root $name]
            if {[catch {close $pipe} message]} {
                error "ngspice $name failed; see $folder/run.log"
            }
            set in [open $folder/run.log]
            dict set outputs $name [read $in]
            close $in
        }
    }
    return $outputs
}

# Rows of numbers that ngspice's wrdata wrote; a missing, empty or garbled
# file is an error
proc hand::table {path columns} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set in [open $path]
    set rows {}
    set number 0
    foreach line [split [read $in] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            close $in
            error "table $path line $number has [llength $row] columns, not $columns"
        }
        foreach value $row {
            if {![hand::decimal $value]} {
                close $in
                error "table $path line $number: $value is not a number"
            }
        }
        lappend rows $row
    }
    close $in
    if {[llength $rows] < 3} {
        error "table $path holds [llength $rows] rows"
    }
    return $rows
}

# The number printed as "name = number"; an absent or garbled figure is an
# error
proc hand::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "no figure $name in the ngspice output"
    }
    if {![hand::decimal $value]} {
        error "figure $name is $value, not a number"
    }
    return $value
}

# DECKS
proc hand::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    if {![file readable $path]} {
        error "no kit library at $path"
    }
    return $path
}

# VGS sweep of each device type at two drain voltages, at one corner. The
# PMOS gate sits vg below its source at VDD. The sweep starts 0.2 V below
# zero, where a fast hot PMOS still runs in weak inversion. Probes, as
# {name model w l ...}, add one finger of a netlist device at both drain
# voltages and at the low one; probes.txt holds, for each, the currents at
# the two, the gate capacitance at the first, and the current and output
# conductance at the low one.
proc hand::sweepdeck {corner {probes {}}} {
    variable sweep
    variable low
    dict with sweep {}
    dict with corner {}
    set lib [library]
    set lines {}
    set saved {}
    set vectors {}
    foreach {probe model w l} $probes {
        foreach side {lo hi low} vds [list $vds1 $vds2 $low] {
            if {[string match *pfet* $model]} {
                lappend lines "x${probe}_$side d${probe}_$side gp vs vs $model w=$w l=$l" \
                    "v${probe}_$side d${probe}_$side 0 [expr {$vdd - $vds}]"
            } else {
                lappend lines "x${probe}_$side d${probe}_$side g 0 0 $model w=$w l=$l" \
                    "v${probe}_$side d${probe}_$side 0 $vds"
            }
        }
        set cgg "@m.x${probe}_lo.m$model\[cgg\]"
        set gds "@m.x${probe}_low.m$model\[gds\]"
        lappend saved $cgg $gds
        lappend vectors "abs(i(v${probe}_lo))" "abs(i(v${probe}_hi))" $cgg "abs(i(v${probe}_low))" $gds
    }
    set save [expr {[llength $probes] ? "save all [join $saved]" : ""}]
    set write [expr {[llength $probes] ? "wrdata probes.txt [join $vectors]" : ""}]
    return [subst {* hand analysis sweep at $name
.lib "$lib" $process
.temp $temp
vs vs 0 $vdd
vg g 0 0
eg gp 0 vs g 1
xn1 dn1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=$l
vn1 dn1 0 $vds1
xn2 dn2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=$l
vn2 dn2 0 $vds2
xp1 dp1 gp vs vs sky130_fd_pr__pfet_01v8_lvt w=$w l=$l
vp1 dp1 0 [expr {$vdd - $vds1}]
xp2 dp2 gp vs vs sky130_fd_pr__pfet_01v8_lvt w=$w l=$l
vp2 dp2 0 [expr {$vdd - $vds2}]
[join $lines \n]
.control
set num_threads=1
set wr_singlescale
$save
dc vg -0.2 $vdd $step
wrdata sweep.txt abs(i(vn1)) abs(i(vn2)) abs(i(vp1)) abs(i(vp2))
$write
alter vg dc = [expr {$vdd / 2.0}]
op
let cggn = @m.xn1.msky130_fd_pr__nfet_01v8_lvt\[cgg\]
let cggp = @m.xp1.msky130_fd_pr__pfet_01v8_lvt\[cgg\]
print cggn cggp
.endc
.end}]
}

# One resistor unit and one capacitor unit of the netlist at a corner's
# passives, with the kit files that signoff's benches include. The MiM unit
# is measured by its current at 1 MHz.
proc hand::passivedeck {corner resistor capacitor} {
    dict with corner {}
    set kit [file dirname [library]]
    set res [expr {[info exists res] ? $res : "nom"}]
    set cap [expr {[info exists cap] ? $cap : "nom"}]
    set rescap [string map {nom typical} "res_${res}__cap_$cap"]
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice rescap/$rescap.spice]
    set lines [list "* hand analysis passives at $name" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file $files {
        if {![file readable $kit/$file]} {
            error "no kit file $kit/$file"
        }
        lappend lines ".include \"$kit/$file\""
    }
    lassign $resistor rmodel rl
    lassign $capacitor cmodel cw cl
    lappend lines ".temp $temp" "vr r 0 0.01" "xr r 0 0 $rmodel l=$rl" \
        "vc c 0 dc 0 ac 1" "xc c 0 $cmodel w=$cw l=$cl" \
        ".control" "set num_threads=1" "op" "let runit = 0.01 / abs(i(vr))" "print runit" \
        "ac lin 1 1e6 1e6" "let cunit = abs(imag(i(vc))) / (2 * pi * 1e6)" "print cunit" ".endc" ".end"
    return [join $lines \n]
}

# Pairs of each type at one gate voltage and 2 mV either side, on the kit's
# mismatch models at tt
proc hand::mismatchdeck {} {
    variable mismatch
    dict with mismatch {}
    set lib [library]
    set lines [list "* hand analysis mismatch pairs" ".lib \"$lib\" tt_mm" ".option seed=$seed" \
        "vs vs 0 1.2" "vg g 0 $vgs" "eg gp 0 vs g 1" "vd d 0 0.6" "vdp dp 0 0.6"]
    set vectors {}
    for {set k 1} {$k <= $pairs} {incr k} {
        foreach side {a b} {
            lappend lines "xn$side$k dn$side$k g 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=$l" \
                "vn$side$k dn$side$k d 0" \
                "xp$side$k dp$side$k gp vs vs sky130_fd_pr__pfet_01v8_lvt w=$w l=$l" \
                "vp$side$k dp dp$side$k 0"
            lappend vectors "abs(i(vn$side$k))" "abs(i(vp$side$k))"
        }
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "dc vg [expr {$vgs - 0.002}] [expr {$vgs + 0.002}] 0.002" "wrdata mismatch.txt [join $vectors]" ".endc" ".end"
    return [join $lines \n]
}

# FITS
# Square-law fit of one device's sweep, {vgs id} rows in strong inversion:
# sqrt(ID) is a line in VGS whose intercept is VT and whose slope squared is
# K'/2 (W/L)(1 + lambda VDS). The window starts 0.1 V above the tangent at
# the steepest point and spans 0.25 V.
proc hand::squarelaw {rows ratio vds lambda} {
    set n [llength $rows]
    set best 0
    set bestk -1
    for {set k 1} {$k < $n - 1} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0
        lassign [lindex $rows [expr {$k + 1}]] v1 i1
        set slope [expr {(sqrt($i1) - sqrt($i0)) / ($v1 - $v0)}]
        if {$slope > $best} {
            set best $slope
            set bestk $k
        }
    }
    if {$bestk < 0} {
        error "fit: the sweep never turns on"
    }
    lassign [lindex $rows $bestk] vk ik
    set tangent [expr {$vk - sqrt($ik) / $best}]
    set window {}
    foreach row $rows {
        lassign $row v i
        if {$v >= $tangent + 0.1 && $v <= $tangent + 0.35} {
            lappend window $row
        }
    }
    if {[llength $window] < 5} {
        error "fit: [llength $window] points in the strong-inversion window from [format %.3f [expr {$tangent + 0.1}]] V"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach row $window {
        lassign $row v i
        set y [expr {sqrt($i)}]
        set sx [expr {$sx + $v}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $v * $v}]
        set sxy [expr {$sxy + $v * $y}]
    }
    set m [llength $window]
    set a [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
    set b [expr {($sy - $a * $sx) / $m}]
    set vt [expr {-$b / $a}]
    set kprime [expr {2.0 * $a * $a / ($ratio * (1.0 + $lambda * $vds))}]
    return [dict create kprime $kprime vt $vt from [lindex $window 0 0] to [lindex $window end 0]]
}

# lambda from the currents at two drain voltages and one gate voltage
proc hand::lambda {i1 v1 i2 v2} {
    set denominator [expr {$i1 * $v2 - $i2 * $v1}]
    if {$denominator == 0} {
        error "lambda: the currents give no slope"
    }
    return [expr {($i2 - $i1) / $denominator}]
}

# DEVICE MODELS
# A square-law model {kind square kprime K vt VT lambda L spread S cox C},
# or a gm/ID model {kind gmid table {{density gmid vgs lambda} ...} cgg C}
# from a sweep of {vgs id lambda} rows, with density = ID/(W/L) rising
# through the table and cgg the gate capacitance per area. Further columns
# of a row, as a probe's {cgg glow}, follow lambda in the table.
proc hand::gmidmodel {rows ratio cgg} {
    set points {}
    set n [llength $rows]
    for {set k 1} {$k < $n - 1} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0
        lassign [lindex $rows $k] v i lambda
        lassign [lindex $rows [expr {$k + 1}]] v1 i1
        if {$i <= 0} continue
        lappend points [list [expr {$i / $ratio}] [expr {($i1 - $i0) / ($v1 - $v0) / $i}] $v $lambda \
            {*}[lrange [lindex $rows $k] 3 end]]
    }
    # Keep the part above the peak of gm/ID, where it falls as density rises
    set peak 0
    for {set k 0} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] > [lindex $points $peak 1]} {
            set peak $k
        }
    }
    return [dict create kind gmid table [lrange $points $peak end] cgg $cgg]
}

# Interpolate column out of a table where column in meets value; the in
# column must rise or fall through the table
proc hand::lookup {table in value out} {
    foreach p [lrange $table 0 end-1] q [lrange $table 1 end] {
        set a [lindex $p $in]
        set b [lindex $q $in]
        if {($a - $value) * ($b - $value) <= 0 && $a != $b} {
            set t [expr {($value - $a) / double($b - $a)}]
            return [expr {[lindex $p $out] + $t * ([lindex $q $out] - [lindex $p $out])}]
        }
    }
    error "lookup: $value lies outside the table"
}

# Aspect ratio that carries current I at transconductance gm
proc hand::ratio {model I gm} {
    if {[dict get $model kind] eq "square"} {
        return [expr {$gm * $gm / (2.0 * [dict get $model kprime] * $I)}]
    }
    set density [lookup [dict get $model table] 1 [expr {$gm / $I}] 0]
    return [expr {$I / $density}]
}

# Transconductance at current I and aspect ratio S
proc hand::transconductance {model I S} {
    if {[dict get $model kind] eq "square"} {
        return [expr {sqrt(2.0 * [dict get $model kprime] * $S * $I)}]
    }
    return [expr {$I * [lookup [dict get $model table] 0 [expr {$I / $S}] 1]}]
}

# Current that gives transconductance gm at aspect ratio S
proc hand::current {model gm S} {
    if {[dict get $model kind] eq "square"} {
        return [expr {$gm * $gm / (2.0 * [dict get $model kprime] * $S)}]
    }
    set table [dict get $model table]
    set low [lindex $table 0 0]
    set high [lindex $table end 0]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[transconductance $model [expr {$middle * $S}] $S] < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set I [expr {sqrt($low * $high) * $S}]
    if {abs([transconductance $model $I $S] - $gm) > 1e-3 * $gm} {
        error "current: no current in the table gives gm [format %.4g $gm] at S [format %.4g $S]"
    }
    return $I
}

# PROCEDURE HELPERS
# The greater of two candidate values, and which it was
proc hand::greater {a aname b bname} {
    if {$a >= $b} {
        return [list $a $aname]
    }
    return [list $b $bname]
}

# Stop with a non-zero exit when an aspect ratio leaves the range
proc hand::inrange {device value} {
    variable range
    lassign $range low high
    if {!($value >= $low && $value <= $high)} {
        return -code error -errorcode {HAND RANGE} \
            "$device aspect ratio [format %.4g $value] is outside $low to $high"
    }
    return $value
}

# PROCEDURE
# The thesis's steps (Design of an Analog CMOS Interface for Resonant
# Microsensors, sections 4.2.2 to 4.2.5) on a PMOS pair with an NMOS load.
# With square-law models the ratios come from the thesis's own equations;
# with gm/ID models from the sweep tables at the chosen gm/ID. Overrides
# {S3 6 S6 30} replace computed ratios, as in later iterations. Returns the
# values in the order they are found.
proc hand::procedure {inputs models {overrides {}}} {
    set p [dict get $models p]
    set n [dict get $models n]
    set method [dict get $p kind]
    set v [dict create]
    set pi [expr {acos(-1)}]
    dict with inputs {}
    set set [list apply {{name value} {
        upvar 1 v v
        dict set v $name $value
        return $value
    }}]
    set given [list apply {{overrides name value} {
        expr {[dict exists $overrides $name] ? [dict get $overrides $name] : $value}
    }} $overrides]

    # Cc from the phase-margin rule, I5 from slew and from gm1
    set Cc [{*}$set Cc [expr {0.22 * $cl}]]
    set gm1 [{*}$set gm1 [expr {2 * $pi * $gb * $Cc}]]
    set slew [{*}$set I5_slew [expr {$sr * $Cc}]]
    if {$method eq "square"} {
        set I5 [{*}$set I5 $slew]
    } else {
        set needed [{*}$set I5_gm1 [expr {2.0 * $gm1 / $gmid1}]]
        lassign [greater $slew slew $needed gm1] I5 from
        {*}$set I5 $I5
        {*}$set I5_from $from
    }

    # M3 and M4
    set I3 [expr {$I5 / 2.0}]
    if {$method eq "square"} {
        set vt3max [expr {abs([dict get $n vt]) + [dict get $n spread]}]
        set vt1min [expr {abs([dict get $p vt]) - [dict get $p spread]}]
        set room [expr {$vin_min - $vss - $vt3max + $vt1min}]
        if {$room <= 0} {
            return -code error -errorcode {HAND RANGE} \
                "M3 has no aspect ratio: the minimum input common mode leaves [format %.3f $room] V"
        }
        set S3 [expr {2.0 * $I3 / ([dict get $n kprime] * $room * $room)}]
    } else {
        set S3 [ratio $n $I3 [expr {$gmid3 * $I3}]]
    }
    set S3 [{*}$set S3 [inrange M3 [{*}$given S3 $S3]]]
    set S4 [{*}$set S4 $S3]
    set gm3 [{*}$set gm3 [transconductance $n $I3 $S3]]
    set C3 [expr {$method eq "square" ? 2.0 / 3.0 * $S3 * $l * $l * [dict get $n cox]
        : [dict get $n cgg] * $S3 * $l * $l}]
    {*}$set p3_hz [expr {$gm3 / (2.0 * $C3) / (2 * $pi)}]

    # M1 and M2
    if {$method eq "square"} {
        set S1 [expr {$gm1 * $gm1 / ([dict get $p kprime] * $I5)}]
    } else {
        set S1 [ratio $p [expr {$I5 / 2.0}] $gm1]
    }
    set S1 [{*}$set S1 [inrange M1 [{*}$given S1 $S1]]]

    # M5
    if {$method eq "square"} {
        set vt1max [expr {abs([dict get $p vt]) + [dict get $p spread]}]
        set vsd5 [expr {$vdd - $vin_max - sqrt($I5 / ([dict get $p kprime] * $S1)) - $vt1max}]
    }
    {*}$set VSD5_sat $vsd5
    set S5 [expr {2.0 * $I5 / ([dict get $p kprime] * $vsd5 * $vsd5)}]
    set S5 [{*}$set S5 [inrange M5 [{*}$given S5 $S5]]]

    # M6, its current both ways, and M7
    lassign [greater [expr {2.2 * $gm1 * $cl / $Cc}] "2.2 gm2 CL/Cc" [expr {10.0 * $gm1}] "10 gm1"] gm6 from
    {*}$set gm6 $gm6
    {*}$set gm6_from $from
    set S6 [{*}$set S6 [inrange M6 [{*}$given S6 [expr {$gm6 / $gm3 * $S4}]]]]
    set I4 [expr {$I5 / 2.0}]
    set I6gm [{*}$set I6_gm6 [current $n $gm6 $S6]]
    set I6mirror [{*}$set I6_mirror [expr {$I4 / $S4 * $S6}]]
    lassign [greater $I6gm gm6 $I6mirror mirror] I6 from
    {*}$set I6 $I6
    {*}$set I6_from $from
    set S7 [{*}$set S7 [inrange M7 [{*}$given S7 [expr {$I6 / $I5 * $S5}]]]]

    # Nulling resistor and predictions
    {*}$set Rz [expr {($cl + $Cc) / ($gm6 * $Cc)}]
    set lp [dict get $p lambda]
    set ln [dict get $n lambda]
    set gain [expr {2.0 * $gm1 / ($I5 * ($lp + $ln)) * $gm6 / ($I6 * ($ln + $lp))}]
    {*}$set gain $gain
    {*}$set gain_db [expr {20.0 * log10($gain)}]
    {*}$set ugf_hz [expr {$gm1 / (2 * $pi * $Cc)}]
    {*}$set power [expr {($vdd - $vss) * ($I5 + $I6)}]
    return $v
}

# FIXTURE
# Specification and square-law process parameters from a file of name value
# lines, as {inputs models}
proc hand::fixture {path} {
    if {![file readable $path]} {
        error "fixture $path is missing"
    }
    set in [open $path]
    set values {}
    set number 0
    foreach line [split [read $in] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![hand::decimal [lindex $line 1]]} {
            close $in
            error "fixture $path line $number not understood: $line"
        }
        dict set values {*}$line
    }
    close $in
    foreach key {gb vin_min vin_max cl sr vdd vss l kp kn tox vtn vtp lambda_n lambda_p spread} {
        if {![dict exists $values $key]} {
            error "fixture $path has no $key"
        }
    }
    dict with values {}
    set cox [expr {3.9 * 8.854e-12 / $tox}]
    set inputs [dict create gb $gb vin_min $vin_min vin_max $vin_max cl $cl sr $sr vdd $vdd vss $vss l $l]
    set models [dict create \
        p [dict create kind square kprime $kp vt $vtp lambda $lambda_p spread $spread cox $cox] \
        n [dict create kind square kprime $kn vt $vtn lambda $lambda_n spread $spread cox $cox]]
    return [list $inputs $models]
}

# A_VT of each type from the mismatch table: the current difference of each
# pair over its mean gm, its spread times sqrt(W L), in V um
proc hand::avt {rows} {
    variable mismatch
    dict with mismatch {}
    if {[llength $rows] != 3 || [llength [lindex $rows 0]] != 1 + 4 * $pairs} {
        error "mismatch: the table is not 3 rows of [expr {1 + 4 * $pairs}] columns"
    }
    lassign $rows below middle above
    set result {}
    foreach type {n p} offset {0 1} {
        set shifts {}
        for {set k 0} {$k < $pairs} {incr k} {
            set a [expr {1 + 4 * $k + $offset}]
            set b [expr {$a + 2}]
            set gm [expr {([lindex $above $a] - [lindex $below $a] + [lindex $above $b] - [lindex $below $b]) / 0.008}]
            lappend shifts [expr {([lindex $middle $a] - [lindex $middle $b]) / $gm}]
        }
        set mean [expr {[tcl::mathop::+ {*}$shifts] / $pairs}]
        set sum 0.0
        foreach x $shifts {
            set sum [expr {$sum + ($x - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($pairs - 1))}]
        dict set result $type [expr {$sigma * sqrt($w * $l)}]
    }
    return $result
}

# KIT PASSIVES
# A corner parameter of the kit's continuous files, {A+corner_factor*B},
# with corner_factor 1 as the library sets it
proc hand::kitparameter {file name} {
    set path $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$file
    if {![file readable $path]} {
        error "no kit file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp "\\.param $name = \\{(\[-0-9.e]+)\\+corner_factor\\*(\[-0-9.e]+)\\}" $text -> base delta]} {
        error "no $name in $path"
    }
    return [expr {$base + $delta}]
}

# Sheet resistance of res_high_po and MiM density at a corner's passives
proc hand::passives {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    return [dict create \
        rsh [kitparameter parameters_res_$res.spice sw_sky130_fd_pr__res_high_po_rs] \
        ca [kitparameter parameters_cap_$cap.spice sw_cap_mim_ca]]
}

# MODELS FROM SWEEPS
# Both device models at one corner, from its sweep folder and output
proc hand::models {folder output} {
    variable sweep
    dict with sweep {}
    set rows [table $folder/sweep.txt 5]
    set ratio [expr {double($w) / $l}]
    set area [expr {$w * 1e-6 * $l * 1e-6}]
    set models {}
    foreach type {n p} first {1 3} {
        set device {}
        foreach row $rows {
            set v [lindex $row 0]
            set i1 [lindex $row $first]
            set i2 [lindex $row [expr {$first + 1}]]
            set lambda [expr {$i1 > 0 ? [lambda $i1 $vds1 $i2 $vds2] : 0}]
            lappend device [list $v $i1 $lambda]
        }
        set middle [lindex $device [expr {[llength $device] * 3 / 4}] 2]
        set fit [squarelaw [lmap r $device {lrange $r 0 1}] $ratio $vds1 $middle]
        set model [gmidmodel $device $ratio [expr {[figure $output cgg$type] / $area}]]
        dict set model kprime [dict get $fit kprime]
        dict set model vt [dict get $fit vt]
        dict set model fit $fit
        dict set models $type $model
    }
    return $models
}

# Density, gm/ID, |VGS| and lambda of a model at a density or a gm/ID, and
# a probe's gate capacitance and gds/ID at the low drain voltage
proc hand::at {model column value} {
    set table [dict get $model table]
    set density [expr {$column eq "gmid" ? [lookup $table 1 $value 0] : $value}]
    set result [dict create density $density gmid [lookup $table 0 $density 1] \
        vgs [lookup $table 0 $density 2] lambda [lookup $table 0 $density 3]]
    if {[llength [lindex $table 0]] > 5} {
        dict set result cgg [lookup $table 0 $density 4]
        dict set result glow [lookup $table 0 $density 5]
    }
    return $result
}

# WINDOW
# The input common-mode window at a corner for the pair and load densities,
# and vcm above its bottom edge
proc hand::window {models vdd d1 d3} {
    variable design
    dict with design {}
    set vgs1 [dict get [at [dict get $models p] density $d1] vgs]
    set vgs3 [dict get [at [dict get $models n] density $d3] vgs]
    set bottom [expr {$vgs3 + $vsd1 - $vgs1}]
    set top [expr {$vdd - $vsd5 - $vgs1}]
    set vcm [expr {$bottom + $vcm_offset}]
    return [dict create vgs1 $vgs1 vgs3 $vgs3 bottom $bottom top $top vcm $vcm \
        below_top [expr {$top - $vcm}] over_vss [expr {$vcm - $headroom}]]
}

# PREDICTIONS
# Figures at a corner. Every branch current scales as T/R, the constant-gm
# reference's law in weak inversion, from tt; Cc and Rz follow the corner's
# passives.
proc hand::predict {corner models values nominal} {
    variable design
    variable sweep
    dict with design {}
    set L [expr {[dict get $sweep l] * 1e-6}]
    set pi [expr {acos(-1)}]
    set kit [passives $corner]
    set scale [expr {([dict get $corner temp] + 273.15) / 300.15 * [dict get $nominal rsh] / [dict get $kit rsh]}]
    dict with values {}
    set p [dict get $models p]
    set n [dict get $models n]
    set I1 [expr {$I5 / 2.0 * $scale}]
    set I6c [expr {$I6 * $scale}]
    set a1 [at $p density [expr {$I1 / $S1}]]
    set a3 [at $n density [expr {$I1 / $S3}]]
    set a6 [at $n density [expr {$I6c / $S6}]]
    set a7 [at $p density [expr {$I6c / $S7}]]
    set gm1c [expr {$I1 * [dict get $a1 gmid]}]
    set gm3c [expr {$I1 * [dict get $a3 gmid]}]
    set gm6c [expr {$I6c * [dict get $a6 gmid]}]
    set gain [expr {$gm1c / ($I1 * ([dict get $a1 lambda] + [dict get $a3 lambda])) \
        * $gm6c / ($I6c * ([dict get $a6 lambda] + [dict get $a7 lambda]))}]
    set Ccc [expr {$Cc * [dict get $kit ca] / [dict get $nominal ca]}]
    set Rzc [expr {$Rz * [dict get $kit rsh] / [dict get $nominal rsh]}]
    set ugf [expr {$gm1c / (2 * $pi * $Ccc)}]
    set cgg [dict get $n cgg]
    set p3 [expr {$gm3c / (2.0 * $cgg * $S3 * $L * $L) / (2 * $pi)}]
    set p4 [expr {1.0 / ($Rzc * $cgg * $S6 * $L * $L) / (2 * $pi)}]
    set pm [expr {90.0 - atan($ugf / $p3) * 180 / $pi - atan($ugf / $p4) * 180 / $pi}]
    set idd [expr {(2 * $I1 + $I6c) + ($reference + $replica) * $scale}]
    set window [window $models [dict get $corner vdd] [expr {$I1 / $S1}] [expr {$I1 / $S3}]]
    return [dict merge [dict create scale $scale gain_db [expr {20 * log10($gain)}] \
        ugf_mhz [expr {$ugf / 1e6}] pm_deg $pm p3_mhz [expr {$p3 / 1e6}] p4_mhz [expr {$p4 / 1e6}] \
        idd_ua [expr {$idd * 1e6}] vds6_sat [expr {2.0 / [dict get $a6 gmid]}]] $window]
}

# NETLIST AS BUILT
# The instances of a subcircuit file grouped by name, the x and the finger
# number dropped: name -> {model M fingers F w W l L}. Every finger of one
# device must have the same model and size.
proc hand::netlist {path} {
    if {![file readable $path]} {
        error "netlist: $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.(subckt|ends)\M} $line]} continue
        if {![regexp -nocase {^x(\w+?)_\d+\s+(.*)$} $line -> name rest]} {
            error "netlist: $path line $number not understood: $line"
        }
        set name [string tolower $name]
        set model ""
        set size {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                set key [string tolower $key]
                if {$key ni {w l}} {
                    error "netlist: $path line $number: $key=$value is not read, only w and l"
                }
                if {![decimal $value]} {
                    error "netlist: $path line $number: $key=$value is not a number"
                }
                dict set size $key $value
            } elseif {[string match -nocase sky130_fd_pr__* $word]} {
                set model [string tolower $word]
            }
        }
        if {$model eq ""} {
            error "netlist: $path line $number names no kit device: $line"
        }
        set device [dict create model $model w [expr {[dict exists $size w] ? [dict get $size w] : ""}] \
            l [expr {[dict exists $size l] ? [dict get $size l] : ""}]]
        if {[dict exists $devices $name]} {
            set first [dict get $devices $name]
            foreach key {model w l} {
                if {[dict get $first $key] != [dict get $device $key]} {
                    error "netlist: $path line $number: $name has $key [dict get $device $key], its first finger [dict get $first $key]"
                }
            }
            dict set devices $name fingers [expr {[dict get $first fingers] + 1}]
        } else {
            dict set devices $name [dict merge $device {fingers 1}]
        }
    }
    return $devices
}

# The devices that the prediction uses, each with its aspect ratio S (all
# fingers) and gate area in um2, or its number of units. A pair's sides must
# match.
proc hand::asbuilt {devices} {
    variable roles
    set built {}
    foreach {role kind} $roles {
        if {![dict exists $devices $role]} {
            error "netlist: no device $role"
        }
        set device [dict get $devices $role]
        if {![string match "*$kind*" [dict get $device model]]} {
            error "netlist: $role is [dict get $device model], not a $kind"
        }
        dict with device {}
        if {$kind in {pfet nfet}} {
            if {$w eq "" || $l eq ""} {
                error "netlist: $role has no w or l"
            }
            dict set device S [expr {$fingers * double($w) / $l}]
            dict set device area [expr {$fingers * $w * $l}]
        }
        dict set built $role $device
    }
    foreach {one other} {m1 m2 m3 m4} {
        if {[dict get $built $one] ne [dict get $built $other]} {
            error "netlist: $other differs from $one"
        }
    }
    foreach key {model l} {
        if {[dict get $built rz $key] ne [dict get $built rref $key]} {
            error "netlist: rz is not a unit of rref, its $key differs"
        }
    }
    foreach role {m5 m8 mp2 mra} {
        foreach key {model w l} {
            if {[dict get $built $role $key] ne [dict get $built m7 $key]} {
                error "netlist: $role is not a unit of the PMOS mirror, its $key differs from m7's"
            }
        }
    }
    return $built
}

# One finger of each device whose sweep the prediction reads, as
# {name model w l ...}. M2 and M4 take the sweeps of M1 and M3, and the
# mirror's other units that of M7.
proc hand::probes {built} {
    set probes {}
    foreach role {m1 m3 m6 m7 mn1 mn2} {
        lappend probes $role [dict get $built $role model] [dict get $built $role w] [dict get $built $role l]
    }
    return $probes
}

# gm/ID models of the probes from probes.txt, with each finger's gate
# capacitance and its gds/ID at the low drain voltage in the table
proc hand::probemodels {folder probes} {
    variable sweep
    set vds1 [dict get $sweep vds1]
    set vds2 [dict get $sweep vds2]
    set rows [table $folder/probes.txt [expr {1 + 5 * [llength $probes] / 4}]]
    set models {}
    set column 1
    foreach {probe model w l} $probes {
        set device {}
        foreach row $rows {
            lassign [lrange $row $column [expr {$column + 4}]] i1 i2 cgg i0 gds0
            set lambda [expr {$i1 > 0 ? [lambda $i1 $vds1 $i2 $vds2] : 0}]
            set glow [expr {$i0 > 0 ? $gds0 / $i0 : 0}]
            lappend device [list [lindex $row 0] $i1 $lambda $cgg $glow]
        }
        dict set models $probe [gmidmodel $device [expr {double($w) / $l}] {}]
        incr column 5
    }
    return $models
}

# Slope factor n from the greatest gm/ID of a gm/ID model, which in weak
# inversion is 1/(n UT)
proc hand::slopefactor {model ut} {
    set greatest 0
    foreach point [dict get $model table] {
        set greatest [expr {max($greatest, [lindex $point 1])}]
    }
    if {$greatest <= 0} {
        error "slope factor: the table has no positive gm/ID"
    }
    return [expr {1.0 / ($ut * $greatest)}]
}

# Current of the constant-gm reference from its devices' tables: MN2, its
# source at I Rref and its bulk at VSS, carries I when VGS1 - n I Rref
# equals the VGS of the swept device at MN2's density. In weak inversion
# this is I = UT ln(K) / Rref; MN1 runs nearer moderate inversion, where
# its VGS rises faster with current. Solved by bisection over the currents
# that keep both densities inside the tables.
proc hand::reference {mn1 S1 mn2 S2 n R} {
    set low [expr {max([lindex [dict get $mn1 table] 0 0] * $S1, [lindex [dict get $mn2 table] 0 0] * $S2)}]
    set high [expr {min([lindex [dict get $mn1 table] end 0] * $S1, [lindex [dict get $mn2 table] end 0] * $S2)}]
    set f [list apply {{mn1 S1 mn2 S2 n R I} {
        expr {[dict get [hand::at $mn1 density [expr {$I / $S1}]] vgs] \
            - [dict get [hand::at $mn2 density [expr {$I / $S2}]] vgs] - $n * $I * $R}
    }} $mn1 $S1 $mn2 $S2 $n $R]
    if {!($low < $high) || [{*}$f $low] <= 0 || [{*}$f $high] >= 0} {
        error "reference: no current between [format %.3g $low] and [format %.3g $high] A meets the constant-gm law"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$f $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Figures of the netlist at one corner, from its devices' sweeps and its
# passives' units. M8 carries the reference's current and the PMOS mirror
# copies it by its ratios. The weak-inversion laws, UT ln(K) / Rref for
# MN2's bulk on VSS and n UT ln(K) / Rref for a bulk on its source, are
# kept beside the solved current.
proc hand::built {corner probes units built avt} {
    variable design
    set cl [dict get $design cl]
    set pi [expr {acos(-1)}]
    set ut [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
    set S [dict map {role device} $built {
        expr {[dict exists $device S] ? [dict get $device S] : 0}
    }]
    set fingers [dict map {role device} $built {dict get $device fingers}]

    # REFERENCE AND BRANCHES
    set n [slopefactor [dict get $probes mn2] $ut]
    set K [expr {[dict get $S mn2] / [dict get $S mn1]}]
    set Rref [expr {[dict get $fingers rref] * [dict get $units runit]}]
    set Iweak [expr {$ut * log($K) / $Rref}]
    set Islope [expr {$n * $Iweak}]
    set Iref [reference [dict get $probes mn1] [dict get $S mn1] [dict get $probes mn2] [dict get $S mn2] $n $Rref]
    set idd 0.0
    foreach role {m8 mp2 m5 m7 mra} {
        set I($role) [expr {$Iref * [dict get $S $role] / [dict get $S m8]}]
        set idd [expr {$idd + $I($role)}]
    }
    set I1 [expr {$I(m5) / 2.0}]
    set I6 $I(m7)

    # SMALL SIGNAL
    set a1 [at [dict get $probes m1] density [expr {$I1 / [dict get $S m1]}]]
    set a3 [at [dict get $probes m3] density [expr {$I1 / [dict get $S m3]}]]
    set a6 [at [dict get $probes m6] density [expr {$I6 / [dict get $S m6]}]]
    set a7 [at [dict get $probes m7] density [expr {$I6 / [dict get $S m7]}]]
    set a5 [at [dict get $probes m7] density [expr {$I(m5) / [dict get $S m5]}]]
    set gm1 [expr {$I1 * [dict get $a1 gmid]}]
    set gm3 [expr {$I1 * [dict get $a3 gmid]}]
    set gm6 [expr {$I6 * [dict get $a6 gmid]}]
    set gds2 [expr {$I1 * [dict get $a1 lambda]}]
    set gds4 [expr {$I1 * [dict get $a3 lambda]}]
    set gds6 [expr {$I6 * [dict get $a6 lambda]}]
    set gds7 [expr {$I6 * [dict get $a7 lambda]}]
    set gain1 [expr {$gm1 / ($gds2 + $gds4)}]
    set gain2 [expr {$gm6 / ($gds6 + $gds7)}]
    set squeezed [expr {$gm1 / ($I1 * [dict get $a1 glow] + $gds4) * $gm6 / ($I6 * [dict get $a6 glow] + $gds7)}]
    set lambdas [list [dict get $a1 lambda] [dict get $a1 glow] [dict get $a6 lambda] [dict get $a6 glow]]

    # POLES AND ZEROS
    # x2 holds the gate of M6 and the output the load; the mirror pole comes
    # with its zero at twice its frequency. The crossover is where the loop
    # gain's magnitude reaches one, with the dominant pole far below.
    set Cc [expr {[dict get $fingers cc] * [dict get $units cunit]}]
    set Rz [expr {[dict get $fingers rz] * [dict get $units runit]}]
    set C3 [expr {([dict get $fingers m3] + [dict get $fingers m4]) * [dict get $a3 cgg]}]
    set C6 [expr {[dict get $fingers m6] * [dict get $a6 cgg]}]
    set p2 [expr {$gm6 * $Cc / ($C6 * $cl + $Cc * ($C6 + $cl)) / (2 * $pi)}]
    set z [expr {1.0 / ($Cc * ($Rz - 1.0 / $gm6)) / (2 * $pi)}]
    set p3 [expr {$gm3 / $C3 / (2 * $pi)}]
    set p4 [expr {1.0 / ($Rz * $C6) / (2 * $pi)}]
    set shape [list apply {{p2 z p3 p4 f} {
        expr {sqrt((1 + ($f / $z) ** 2) * (1 + ($f / (2 * $p3)) ** 2)
            / ((1 + ($f / $p2) ** 2) * (1 + ($f / $p3) ** 2) * (1 + ($f / $p4) ** 2)))}
    }} $p2 $z $p3 $p4]
    set single [expr {$gm1 / (2 * $pi * $Cc)}]
    set low [expr {$single / 100.0}]
    set high [expr {$single * 10.0}]
    for {set k 0} {$k < 60} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {$single / $f * [{*}$shape $f] > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set ugf [expr {sqrt($low * $high)}]
    set pm [expr {90.0 + (atan($ugf / $z) + atan($ugf / (2 * $p3)) - atan($ugf / $p2) - atan($ugf / $p3) \
        - atan($ugf / $p4)) * 180 / $pi}]

    # OFFSET
    set offset [expr {sqrt([dict get $avt p] ** 2 / [dict get $built m1 area] \
        + ($gm3 / $gm1) ** 2 * [dict get $avt n] ** 2 / [dict get $built m3 area])}]

    return [dict create n $n K $K Rref $Rref Iweak $Iweak Islope $Islope Iref $Iref I5 $I(m5) I7 $I(m7) gm1 $gm1 gm3 $gm3 gm6 $gm6 \
        gds2 $gds2 gds4 $gds4 gds6 $gds6 gds7 $gds7 gain1 $gain1 gain2 $gain2 Cc $Cc Rz $Rz C3 $C3 C6 $C6 \
        single [expr {$single / 1e6}] p2 [expr {$p2 / 1e6}] z [expr {$z / 1e6}] p3 [expr {$p3 / 1e6}] p4 [expr {$p4 / 1e6}] \
        squeezed [expr {20 * log10($squeezed)}] lambdas $lambdas vsd5_sat [expr {2.0 / [dict get $a5 gmid]}] \
        gain [expr {20 * log10($gain1 * $gain2)}] ugf [expr {$ugf / 1e6}] pm $pm idd [expr {$idd * 1e6}] \
        offset_sigma [expr {$offset * 1e3}]]
}

# SIMULATED FIGURES
# Fields of one comma-separated line; a field in double quotes may hold
# commas. An unbalanced quote is an error.
proc hand::fields {line} {
    set fields {}
    while 1 {
        if {![regexp {^"([^"]*)"(,|$)(.*)$} $line -> field separator line]
                && ![regexp {^([^,"]*)(,|$)(.*)$} $line -> field separator line]} {
            error "unbalanced quote"
        }
        lappend fields $field
        if {$separator eq ""} {
            return $fields
        }
    }
}

# The rows of a signoff values.csv as row -> where -> {value unit netlist}.
# Every line must parse, whatever its row, and a figure the comparison reads
# must come in its own unit.
proc hand::simulated {path} {
    variable units
    if {![file readable $path]} {
        error "simulated: $path is missing"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "simulated: $path line 1 is not the header row,where,value,unit,netlist"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} continue
        if {[catch {fields $line} fields] || [llength $fields] != 5} {
            error "simulated: $path line $number is garbled: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![decimal $value]} {
            error "simulated: $path line $number is garbled: $line"
        }
        if {[dict exists $units $row] && $unit ne [dict get $units $row]} {
            error "simulated: $path line $number gives $row in '$unit', not [dict get $units $row]"
        }
        if {[dict exists $rows $row $where]} {
            error "simulated: $path line $number repeats $row at $where"
        }
        dict set rows $row $where [list $value $unit $netlist]
    }
    return $rows
}

# The figures the comparison needs, figure -> corner -> {value netlist}:
# gain, UGF, phase margin, supply current and offset sigma at every corner.
# A figure or corner that the file lacks is an error.
proc hand::wanted {rows path corners} {
    variable design
    variable units
    set load "cload=[format %g [expr {[dict get $design cl] * 1e12}]]p"
    set wanted {}
    dict for {figure unit} $units {
        if {$figure eq "offset_sigma"} {
            set places {}
            foreach corner $corners {
                set found {}
                if {[dict exists $rows $figure]} {
                    dict for {where entry} [dict get $rows $figure] {
                        if {[regexp "^$corner $load, sigma of \\d+ samples\$" $where]} {
                            lappend found $where
                        }
                    }
                }
                if {![llength $found]} {
                    error "simulated: $path has no $figure at $corner $load"
                }
                if {[llength $found] > 1} {
                    error "simulated: $path has [llength $found] rows of $figure at $corner $load"
                }
                lappend places $corner [lindex $found 0]
            }
        } else {
            set places [concat {*}[lmap corner $corners {list $corner "$corner $load"}]]
        }
        foreach {corner where} $places {
            if {![dict exists $rows $figure $where]} {
                error "simulated: $path has no $figure at $where"
            }
            lassign [dict get $rows $figure $where] value unit netlist
            dict set wanted $figure $corner [list $value $netlist]
        }
    }
    return $wanted
}

# Difference of a prediction from the simulated figure, in dB for gain and
# in per cent for the others, and whether it misses, by more than the share
# miss of the simulated figure (for gain, of its V/V)
proc hand::compare {figure predicted simulated} {
    variable miss
    if {$figure eq "gain"} {
        set difference [expr {$predicted - $simulated}]
        set share [expr {10 ** ($difference / 20.0) - 1}]
    } else {
        if {$simulated == 0} {
            error "compare: the simulated $figure is zero"
        }
        set share [expr {($predicted - $simulated) / double($simulated)}]
        set difference [expr {100 * $share}]
    }
    return [list $difference [expr {abs($share) > $miss}]]
}

# Each compared figure at each corner as {predicted simulated difference
# missed}. A miss at a corner that the figure's reason does not name is an
# error.
proc hand::comparison {predictions measured} {
    variable reasons
    set result {}
    dict for {figure places} $measured {
        dict for {corner entry} $places {
            set predicted [dict get $predictions $corner $figure]
            set simulated [lindex $entry 0]
            lassign [compare $figure $predicted $simulated] difference missed
            if {$missed && !([dict exists $reasons $figure corners]
                    && $corner in [dict get $reasons $figure corners])} {
                error "$figure at $corner misses the simulated figure, and hand::reasons gives no reason for it there"
            }
            dict set result $figure $corner [list $predicted $simulated $difference $missed]
        }
    }
    return $result
}

# The sections on the netlist as built, as lines
proc hand::netlistreport {built passive predictions comparison measured simulated} {
    variable design
    variable sweep
    variable low
    variable miss
    variable run
    variable reasons
    variable netlist
    set lines {}

    # SIZES
    lappend lines "## The netlist as built" "" \
        "The script reads the sizes from $netlist, summing the fingers of each device by its instance name, and counts the units of Rref, Rz and Cc." "" \
        "| device | fingers | W (um) | L (um) | W/L |" "|---|---|---|---|---|"
    foreach {label role} {"M1, M2" m1 "M3, M4" m3 M5 m5 M6 m6 M7 m7 M8 m8 MP2 mp2 MRA mra MN1 mn1 MN2 mn2} {
        dict with built $role {}
        lappend lines [format "| %s | %d | %g | %g | %.4g |" $label $fingers $w $l $S]
    }
    lappend lines "" "| passive | units | unit |" "|---|---|---|"
    foreach {label role} {Rref rref Rz rz} {
        lappend lines [format "| %s | %d | %s, l = %g um |" $label [dict get $built $role fingers] \
            [string map {sky130_fd_pr__ ""} [dict get $built $role model]] [dict get $built $role l]]
    }
    lappend lines [format "| Cc | %d | %s, %g by %g um |" [dict get $built cc fingers] \
        [string map {sky130_fd_pr__ ""} [dict get $built cc model]] [dict get $built cc w] [dict get $built cc l]] ""

    # PROCESS
    lappend lines "## Process figures of the netlist's devices" "" \
        "One finger of M1, M3, M6, M7, MN1 and MN2, each at its own W and L, is swept with the devices above at |VDS| = [dict get $sweep vds1] V and [dict get $sweep vds2] V, which give lambda, and at $low V, where the sweep records gds. The gate capacitance of each finger comes from the same sweep, so it is read at the device's own density. M2, M4 and the other units of the PMOS mirror share these sweeps. A second deck at each corner's R and C measures one unit of the resistor at 10 mV and one MiM unit at 1 MHz. The slope factor n is the least 1/(UT gm/ID) of MN2's sweep." "" \
        "| corner | resistor unit (kohm) | MiM unit (pF) | n |" "|---|---|---|---|"
    dict for {name values} $passive {
        lappend lines [format "| %s | %.3f | %.4f | %.3f |" $name [expr {[dict get $values runit] / 1e3}] \
            [expr {[dict get $values cunit] * 1e12}] [dict get $predictions $name n]]
    }
    lappend lines ""

    # PREDICTIONS
    set K [dict get $predictions tt K]
    lappend lines "## Predictions of the netlist as built" "" \
        "- The reference's current I comes from the constant-gm loop, with K = [format %g $K], MN2 over MN1. In weak inversion the loop would set I Rref = UT ln(K), since MN2's bulk is on VSS, or n UT ln(K) with its bulk on its source. MN1 runs at K times MN2's density, nearer moderate inversion, where its VGS grows faster with current, so we solve VGS1 - n I Rref = VGS2 on the two sweeps instead, the factor n on MN2's source voltage standing for its bulk on VSS. The table lists both weak-inversion figures beside the solved one." \
        "- M8 carries I, and M5, M7, MP2 and MRA copy it by their ratios to M8. The supply current is the sum of the five branches. The start-up branch's weak PMOS, which stays on, is left out." \
        "- gm1, gm3 and gm6 come from gm/ID at each device's density, and each gds from lambda times the current at the device's own length. Gain is gm1/(gds2 + gds4) times gm6/(gds6 + gds7)." \
        "- x2 holds the gate of M6 (C1) and the output the [format %g [expr {[dict get $design cl] * 1e12}]] pF load (CL). The output pole is p2 = gm6 Cc / (C1 CL + Cc (C1 + CL)), Rz puts a zero at 1 / (Cc (Rz - 1/gm6)) and a pole at 1 / (Rz C1), and the mirror's pole gm3 / (Cgs3 + Cgs4) comes with a zero at twice its frequency. The UGF is where the loop gain's magnitude falls to one. The phase margin there is 90 degrees plus the zeros' phase less the poles'." \
        "- Offset sigma is the Pelgrom sum sqrt(A_p^2 / (W1 L1) + (gm3/gm1)^2 A_n^2 / (W3 L3)) with the A_VT fitted above." "" \
        "| corner | UT ln(K) / Rref (uA) | n UT ln(K) / Rref (uA) | I (uA) | I5 (uA) | I7 (uA) | gm1 (uS) | gm3 (uS) | gm6 (uS) | VSD5,sat = 2/(gm/ID) (V) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {name p} $predictions {
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.2f | %.2f | %.1f | %.1f | %.0f | %.3f |" $name \
            [expr {[dict get $p Iweak] * 1e6}] [expr {[dict get $p Islope] * 1e6}] [expr {[dict get $p Iref] * 1e6}] \
            [expr {[dict get $p I5] * 1e6}] \
            [expr {[dict get $p I7] * 1e6}] [expr {[dict get $p gm1] * 1e6}] [expr {[dict get $p gm3] * 1e6}] \
            [expr {[dict get $p gm6] * 1e6}] [dict get $p vsd5_sat]]
    }
    lappend lines "" \
        "| corner | gds/ID of M2, lambda and at $low V (1/V) | gds/ID of M6, lambda and at $low V (1/V) | gm1/(gds2 + gds4) | gm6/(gds6 + gds7) | gain with M2 and M6 at $low V (dB) | offset sigma (mV) |" \
        "|---|---|---|---|---|---|---|"
    dict for {name p} $predictions {
        lappend lines [format "| %s | %.3f, %.3f | %.3f, %.3f | %.1f | %.1f | %.1f | %.2f |" $name {*}[dict get $p lambdas] \
            [dict get $p gain1] [dict get $p gain2] [dict get $p squeezed] [dict get $p offset_sigma]]
    }
    lappend lines "" \
        "| corner | Cc (pF) | Rz (kohm) | gm1/(2 pi Cc) (MHz) | p2 (MHz) | zero (MHz) | mirror pole (MHz) | Rz pole (MHz) |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name p} $predictions {
        lappend lines [format "| %s | %.3f | %.2f | %.2f | %.2f | %.2f | %.1f | %.1f |" $name \
            [expr {[dict get $p Cc] * 1e12}] [expr {[dict get $p Rz] / 1e3}] [dict get $p single] [dict get $p p2] \
            [dict get $p z] [dict get $p p3] [dict get $p p4]]
    }
    lappend lines ""

    # AGAINST SIMULATION
    set netlists [lsort -unique [concat {*}[lmap {figure places} $measured {
        lmap {corner entry} $places {lindex $entry 1}
    }]]]
    set up [expr {20 * log10(1 + $miss)}]
    set down [expr {20 * log10(1 - $miss)}]
    lappend lines "## Against simulation" "" \
        "The simulated column is $simulated, $run. Every row compared reads netlist = [join $netlists {, }]." "" \
        [format "Gain's difference is in dB, the others' in per cent of the simulated figure. A prediction off by more than %g %% (for gain, %g %% of V/V, %+.2f or %+.2f dB) is marked as a miss, and its reason follows the tables." \
            [expr {100 * $miss}] [expr {100 * $miss}] $up $down] ""
    set titles {gain {Gain (dB)} ugf {UGF (MHz)} pm {Phase margin (deg)} idd {Supply current (uA)} offset_sigma {Offset sigma (mV)}}
    set formats {gain %.1f ugf %.2f pm %.1f idd %.1f offset_sigma %.2f}
    dict for {figure places} $comparison {
        set unit [expr {$figure eq "gain" ? "dB" : "%"}]
        lappend lines "[dict get $titles $figure]:" "" "| corner | hand | simulated | difference ($unit) | |" "|---|---|---|---|---|"
        dict for {corner entry} $places {
            lassign $entry predicted simulated difference missed
            set f [dict get $formats $figure]
            lappend lines [format "| %s | $f | $f | %+.1f | %s |" $corner $predicted $simulated $difference \
                [expr {$missed ? "miss" : ""}]]
        }
        lappend lines ""
    }

    # MISSES
    set missed {}
    dict for {figure places} $comparison {
        dict for {corner entry} $places {
            if {[lindex $entry 3]} {
                dict lappend missed $figure $corner
            }
        }
    }
    lappend lines "### Misses" ""
    if {![dict size $missed]} {
        lappend lines "No prediction misses its simulated figure by more than [expr {100 * $miss}] %." ""
    }
    dict for {figure corners} $missed {
        set label [dict get {gain Gain ugf UGF pm "Phase margin" idd "Supply current" offset_sigma "Offset sigma"} $figure]
        lappend lines "- $label at [join $corners {, }]. [dict get $reasons $figure text]"
    }
    return $lines
}

# DESIGN
proc hand::design {out simulated} {
    variable design
    variable sweep
    variable mismatch
    variable range
    variable netlist
    set corners [corners signoff/ota.limits.toml]
    set measured [wanted [simulated $simulated] $simulated [dict keys $corners]]
    set built [asbuilt [netlist $netlist]]
    set probes [probes $built]
    set resistor [list [dict get $built rref model] [dict get $built rref l]]
    set capacitor [list [dict get $built cc model] [dict get $built cc w] [dict get $built cc l]]
    set root build/hand

    # SIMULATIONS
    # The mismatch deck runs longest, so it starts first
    set decks [list [list mismatch [mismatchdeck]]]
    dict for {name corner} $corners {
        lappend decks [list $name [sweepdeck $corner $probes]]
        lappend decks [list $name.passives [passivedeck $corner $resistor $capacitor]]
    }
    set outputs [simulate $root $decks]
    set models {}
    set probed {}
    set passive {}
    dict for {name corner} $corners {
        dict set models $name [models $root/$name [dict get $outputs $name]]
        dict set probed $name [probemodels $root/$name $probes]
        set output [dict get $outputs $name.passives]
        dict set passive $name [dict create runit [figure $output runit] cunit [figure $output cunit]]
    }
    set avt [avt [table $root/mismatch/mismatch.txt [expr {1 + 4 * [dict get $mismatch pairs]}]]]

    # WINDOW AT SF_COLD FIRST
    # The densities follow from the chosen gm/ID alone, so the window is known
    # before any size.
    dict with design {}
    set tt [dict get $models tt]
    set d1 [dict get [at [dict get $tt p] gmid $gmid1] density]
    set d3 [dict get [at [dict get $tt n] gmid $gmid3] density]
    set first [window [dict get $models sf_cold] [dict get $corners sf_cold vdd] $d1 $d3]
    if {[dict get $first below_top] <= 0 || [dict get $first over_vss] <= 0} {
        error [format "the window at sf_cold leaves vcm %.3f V with %.3f V under the top edge and %.3f V over the %.1f V headroom" \
            [dict get $first vcm] [dict get $first below_top] [dict get $first over_vss] $headroom]
    }

    # PROCEDURE AT TT
    set L [expr {[dict get $sweep l] * 1e-6}]
    set inputs [dict create gb $gb cl $cl sr $sr vdd [dict get $corners tt vdd] vss 0 l $L \
        gmid1 $gmid1 gmid3 $gmid3 vsd5 $vsd5]
    set p [dict get $tt p]
    set n [dict get $tt n]
    dict set p lambda [dict get [at $p gmid $gmid1] lambda]
    dict set n lambda [dict get [at $n gmid $gmid3] lambda]
    set values [procedure $inputs [dict create p $p n $n]]

    # PREDICTIONS AND OFFSET
    set nominal [passives [dict get $corners tt]]
    set predictions {}
    dict for {name corner} $corners {
        dict set predictions $name [predict $corner [dict get $models $name] $values $nominal]
    }
    set Lum [dict get $sweep l]
    set area1 [expr {[dict get $values S1] * $Lum * $Lum}]
    set area3 [expr {[dict get $values S3] * $Lum * $Lum}]
    set ratio [expr {[dict get $values gm3] / [dict get $values gm1]}]
    set offset [expr {sqrt(([dict get $avt p] ** 2) / $area1 + $ratio ** 2 * ([dict get $avt n] ** 2) / $area3)}]
    set noise [expr {sqrt(16.0 * 1.380649e-23 * 300.15 / (3.0 * [dict get $values gm1]) * (1 + $ratio))}]

    # NETLIST AS BUILT
    set asbuilt {}
    dict for {name corner} $corners {
        dict set asbuilt $name [built $corner [dict get $probed $name] [dict get $passive $name] $built $avt]
    }
    set comparison [comparison $asbuilt $measured]
    set more [netlistreport $built $passive $asbuilt $comparison $measured $simulated]

    report $out $corners $models $avt $first $inputs $values $predictions $offset $noise $more
}
# REPORT
proc hand::report {out corners models avt first inputs values predictions offset noise more} {
    variable design
    variable sweep
    variable mismatch
    variable range
    set L [dict get $sweep l]
    set f [list apply {{format value} {format $format $value}}]
    set lines {}
    lappend lines "<!-- Generated by design/ota/hand.tcl (make hand) from ngspice runs; do not edit. -->" \
        "# OTA hand analysis" "" \
        "This note is written by \`design/ota/hand.tcl\`. It sizes the two-stage Miller OTA by the procedure of Design of an Analog CMOS Interface for Resonant Microsensors (Chapter 4, sections 4.2.2 to 4.2.5), with every process figure taken from ngspice runs of the kit's models at the locked corners. The pair and the NMOS load are sized by gm/ID from the sweep tables, because at 1.2 V they run in weak and moderate inversion, where the square law does not hold. Aspect ratios must lie within [lindex $range 0] to [lindex $range 1]." "" \
        "The netlist departs from the procedure's sizes where the benches said so. The later sections read the netlist as built, predict its figures at every locked corner from the same kind of sweeps, and set them beside the simulated figures of the extracted cell." ""

    # INPUTS
    dict with design {}
    lappend lines "## Inputs" "" "| input | value |" "|---|---|" \
        "| load capacitance CL | [{*}$f %.3g [expr {$cl * 1e12}]] pF |" \
        "| UGF target GB | [{*}$f %.3g [expr {$gb / 1e6}]] MHz |" \
        "| slew target | [{*}$f %.3g [expr {$sr / 1e6}]] V/us |" \
        "| gm/ID of M1, M2 | $gmid1 /V |" \
        "| gm/ID of M3, M4 | $gmid3 /V |" \
        "| VSD,sat of M1 and M5 | $vsd1 V, $vsd5 V |" \
        "| vcm above the window's bottom edge | $vcm_offset V |" \
        "| headroom for M6 over VSS | $headroom V |" \
        "| reference and vcm replica | [{*}$f %.3g [expr {$reference * 1e6}]] uA and [{*}$f %.3g [expr {$replica * 1e6}]] uA |" \
        "| L of every device | $L um |" ""

    # PROCESS
    lappend lines "## Process figures from the sweeps" "" \
        "VGS sweeps of a W = [dict get $sweep w] um, L = $L um device at |VDS| = [dict get $sweep vds1] V and [dict get $sweep vds2] V. K' and VT come from a line through sqrt(ID) over 0.25 V of strong inversion. Lambda is taken at the density that the chosen gm/ID gives at tt (the load's for NMOS, the pair's for PMOS), and cgg is the gate capacitance per area at |VGS| = VDD/2." "" \
        "| corner | K'n (uA/V2) | VTn (V) | lambda n (1/V) | K'p (uA/V2) | VTp (V) | lambda p (1/V) | cgg n, p (fF/um2) |" \
        "|---|---|---|---|---|---|---|---|"
    set tt [dict get $models tt]
    set d1 [dict get [at [dict get $tt p] gmid $gmid1] density]
    set d3 [dict get [at [dict get $tt n] gmid $gmid3] density]
    dict for {name m} $models {
        set n [dict get $m n]
        set p [dict get $m p]
        lappend lines [format "| %s | %.1f | %.3f | %.3f | %.1f | %.3f | %.3f | %.2f, %.2f |" $name \
            [expr {[dict get $n kprime] * 1e6}] [dict get $n vt] [dict get [at $n density $d3] lambda] \
            [expr {[dict get $p kprime] * 1e6}] [dict get $p vt] [dict get [at $p density $d1] lambda] \
            [expr {[dict get $n cgg] * 1e3}] [expr {[dict get $p cgg] * 1e3}]]
    }
    lappend lines "" "gm/ID against ID/(W/L) at tt:" "" "| gm/ID (1/V) | ID/(W/L) n (nA) | ID/(W/L) p (nA) |" "|---|---|---|"
    foreach g {25 20 15 10 5} {
        set row "| $g |"
        foreach type {n p} {
            if {[catch {dict get [at [dict get $tt $type] gmid $g] density} d]} {
                append row " not reached |"
            } else {
                append row [format " %.1f |" [expr {$d * 1e9}]]
            }
        }
        lappend lines $row
    }
    lappend lines "" [format "A_VT from %d pairs of W = %g um, L = %g um at |VGS| = %g V on the tt mismatch models (seed %d): %.2f mV um for nfet_01v8_lvt and %.2f mV um for pfet_01v8_lvt." \
        [dict get $mismatch pairs] [dict get $mismatch w] [dict get $mismatch l] [dict get $mismatch vgs] [dict get $mismatch seed] \
        [expr {[dict get $avt n] * 1e3}] [expr {[dict get $avt p] * 1e3}]] ""

    # WINDOW
    lappend lines "## Common-mode window at sf_cold" "" \
        "The window is VGS3 + VSD1,sat - |VGS1| to VDD - VSD5,sat - |VGS1| at the densities the chosen gm/ID give, before any size is set." "" \
        "| figure | value (V) |" "|---|---|"
    foreach {key label} {vgs1 "|VGS1|" vgs3 "VGS3" bottom "bottom edge" top "top edge" vcm "vcm" below_top "vcm under the top edge" over_vss "vcm over the M6 headroom"} {
        lappend lines [format "| %s | %.3f |" $label [dict get $first $key]]
    }
    lappend lines ""

    # PROCEDURE
    set units {
        Cc {1e12 pF} gm1 {1e6 uS} I5_slew {1e6 uA} I5_gm1 {1e6 uA} I5 {1e6 uA} S3 {1 {}} S4 {1 {}}
        gm3 {1e6 uS} p3_hz {1e-6 MHz} S1 {1 {}} VSD5_sat {1 V} S5 {1 {}} gm6 {1e6 uS} S6 {1 {}}
        I6_gm6 {1e6 uA} I6_mirror {1e6 uA} I6 {1e6 uA} S7 {1 {}} Rz {1e-3 kohm} gain {1 V/V}
        gain_db {1 dB} ugf_hz {1e-6 MHz} power {1e6 uW}
    }
    lappend lines "## Procedure at tt" "" "| step | value |" "|---|---|"
    dict for {name value} $values {
        if {[dict exists $units $name]} {
            lassign [dict get $units $name] k unit
            lappend lines [format "| %s | %.5g %s |" $name [expr {$value * $k}] $unit]
        } else {
            lappend lines "| $name | $value |"
        }
    }
    lappend lines "" "## Sizes" "" "| device | W/L | W (um) | L (um) |" "|---|---|---|---|"
    foreach {devices key} {"M1, M2" S1 "M3, M4" S3 M5 S5 M6 S6 M7 S7} {
        set ratio [dict get $values $key]
        lappend lines [format "| %s | %.3f | %.2f | %g |" $devices $ratio [expr {$ratio * $L}] $L]
    }
    lappend lines "" [format "Rz = %.2f kohm and Cc = %.2f pF." [expr {[dict get $values Rz] / 1e3}] [expr {[dict get $values Cc] * 1e12}]] ""

    # ADJUSTMENTS
    variable adjustments
    lappend lines "## Adjustments in the netlist" "" \
        "design/ota/ota.spice starts from these sizes and departs from them where the benches said so:" ""
    foreach item $adjustments {
        lappend lines "- $item"
    }
    lappend lines ""

    # PREDICTIONS
    lappend lines "## Predictions for the procedure's sizes" "" \
        "Branch currents scale from tt as T/R, as a constant-gm reference's do in weak inversion. Phase margin counts the mirror pole and the pole of Rz with the gate of M6, with the zero placed on the output pole." "" \
        "| corner | current scale | gain (dB) | UGF (MHz) | PM (deg) | idd (uA) | window (V) | vcm (V) | vcm under top (V) | vcm over headroom (V) |" "|---|---|---|---|---|---|---|---|---|---|"
    set short {}
    dict for {name pr} $predictions {
        lappend lines [format "| %s | %.3f | %.1f | %.2f | %.1f | %.1f | %.3f to %.3f | %.3f | %.3f | %.3f |" $name \
            [dict get $pr scale] [dict get $pr gain_db] [dict get $pr ugf_mhz] [dict get $pr pm_deg] \
            [dict get $pr idd_ua] [dict get $pr bottom] [dict get $pr top] [dict get $pr vcm] \
            [dict get $pr below_top] [dict get $pr over_vss]]
        if {[dict get $pr over_vss] < 0 || [dict get $pr below_top] < 0} {
            lappend short $name
        }
    }
    if {[llength $short]} {
        lappend lines "" "vcm leaves the window or the headroom for M6 at [join $short {, }]."
    }
    lappend lines "" [format "Input offset sigma (Pelgrom, pair and load): %.2f mV. Input thermal noise, 16kT/(3 gm1) (1 + gm3/gm1): %.1f nV/rtHz." \
        [expr {$offset * 1e3}] [expr {$noise * 1e9}]] "" {*}$more

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "hand: wrote $out"
}

# MAIN
proc hand::main {arguments} {
    variable range
    variable simulated
    set fixture {}
    set out doc/ota_hand.md
    set figures $simulated
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -range {
                set arguments [lassign $arguments low high]
                if {![hand::decimal $low] || ![hand::decimal $high] || $low <= 0 || $high <= $low} {
                    puts stderr "hand: -range takes two numbers, low then high"
                    return 2
                }
                set range [list $low $high]
            }
            -fixture {
                set arguments [lassign $arguments fixture]
            }
            -out {
                set arguments [lassign $arguments out]
            }
            -simulated {
                set arguments [lassign $arguments figures]
            }
            default {
                puts stderr "hand: unknown option $option"
                return 2
            }
        }
    }
    if {[catch {
        if {$fixture ne ""} {
            lassign [fixture $fixture] inputs models
            set values [procedure $inputs $models]
            dict for {name value} $values {
                puts "$name = $value"
            }
        } else {
            design $out $figures
        }
    } message options]} {
        puts stderr "hand: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hand::main $argv]
}
