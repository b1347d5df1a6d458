#!/usr/bin/env tclsh
# Usage: tclsh design/ota/hand.tcl [-range LOW HIGH] [-fixture FILE] [-out FILE]

namespace eval hand {
    # Aspect ratios outside this range stop the script
    variable range {0.5 200}

    # Sweep devices: one W and the chosen L, and the two drain voltages that
    # give lambda
    variable sweep {w 10 l 2 vds1 0.4 vds2 0.6 step 0.005}

    # Mismatch: pairs in one deck at a fixed seed, the count fixed
    variable mismatch {pairs 40 seed 7 w 10 l 2 vgs 0.55}

    variable workers 4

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
# zero, where a fast hot PMOS still runs in weak inversion.
proc hand::sweepdeck {corner} {
    variable sweep
    dict with sweep {}
    dict with corner {}
    set lib [library]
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
.control
set num_threads=1
set wr_singlescale
dc vg -0.2 $vdd $step
wrdata sweep.txt abs(i(vn1)) abs(i(vn2)) abs(i(vp1)) abs(i(vp2))
alter vg dc = [expr {$vdd / 2.0}]
op
let cggn = @m.xn1.msky130_fd_pr__nfet_01v8_lvt\[cgg\]
let cggp = @m.xp1.msky130_fd_pr__pfet_01v8_lvt\[cgg\]
print cggn cggp
.endc
.end}]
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
# through the table and cgg the gate capacitance per area.
proc hand::gmidmodel {rows ratio cgg} {
    set points {}
    set n [llength $rows]
    for {set k 1} {$k < $n - 1} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0
        lassign [lindex $rows $k] v i lambda
        lassign [lindex $rows [expr {$k + 1}]] v1 i1
        if {$i <= 0} continue
        lappend points [list [expr {$i / $ratio}] [expr {($i1 - $i0) / ($v1 - $v0) / $i}] $v $lambda]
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

# Density, gm/ID, |VGS| and lambda of a model at a density or a gm/ID
proc hand::at {model column value} {
    set table [dict get $model table]
    set density [expr {$column eq "gmid" ? [lookup $table 1 $value 0] : $value}]
    return [dict create density $density gmid [lookup $table 0 $density 1] \
        vgs [lookup $table 0 $density 2] lambda [lookup $table 0 $density 3]]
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

# DESIGN
proc hand::design {out} {
    variable design
    variable sweep
    variable mismatch
    variable range
    set corners [corners signoff/ota.limits.toml]
    set root build/hand

    # SIMULATIONS
    set decks {}
    dict for {name corner} $corners {
        lappend decks [list $name [sweepdeck $corner]]
    }
    lappend decks [list mismatch [mismatchdeck]]
    set outputs [simulate $root $decks]
    set models {}
    dict for {name corner} $corners {
        dict set models $name [models $root/$name [dict get $outputs $name]]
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

    report $out $corners $models $avt $first $inputs $values $predictions $offset $noise
}
# REPORT
proc hand::report {out corners models avt first inputs values predictions offset noise} {
    variable design
    variable sweep
    variable mismatch
    variable range
    set L [dict get $sweep l]
    set f [list apply {{format value} {format $format $value}}]
    set lines {}
    lappend lines "<!-- Generated by design/ota/hand.tcl (make hand) from ngspice runs; do not edit. -->" \
        "# OTA hand analysis" "" \
        "This note is written by \`design/ota/hand.tcl\`. It sizes the two-stage Miller OTA by the procedure of Design of an Analog CMOS Interface for Resonant Microsensors (Chapter 4, sections 4.2.2 to 4.2.5), with every process figure taken from ngspice runs of the kit's models at the locked corners. The pair and the NMOS load are sized by gm/ID from the sweep tables, because at 1.2 V they run in weak and moderate inversion, where the square law does not hold. Aspect ratios must lie within [lindex $range 0] to [lindex $range 1]." ""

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
    lappend lines "## Predictions" "" \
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
        [expr {$offset * 1e3}] [expr {$noise * 1e9}]]

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "hand: wrote $out"
}

# MAIN
proc hand::main {arguments} {
    variable range
    set fixture {}
    set out doc/ota_hand.md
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
            design $out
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
