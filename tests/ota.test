namespace import -force tcltest::*
source design/ota/hand.tcl

# HELPERS
# A deck of the OTA at one process, temperature and supply: the kit, the
# netlist, and a bench body with its {vdd} and {cload} filled in
proc otadeck {title process temp vdd body {netlist design/ota/ota.spice} {options rshunt=1e12}} {
    set lib [hand::library]
    set body [string map [list "{vdd}" $vdd "{cload}" 10p] $body]
    return "* $title\n.lib \"$lib\" $process\n.temp $temp\n.include [file normalize $netlist]\n.option $options\n$body"
}

# The body of a deck file, without its title line
proc body {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return [join [lrange [split $text \n] 1 end] \n]
}
proc bench {name} {
    body benches/ota/$name.sp
}

# A bench's figures as signoff sim prints them on the schematic at one corner
proc signoffsim {bench corner args} {
    set output [exec signoff sim signoff/ota.toml $bench --schematic --corner $corner {*}$args 2>@1]
    if {![regexp -line "^$bench ${corner}(?: cload=10p)?(?: mismatch)?: (.*)$" $output -> figures]} {
        error "signoff sim printed no line for $bench at $corner: $output"
    }
    return $figures
}

# One figure out of a line that signoffsim returns
proc simfigure {figures name} {
    if {![regexp "(?:^|, )$name=(\\S+?)(?:,|$)" $figures -> value] || ![hand::decimal $value]} {
        error "no figure $name in: $figures"
    }
    return $value
}

set root [file join $lp::build ota]

# LOOP PROBE AGAINST THE OPEN LOOP
# The open loop closes at DC through 1 Gohm into 1 F, which holds inn at AC
# ground above a millihertz, and the input rides on a filtered vcm.
set openloop {
xdut inp inn out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}
rbias quiet vcm 1meg
cbias quiet 0 1u
vin inp quiet dc 0 ac 1
rservo out inn 1g
cservo inn 0 1
.control
set num_threads=1
ac dec 40 0.1 1g
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
let f = real(frequency)
let gain_db = adb[0]
let n = length(adb)
let ugf_mhz = 0
let k = 1
while k lt n
  if ugf_mhz eq 0
    if adb[k] le 0
      let s = adb[k-1]/(adb[k-1] - adb[k])
      let ugf_mhz = 10^(log10(f[k-1]) + s*(log10(f[k]) - log10(f[k-1])))/1e6
    end
  end
  let k = k + 1
end
print gain_db ugf_mhz
.endc
.end
}

test loop-against-openloop {gain and UGF from the loop probe agree with the open loop at tt} -body {
    set outputs [hand::simulate $root [list \
        [list loop [otadeck loop tt 27 1.2 [bench loop]]] \
        [list openloop [otadeck openloop tt 27 1.2 $openloop]]]]
    set probe [dict get $outputs loop]
    set open [dict get $outputs openloop]
    set dgain [expr {[hand::figure $probe gain_db] - [hand::figure $open gain_db]}]
    set ratio [expr {[hand::figure $probe ugf_mhz] / [hand::figure $open ugf_mhz]}]
    puts [format "ota tt: loop probe %.2f dB, %.3f MHz; open loop %.2f dB, %.3f MHz" \
        [hand::figure $probe gain_db] [hand::figure $probe ugf_mhz] [hand::figure $open gain_db] [hand::figure $open ugf_mhz]]
    list [expr {abs($dgain) <= 1.0}] [expr {abs($ratio - 1) <= 0.1}]
} -result {1 1}

# BENCHES AGAINST THEIR EARLIER FORM
# The loop bench's sweep went from 40 to 20 points a decade and stops at
# 100 MHz, the start-up bench's steps from 20 to 100 ns, and the spice
# options gained noopiter, which starts each operating point with gmin
# stepping. The loop and offset benches later began to write their data for
# the datasheet's plots. Both forms of each bench run on the extracted ota
# cell at one corner, the earlier ones from tests/cases/ with the earlier
# options; the figures must agree to well within what a row could notice.
proc extracted {} {
    exec signoff extract signoff/ota.toml ota 2>@1
    set path [file normalize build/extracted/ota.spice]
    if {![file readable $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# The [spice] options of signoff/ota.toml
proc spiceoptions {} {
    set in [open signoff/ota.toml]
    set text [read $in]
    close $in
    if {![regexp -line {^options = "([^"]*)"$} $text -> options]} {
        error "signoff/ota.toml has no options line"
    }
    return $options
}

# Figure, largest difference, and whether it is relative
set agreement {
    loop gain_db 0.01 absolute
    loop ugf_mhz 0.001 relative
    loop pm_deg 0.1 absolute
    startup start_us 0.2 absolute
    supply idd_ua 0.001 relative
    supply vcm_v 0.0001 absolute
    offset vos_mv 0.01 absolute
}

test benches-before-after {every bench's figures agree before and after the cut, on the extracted cell} -body {
    set netlist [extracted]
    set decks {}
    # The supply bench changed only in its options
    foreach {name process temp vdd form} {
        loop tt 27 1.2 tests/cases/loop_before.sp
        startup sf -20 1.08 tests/cases/startup_before.sp
        supply tt 27 1.2 benches/ota/supply.sp
        offset tt 27 1.2 tests/cases/offset_before.sp
    } {
        set earlier [body $form]
        lappend decks [list ${name}_before [otadeck ${name}_before $process $temp $vdd $earlier $netlist "rshunt=1e12 klu"]]
        lappend decks [list ${name}_after [otadeck ${name}_after $process $temp $vdd [bench $name] $netlist [spiceoptions]]]
    }
    set outputs [hand::simulate $root $decks]
    set apart {}
    foreach {name figure most kind} $agreement {
        set before [hand::figure [dict get $outputs ${name}_before] $figure]
        set after [hand::figure [dict get $outputs ${name}_after] $figure]
        puts [format "ota extracted, %s: %.4f before, %.4f after" $figure $before $after]
        set difference [expr {$kind eq "relative" ? abs($after / $before - 1) : abs($after - $before)}]
        if {$difference > $most} {
            lappend apart $figure
        }
    }
    set apart
} -result {}

# LAYOUT AGAINST ITS EARLIER FORM
# The tap strips between rows took one contact every 5 um in place of a
# full row, which cut the wire resistors on vdd and vss (doc/ota.md, Cost of
# a run). A copy of the sources with the earlier strips
# (tests/cases/tapstrip_before.patch) is drawn and extracted under
# build/test, and every figure that a bench prints at tt must agree on the
# two cells: one in dB within 0.1 dB, one in degrees within 0.3 degree, one
# in percent within 0.1 point, the offset within 25 uV (1 % of its 2.5 mV
# limit), a pass flag exactly, and any other within 1 %. The step's
# overshoot at tt is about 0.02 %, so a share of it would ask for a few
# millionths.

# Whether a figure's two values agree
proc layoutagree {name before after} {
    foreach value [list $before $after] {
        if {![hand::decimal $value]} {
            error "figure $name is $value, not a number"
        }
    }
    set change [expr {$after - $before}]
    switch -glob -- $name {
        pass {
            return [expr {$before == $after}]
        }
        *_db {
            set most 0.1
        }
        *_deg {
            set most 0.3
        }
        *_pct {
            set most 0.1
        }
        vos_mv {
            set most 0.025
        }
        default {
            if {$before == 0} {
                return [expr {$after == 0}]
            }
            set change [expr {$change / $before}]
            set most 0.01
        }
    }
    return [expr {abs($change) <= $most + 1e-12}]
}

# The figures that an ngspice run printed as "name = number"
proc printedfigures {output} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $output] {
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "the run printed no figure"
    }
    return $figures
}

# The figures of two runs of one bench that disagree
proc layoutapart {before now} {
    set was [printedfigures $before]
    set is [printedfigures $now]
    if {[lsort [dict keys $was]] ne [lsort [dict keys $is]]} {
        error "the runs print different figures: [lsort [dict keys $was]] and [lsort [dict keys $is]]"
    }
    set apart {}
    foreach name [lsort [dict keys $was]] {
        if {![layoutagree $name [dict get $was $name] [dict get $is $name]]} {
            lappend apart $name
        }
    }
    return $apart
}

foreach {name before now expected} {
    db-within 72.70 72.79 {}
    db-past 72.70 72.81 gain_db
    db-past-down 72.81 72.70 gain_db
    deg-within 69.95 69.66 {}
    deg-past 69.95 69.64 pm_deg
    deg-past-up 69.64 69.95 pm_deg
    offset-within -0.118 -0.094 {}
    offset-past -0.118 -0.092 vos_mv
    relative-within 3.000 3.0297 {}
    relative-past 3.000 3.0303 ugf_mhz
    relative-past-down 3.000 2.9697 ugf_mhz
    pct-within 0.021 0.12 {}
    pct-past 0.021 0.122 overshoot_pct
    pct-past-down 0.122 0.021 overshoot_pct
} {
    set figure [dict get {db gain_db deg pm_deg offset vos_mv relative ugf_mhz pct overshoot_pct} [lindex [split $name -] 0]]
    test layout-agree-$name "$figure at $before and $now" [list layoutapart "$figure = $before" "$figure = $now"] $expected
}
test layout-agree-pass {a pass flag that changes disagrees} {
    layoutapart "gain_db = 72.7\npass = 1" "gain_db = 72.7\npass = 0"
} pass
test layout-agree-zero {a figure of zero agrees only with zero} {
    list [layoutapart "misroutes = 0" "misroutes = 0"] [layoutapart "misroutes = 0" "misroutes = 0.001"]
} {{} misroutes}
test layout-agree-missing {a figure that one run lacks fails} -body {
    layoutapart "gain_db = 72.7\npm_deg = 69.9" "gain_db = 72.7"
} -returnCodes error -match glob -result {the runs print different figures*}
test layout-agree-garbled {a figure that is no number fails} -body {
    layoutapart "gain_db = 72.7" "gain_db = nan"
} -returnCodes error -result {figure gain_db is nan, not a number}
test layout-agree-twice {a figure printed twice fails} -body {
    layoutapart "gain_db = 72.7\ngain_db = 72.8" "gain_db = 72.7"
} -returnCodes error -result {figure gain_db is printed twice}
test layout-agree-none {a run that printed no figure fails} -body {
    layoutapart "Error: no such vector" "gain_db = 72.7"
} -returnCodes error -result {the run printed no figure}

# The ota cell drawn and extracted from a copy of the sources with the
# earlier tap strips; returns its extracted netlist
proc earlierota {} {
    set copy [file join $lp::build before]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile prims cells design signoff} {
        file copy $part $copy
    }
    exec patch -p1 -d $copy -i [file normalize tests/cases/tapstrip_before.patch]
    exec make -C $copy ota 2>@1
    exec sh -c "cd '$copy' && signoff extract signoff/ota.toml ota" 2>@1
    set path [file join $copy build extracted ota.spice]
    if {![file readable $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

set layoutbenches {loop supply offset startup slew cmrr psrr noise step}
test layout-before-after {every figure of every bench at tt agrees on the ota cell with the earlier tap strips} -body {
    set netlists [list before [earlierota] now [extracted]]
    set decks {}
    foreach name $layoutbenches {
        foreach {form netlist} $netlists {
            lappend decks [list layout_${name}_$form [otadeck layout_${name}_$form tt 27 1.2 [bench $name] $netlist [spiceoptions]]]
        }
    }
    set outputs [hand::simulate $root $decks]
    set apart {}
    foreach name $layoutbenches {
        set before [dict get $outputs layout_${name}_before]
        set now [dict get $outputs layout_${name}_now]
        set disagree [layoutapart $before $now]
        set is [printedfigures $now]
        dict for {figure value} [printedfigures $before] {
            puts [format "ota tt, %s %s: %s before, %s now" $name $figure $value [dict get $is $figure]]
        }
        lappend apart {*}[lmap figure $disagree {string cat $name . $figure}]
    }
    set apart
} -result {}

# Second order: overshoot OS gives zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2),
# and a phase margin of atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
proc marginfromovershoot {overshoot} {
    set pi [expr {acos(-1)}]
    set l [expr {log($overshoot)}]
    set zeta [expr {-$l / sqrt($pi * $pi + $l * $l)}]
    return [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)) * 180 / $pi}]
}
# Worked by hand: OS = 0.0432 gives ln OS = -3.142 and zeta = 0.707, so the
# margin is atan(1.414 / sqrt(1.414 - 1)) = atan(2.197) = 65.5 degrees.
test margin-hand {a 4.3 % overshoot is a 65.5 degree margin} {
    format %.1f [marginfromovershoot 0.0432]
} 65.5

# At fs_hot_1v32, the corner with the least margin, where the step still
# overshoots by a measurable amount
test pm-against-step {the probe's phase margin agrees within 5 degrees with the step bench's overshoot} -body {
    set corner fs_hot_1v32
    set overshoot [expr {[simfigure [signoffsim step $corner --samples 0] overshoot_pct] / 100.0}]
    set probe [simfigure [signoffsim loop $corner --samples 0] pm_deg]
    set estimate [marginfromovershoot $overshoot]
    puts [format "ota %s: overshoot %.3f %%, second-order margin %.1f deg, loop probe %.1f deg" $corner [expr {$overshoot * 100}] $estimate $probe]
    expr {abs($estimate - $probe) <= 5.0}
} -result 1

# HAND ANALYSIS AGAINST SIMULATION
# The hand figures are the ones doc/ota_hand.md records, read from the text
# after a heading
proc handfigure {pattern {after "# OTA hand analysis"}} {
    set in [open doc/ota_hand.md]
    set text [read $in]
    close $in
    set start [string first $after $text]
    if {$start < 0 || ![regexp -line $pattern [string range $text $start end] -> value]} {
        error "doc/ota_hand.md has no line matching $pattern after $after"
    }
    return $value
}

test idd-against-hand {supply current at tt within a factor of 2 of the hand analysis} -body {
    regexp {idd_ua=(\S+?),} [signoffsim supply tt] -> simulated
    set hand [handfigure {^\| tt \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| ([0-9.]+) \|} "## Predictions"]
    puts [format "ota tt: idd %.2f uA simulated, %.2f uA by hand" $simulated $hand]
    expr {$simulated / $hand > 0.5 && $simulated / $hand < 2}
} -result 1

# Pelgrom for the netlist's own sizes: M1 16 fingers of 25 by 2 um, M3 four
# of 2.35 by 2.5 um, with gm3/gm1 from the tt operating point
test offset-against-pelgrom {offset sigma at tt within a factor of 2 of Pelgrom} -body {
    regexp {sigma ([0-9.]+)\)} [signoffsim offset tt] -> simulated
    set an [handfigure {([0-9.]+) mV um for nfet_01v8_lvt}]
    set ap [handfigure {([0-9.]+) mV um for pfet_01v8_lvt}]
    set output [dict get [hand::simulate $root [list [list op [otadeck op tt 27 1.2 {
xdut inp out out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}
rbias inp vcm 1meg
.control
set num_threads=1
op
let gm1 = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm]*16
let gm3 = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm]*4
print gm1 gm3
.endc
.end
}]]]] op]
    set ratio [expr {[hand::figure $output gm3] / [hand::figure $output gm1]}]
    set pelgrom [expr {sqrt(($ap / sqrt(16 * 25 * 2.0)) ** 2 + ($ratio * $an / sqrt(4 * 2.35 * 2.5)) ** 2)}]
    puts [format "ota tt: offset sigma %.3f mV simulated, %.3f mV by Pelgrom" $simulated $pelgrom]
    expr {$simulated / $pelgrom > 0.5 && $simulated / $pelgrom < 2}
} -result 1

# START-UP BRANCH CUT
test startup-cut {without its start-up branch the bias stays dead at ss_cold} -body {
    set in [open design/ota/ota.spice]
    set text [read $in]
    close $in
    set cut [join [lsearch -all -inline -not -glob [split $text \n] xmsu*] \n]
    file mkdir $root
    set out [open $root/nostartup.spice w]
    puts $out $cut
    close $out
    set outputs [hand::simulate $root [list [list cut [otadeck cut ss -20 1.08 [bench startup] $root/nostartup.spice]]]]
    set value [hand::figure [dict get $outputs cut] start_us]
    list [expr {[string first xmsu $cut] < 0}] [expr {$value > 20}]
} -result {1 1}

# LOOP BENCH ON A KNOWN LOOP
# A single-pole OTA of 60 dB with its pole at 1 kHz and 100 ohm out: in the
# follower with 10 pF, T = 1000 / (1 + jf/1k) / (1 + jf/159 MHz). |T| = 1 at
# 1.000 MHz, where the phase is -atan(1000) - atan(1/159) = -90.30 degrees,
# a margin of 89.70 degrees.
proc idealota {gain {c1 159.155n} {ro 100} {supply "0"}} {
    return "
.subckt ota inp inn out vcm vdd vss
e1 n1 vss inp inn $gain
r1 n1 n2 1k
c1 n2 vss $c1
e2 n3 vss n2 vss 1
ro n3 out $ro
vcm vcm vss 0.6
iq vdd vss $supply
rtail tail vss 1meg
rx1 x1 vss 1meg
.ends ota
"
}
proc idealdeck {name gain {c1 159.155n} {ro 100} {supply "0"} {bench loop}} {
    return "* $name\n[idealota $gain $c1 $ro $supply]\n[string map {"{vdd}" 1.2 "{cload}" 10p} [bench $bench]]"
}
proc idealrun {name args} {
    dict get [hand::simulate $::root [list [list $name [idealdeck $name {*}$args]]]] $name
}
test loop-bench-known {the loop bench reads 60 dB, 1 MHz and 89.7 degrees off a known loop} -body {
    set output [idealrun known 1000]
    list [format %.2f [hand::figure $output gain_db]] [format %.3f [hand::figure $output ugf_mhz]] \
        [format %.1f [hand::figure $output pm_deg]] [hand::figure $output pass]
} -result {60.00 1.000 89.7 0.000000e+00}
test loop-bench-no-crossing {a loop that never reaches 0 dB still prints figures, and fails} -body {
    set output [idealrun dead 0.5]
    list [hand::figure $output ugf_mhz] [hand::figure $output pass] [hand::decimal [hand::figure $output pm_deg]]
} -result {0.000000e+00 0.000000e+00 1}

# PASS EDGES OF THE LOOP BENCH
# One pole at 1 kohm with c1 and a second at ro with the 10 pF load. Gain
# 65.9 and 66.1 dB at 3 MHz (c1 106.1 nF); UGF 1.98 and 2.02 MHz at 80 dB
# (c1 803.8 and 787.9 nF); 80 dB at 3 MHz (c1 530.5 nF) with ro 4604.1 and
# 4469.7 ohm puts the margin at 54.7 and 55.3 degrees, solved numerically.
foreach {name gain c1 ro figure expected pass} {
    gain_under 1972.4 106.1n 10 gain_db 65.90 0.000000e+00
    gain_over 2018.4 106.1n 10 gain_db 66.10 1.000000e+00
    ugf_under 10000 803.8n 10 ugf_mhz 1.98 0.000000e+00
    ugf_over 10000 787.9n 10 ugf_mhz 2.02 1.000000e+00
    pm_under 10000 530.5n 4604.1 pm_deg 54.70 0.000000e+00
    pm_over 10000 530.5n 4469.7 pm_deg 55.30 1.000000e+00
} {
    test loop-pass-$name "loop bench pass at $figure [format %.2f $expected]" -body [list apply {{name gain c1 ro figure} {
        set output [idealrun $name $gain $c1 $ro]
        list [format %.2f [hand::figure $output $figure]] [hand::figure $output pass]
    }} $name $gain $c1 $ro $figure] -result [list $expected $pass]
}

# SUPPLY AND START-UP EDGES
# The ideal OTA draws only its own current source from vdd. It carries the
# inner nodes tail and x1 that the supply bench probes.
test supply-pass-under {39.9 uA passes the supply bench} {
    set output [idealrun supply_under 1000 159.155n 100 39.9u supply]
    list [format %.1f [hand::figure $output idd_ua]] [hand::figure $output pass]
} {39.9 1.000000e+00}
test supply-pass-over {40.1 uA fails the supply bench} {
    set output [idealrun supply_over 1000 159.155n 100 40.1u supply]
    list [format %.1f [hand::figure $output idd_ua]] [hand::figure $output pass]
} {40.1 0.000000e+00}
test startup-floor-under {9.9 uA counts as a dead bias} {
    hand::figure [idealrun floor_under 1000 159.155n 100 9.9u startup] start_us
} 1.000000e+03
test startup-floor-over {10.1 uA, steady from the start, starts at once} {
    hand::figure [idealrun floor_over 1000 159.155n 100 10.1u startup] start_us
} 0.000000e+00
test startup-last-entry {a surge at 5 us is not the start; the last entry at 30 us is} {
    set output [idealrun surge 1000 159.155n 100 "dc 20u pwl(0 0 5u 0 5.1u 20u 6u 20u 6.1u 0 30u 0 30.1u 20u)" startup]
    expr {abs([hand::figure $output start_us] - 30.1) < 0.1}
} 1
test startup-leaves-band {a current that leaves the band before the end never counts as started} {
    hand::figure [idealrun leaves 1000 159.155n 100 "dc 20u pwl(0 20u 50u 20u 50.1u 0)" startup] start_us
} 1.000000e+03

# STEP BENCH ON A KNOWN LOOP
# The follower around two poles, p1 = 1/(1 kohm c1) and p2 = 1/(ro 10 pF),
# with DC gain A closes with wn^2 = p1 p2 (1 + A) and 2 zeta wn = p1 + p2.
# Its step, over its final level, is 1 - exp(-zeta wn t) (cos wd t +
# zeta/sqrt(1 - zeta^2) sin wd t) with wd = wn sqrt(1 - zeta^2), and the
# overshoot is exp(-pi zeta/sqrt(1 - zeta^2)). Settling is the last time
# this leaves 1 % of the step, found on a 0.1 ns grid.
proc steptheory {gain c1 ro} {
    set pi [expr {acos(-1)}]
    set p1 [expr {1.0 / (1e3 * $c1)}]
    set p2 [expr {1.0 / ($ro * 10e-12)}]
    set wn [expr {sqrt($p1 * $p2 * (1 + $gain))}]
    set zeta [expr {($p1 + $p2) / (2 * $wn)}]
    set root [expr {sqrt(1 - $zeta * $zeta)}]
    set wd [expr {$wn * $root}]
    set settle 0
    for {set k 1} {$k <= 50000} {incr k} {
        set t [expr {$k * 1e-10}]
        set y [expr {1 - exp(-$zeta * $wn * $t) * (cos($wd * $t) + $zeta / $root * sin($wd * $t))}]
        if {abs($y - 1) > 0.01} {
            set settle $t
        }
    }
    return [list [expr {100 * exp(-$pi * $zeta / $root)}] [expr {$settle * 1e6}]]
}
# 80 dB, p1 at 1885 rad/s, p2 at 22.4 Mrad/s: zeta 0.545, 13.0 % overshoot
test step-bench-known {the step bench reads the overshoot and 1 % settling of a known second-order loop} -body {
    lassign [steptheory 10000 530.5e-9 4469.7] overshoot settle
    set output [idealrun known_step 10000 530.5n 4469.7 0 step]
    puts [format "step bench on a known loop: %.2f %% and %.3f us, theory %.2f %% and %.3f us" \
        [hand::figure $output overshoot_pct] [hand::figure $output settle_us] $overshoot $settle]
    list [expr {abs([hand::figure $output overshoot_pct] - $overshoot) < 0.3}] \
        [expr {abs([hand::figure $output settle_us] - $settle) < 0.01}]
} -result {1 1}
test step-bench-dead {an output that never moves prints 1000 for both figures} -body {
    set output [idealrun dead_step 0 530.5n 4469.7 0 step]
    list [hand::figure $output overshoot_pct] [hand::figure $output settle_us]
} -result {1.000000e+03 1.000000e+03}

# STRETCH BENCHES ON KNOWN OTAS
# Stand-ins whose figures are set by one element each. The slew stand-in
# drives its output from a current clamped at rise*10 pF up and fall*10 pF
# down, with 100 mS before the clamp, so that each edge is a ramp at its own
# rate. The figures in V/us and the load of 10 pF make the clamp rise*1e-5 A.
proc slewota {rise fall {gm 0.1}} {
    set up [expr {$rise * 1e-5}]
    set down [expr {$fall * 1e-5}]
    return "
.subckt ota inp inn out vcm vdd vss
bslew vss out i = min(max($gm*v(inp,inn), -$down), $up)
rout out vss 1g
vcm vcm vss 0.6
.ends ota
"
}
# Open-loop gains ad from inp less inn and acm from their mean over vcm
proc cmrrota {ad acm} {
    return "
.subckt ota inp inn out vcm vdd vss
bout out vss v = $ad*v(inp,inn) + $acm*((v(inp) + v(inn))/2 - v(vcm))
vcm vcm vss 0.6
.ends ota
"
}
# A follower that passes kout of the supply's ripple to its output, with a
# vcm pin that carries kvcm of it
proc psrrota {kout kvcm} {
    return "
.subckt ota inp inn out vcm vdd vss
bout out vss v = v(inp) + $kout*(v(vdd) - 1.2)
bvcm vcm vss v = 0.6 + $kvcm*(v(vdd) - 1.2)
.ends ota
"
}
# A follower whose only noise is a resistor in series with its input
proc noiseota {ohms} {
    return "
.subckt ota inp inn out vcm vdd vss
rnoise inp nin $ohms
eamp out vss nin inn 1e6
vcm vcm vss 0.6
.ends ota
"
}
proc standin {name bench subckt} {
    set deck "* $name\n$subckt\n[string map {"{vdd}" 1.2 "{cload}" 10p} [bench $bench]]"
    dict get [hand::simulate $::root [list [list $name $deck]]] $name
}

# Just either side of 5 V/us, and one edge slower than the other in both
# orders, so that the row reads the slower edge and each edge its own name
foreach {name rise fall expected} {
    under 4.9 4.9 {4.90 4.90 4.90}
    over 5.1 5.1 {5.10 5.10 5.10}
    rise_slower 4 6 {4.00 6.00 4.00}
    fall_slower 6 4 {6.00 4.00 4.00}
} {
    test slew-bench-$name "the slew bench reads $rise V/us up and $fall V/us down" -body [list apply {{name rise fall} {
        set output [standin slew_$name slew [slewota $rise $fall]]
        lmap figure {rise_vus fall_vus sr_vus} {format %.2f [hand::figure $output $figure]}
    }} $name $rise $fall] -result $expected
}
test slew-bench-dead {an output that never moves has no slew rate} -body {
    hand::figure [standin slew_dead slew [slewota 5 5 0]] sr_vus
} -result 0.000000e+00

# 60 dB of differential gain over a common-mode gain 69.9 and 70.1 dB under
# it, with either sign, and a common-mode gain over the differential one
foreach {name ad acm expected} {
    under 1000 0.319890 69.90
    over 1000 0.312611 70.10
    inverted 1000 -0.319890 69.90
    sense 1 10 -20.00
} {
    test cmrr-bench-$name "the cmrr bench reads $expected dB" -body [list apply {{name ad acm} {
        format %.2f [hand::figure [standin cmrr_$name cmrr [cmrrota $ad $acm]] cmrr_db]
    }} $name $ad $acm] -result $expected
}

# The cmrr bench holds the OTA where the follower of the offset bench sits.
# An operating point added to each bench at ff_hot (ff, 85 C, 1.08 V), with
# signoff's options, puts the cmrr bench's output within 10 uV of the
# follower's. The bench's earlier form held it 0.52 mV above on the
# schematic, and 11 mV after extraction at ddd24b8, where inn has 22 pieces:
# its 1 Gohm carried the current that rshunt's 1 Tohm draws from each piece
# of inn. What is left is a few microvolts that rshunt draws from the
# bench's extra nodes through the 1 Mohm bias resistor.
test cmrr-bench-operating-point {at ff_hot the cmrr bench's output sits within 10 uV of the follower's, where its earlier form did not} -body {
    set probe "set num_threads=1\nop\nlet out_mv = v(out)*1e3\nprint out_mv\n"
    set decks {}
    foreach {name body} [list cmrr_now [bench cmrr] cmrr_before [body tests/cases/cmrr_before.sp] follower [bench offset]] {
        if {[string first "set num_threads=1\n" $body] < 0} {
            error "$name has no line 'set num_threads=1'"
        }
        set body [string map [list "set num_threads=1\n" $probe] $body]
        lappend decks [list $name [otadeck $name ff 85 1.08 $body design/ota/ota.spice [spiceoptions]]]
    }
    set outputs [hand::simulate $root $decks]
    set follower [hand::figure [dict get $outputs follower] out_mv]
    set within {}
    foreach name {cmrr_now cmrr_before} {
        set output [dict get $outputs $name]
        set difference [expr {[hand::figure $output out_mv] - $follower}]
        puts [format "ota ff_hot, %s: out %.4f mV, %.4f mV from the follower's; cmrr %.3f dB" \
            $name [hand::figure $output out_mv] $difference [hand::figure $output cmrr_db]]
        lappend within [expr {abs($difference) <= 0.01}]
    }
    set within
} -result {1 0}

# Ripple through the follower at 59.9 and 60.1 dB under the supply, through
# the vcm pin alone, and an output that carries twice the supply's ripple.
# The follower passes the pin's ripple too, so where it isn't the one under
# test the pin carries a millionth, 120 dB under the supply, and kout makes
# up the rest.
foreach {name kout kvcm expected} {
    under 1.0105795e-3 1e-6 {59.90 120.00}
    over 0.9875531e-3 1e-6 {60.10 120.00}
    vcm 0 1e-3 {60.00 60.00}
    sense 1.999999 1e-6 {-6.02 120.00}
} {
    test psrr-bench-$name "the psrr bench reads [lindex $expected 0] dB" -body [list apply {{name kout kvcm} {
        set output [standin psrr_$name psrr [psrrota $kout $kvcm]]
        list [format %.2f [hand::figure $output psrr_db]] [format %.2f [hand::figure $output vcm_db]]
    }} $name $kout $kvcm] -result $expected
}

# 4kTR at 27 C: 39.9 and 40.1 nV/rtHz come from 96,045 and 97,011 ohm
foreach {name density} {under 39.9 over 40.1} {
    set ohms [expr {($density * 1e-9) ** 2 / (4 * 1.380649e-23 * 300.15)}]
    test noise-bench-$name "the noise bench reads $density nV/rtHz off [format %.0f $ohms] ohm" -body [list apply {{name ohms} {
        format %.2f [hand::figure [standin noise_$name noise [noiseota $ohms]] vn_nv]
    }} $name $ohms] -result [format %.2f $density]
}

# The noise bench finds 50 kHz by the sweep's frequency. The stand-in's 4kTR
# of 40 nV/rtHz, from a resistor beside the signal path, falls past a pole
# at 50 kHz to 40/sqrt(2) = 28.28 nV/rtHz there, against 31.32 and 24.88 at
# the points either side of a sweep of 10 a decade. The bench reads 28.28 off
# its own sweep and off a copy at 20 points a decade, where 50 kHz is the
# 81st point.
proc noisepoleota {ohms hz} {
    set farads [expr {1.0 / (2 * acos(-1) * $ohms * $hz)}]
    return "
.subckt ota inp inn out vcm vdd vss
rnoise nx vss $ohms
cnoise nx vss $farads
eadd nin inp nx vss 1
eamp out vss nin inn 1e6
vcm vcm vss 0.6
.ends ota
"
}
# The noise bench's body with another sweep, as a deck around a stand-in
proc noisesweep {name subckt sweep} {
    set body [bench noise]
    set own "noise v(out) vin dec 10 5 5meg"
    if {[string first $own $body] < 0} {
        error "the noise bench has no line '$own'"
    }
    set body [string map [list $own "noise v(out) vin $sweep"] $body]
    return "* $name\n$subckt\n[string map {"{vdd}" 1.2 "{cload}" 10p} $body]"
}
set ohms40 [expr {(40e-9) ** 2 / (4 * 1.380649e-23 * 300.15)}]
foreach {name sweep} {own "dec 10 5 5meg" fine "dec 20 5 5meg"} {
    test noise-bench-pole-$name "the noise bench reads 28.28 nV/rtHz at a pole at 50 kHz, swept $sweep" -body [list apply {{name sweep} {
        set deck [noisesweep noise_pole_$name [noisepoleota $::ohms40 50e3] $sweep]
        format %.2f [hand::figure [dict get [hand::simulate $::root [list [list noise_pole_$name $deck]]] noise_pole_$name] vn_nv]
    }} $name $sweep] -result 28.28
}

# A copy of the bench whose 41st point lies at 60 kHz, and one whose sweep
# ends at 40 kHz: each run ends with ngspice's exit status 1 and an error
# line, and prints no density. The bench's earlier form printed one for
# each, read at 60 kHz and at 40 kHz.
foreach {name sweep says} {
    shifted "dec 10 6 6meg" "has no point at 50 kHz; the next one lies at 60000 Hz"
    short "dec 10 5 40k" "ends below 50 kHz"
} {
    test noise-bench-off-$name "swept $sweep, the noise bench fails and prints no figure" -body [list apply {{name sweep says} {
        set deck [noisesweep noise_off_$name [noiseota $::ohms40] $sweep]
        set failed [catch {hand::simulate $::root [list [list noise_off_$name $deck]]} message]
        set in [open [file join $::root noise_off_$name run.log]]
        set log [read $in]
        close $in
        list $failed [string match "ngspice noise_off_$name failed*" $message] \
            [regexp -line {^vn_nv = } $log] [expr {[string first "Error: the noise sweep $says" $log] >= 0}]
    }} $name $sweep $says] -result {1 1 0 1}
}

# STRETCH BENCHES AGAINST HAND FIGURES
# Small-signal parameters of the tt operating point, each device's first
# finger times its count of fingers
proc operatingpoint {} {
    set lines {}
    foreach {name device fingers parameter} {
        gm1 xm1_1 16 gm gm2 xm2_1 16 gm gds1 xm1_1 16 gds gds2 xm2_1 16 gds
        gm3 xm3_1 4 gm gds3 xm3_1 4 gds gm4 xm4_1 4 gm gds4 xm4_1 4 gds
        gds5 xm5_1 20 gds id5 xm5_1 20 id id7 xm7_1 64 id
    } {
        set kind [expr {[string match xm\[125\]* $device] || [string match xm7* $device] ? "pfet" : "nfet"}]
        lappend lines "let $name = abs(@m.xdut.$device.msky130_fd_pr__${kind}_01v8_lvt\[$parameter\])*$fingers"
        lappend names $name
    }
    set output [dict get [hand::simulate $::root [list [list op [otadeck op tt 27 1.2 "
xdut inp inn out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}
rbias quiet vcm 1meg
cbias quiet 0 1u
vin inp quiet dc 0
rservo out inn 1g
cservo inn quiet 1
.control
set num_threads=1
op
[join $lines \n]
print [join $names]
.endc
.end
"]]]] op]
    set values {}
    foreach name $names {
        dict set values $name [hand::figure $output $name]
    }
    return $values
}
set op [operatingpoint]

# With a 0.2 V step the pair never fully switches between the 10 % and 90 %
# points, so this runs the bench with a step of 0.4 V around vcm, which the
# input window holds at tt. The rising output is held to I7/(CL + Cc) and
# the falling one, which M6 sinks at will, to I5/Cc, with Cc of 2.49 pF.
test slew-against-hand {each edge within 25 % of its hand slew rate, the falling one faster, at tt} -body {
    set body [string map {"dc -0.1 pulse(-0.1 0.1" "dc -0.2 pulse(-0.2 0.2"} [bench slew]]
    set output [dict get [hand::simulate $root [list [list slew [otadeck slew tt 27 1.2 $body]]]] slew]
    set rise [hand::figure $output rise_vus]
    set fall [hand::figure $output fall_vus]
    set up [expr {[dict get $op id7] / 12.49e-12 / 1e6}]
    set down [expr {[dict get $op id5] / 2.49e-12 / 1e6}]
    puts [format "ota tt, 0.4 V step: rising %.3f V/us against I7/(CL + Cc) %.3f, falling %.3f V/us against I5/Cc %.3f" $rise $up $fall $down]
    list [expr {abs($rise / $up - 1) <= 0.25}] [expr {abs($fall / $down - 1) <= 0.25}] [expr {$fall > $rise}]
} -result {1 1 1}

# The first stage's three nodes, tail, x1 and x2, from the operating point's
# conductances: M1 and M2 work into the diode M3 and into M4 and their own
# gds, over M5's gds on the tail. The second stage multiplies the common-mode
# and the differential signal at x2 alike, so the ratio at x2 is the CMRR.
proc firststage {op drive1 drive2} {
    dict with op {}
    set a [list \
        [list [expr {$gm1 + $gds1 + $gm2 + $gds2 + $gds5}] [expr {-$gds1}] [expr {-$gds2}]] \
        [list [expr {$gm1 + $gds1}] [expr {-($gds1 + $gm3 + $gds3)}] 0.0] \
        [list [expr {$gm2 + $gds2}] [expr {-$gm4}] [expr {-($gds2 + $gds4)}]]]
    set b [list [expr {$gm1 * $drive1 + $gm2 * $drive2}] [expr {$gm1 * $drive1}] [expr {$gm2 * $drive2}]]
    return [lindex [cramer $a $b] 2]
}
proc determinant {m} {
    lassign $m r0 r1 r2
    expr {[lindex $r0 0] * ([lindex $r1 1] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 1]) \
        - [lindex $r0 1] * ([lindex $r1 0] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 0]) \
        + [lindex $r0 2] * ([lindex $r1 0] * [lindex $r2 1] - [lindex $r1 1] * [lindex $r2 0])}
}
proc cramer {a b} {
    set d [determinant $a]
    set x {}
    foreach column {0 1 2} {
        set m {}
        foreach row $a value $b {
            lappend m [lreplace $row $column $column $value]
        }
        lappend x [expr {[determinant $m] / $d}]
    }
    return $x
}
test cmrr-against-hand {the cmrr bench within 3 dB of the first stage's node equations at tt} -body {
    set bench [hand::figure [dict get [hand::simulate $root [list [list cmrr [otadeck cmrr tt 27 1.2 [bench cmrr]]]]] cmrr] cmrr_db]
    set common [firststage $op 1.0 1.0]
    set differential [firststage $op 0.0 1.0]
    set hand [expr {20 * log10(abs($differential / $common))}]
    puts [format "ota tt: cmrr %.2f dB by the bench, %.2f dB from the node equations" $bench $hand]
    expr {abs($bench - $hand) <= 3.0}
} -result 1

# With its input on the vcm pin the follower passes the pin's ripple at
# A/(1 + A), which at 72 dB is 1 to within 0.003 dB, and rejects its own
# supply ripple by far more, so the rejection equals the pin's.
test psrr-against-hand {the psrr bench within 1 dB of the ripple on the vcm pin at tt} -body {
    set output [dict get [hand::simulate $root [list [list psrr [otadeck psrr tt 27 1.2 [bench psrr]]]]] psrr]
    set bench [hand::figure $output psrr_db]
    set pin [hand::figure $output vcm_db]
    puts [format "ota tt: psrr %.2f dB, ripple on the vcm pin %.2f dB under the supply" $bench $pin]
    list [expr {abs($bench - $pin) <= 1.0}] [expr {$bench > 0}]
} -result {1 1}

# Thermal noise of the pair and the load mirror, 16kT/(3 gm1) (1 + gm3/gm1),
# against the bench at 50 kHz, where flicker noise adds a few percent
test noise-against-hand {the noise bench within a factor of 1.4 of the pair's and load's thermal noise at tt} -body {
    set bench [hand::figure [dict get [hand::simulate $root [list [list noise [otadeck noise tt 27 1.2 [bench noise]]]]] noise] vn_nv]
    set gm1 [dict get $op gm1]
    set hand [expr {sqrt(16 * 1.380649e-23 * 300.15 / (3 * $gm1) * (1 + [dict get $op gm3] / $gm1)) * 1e9}]
    puts [format "ota tt: noise %.2f nV/rtHz by the bench, %.2f nV/rtHz thermal by hand" $bench $hand]
    expr {$bench / $hand > 1 / 1.4 && $bench / $hand < 1.4}
} -result 1

# BLOCK SCHEMATICS
# The schematics of the block cells hold the device lines of the OTA's
# netlist between them, each once, so that the placed blocks can meet it in
# LVS. A net that leaves a block, to another block or to an OTA port, must be
# a port of that block.
set blocks {ota_pair ota_pmos ota_nmos ota_replica ota_res ota_cc}

# {ports devices} of a subcircuit file, devices as their lines
proc schematic {path} {
    set in [open $path]
    set ports {}
    set devices {}
    foreach line [split [read $in] \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
        } elseif {[string match x* $line]} {
            lappend devices [string trim $line]
        }
    }
    close $in
    return [list $ports $devices]
}

# The nets of a device line, without model or parameters
proc nets {line} {
    set words [lrange $line 1 end]
    set model [lsearch -glob $words sky130_fd_pr__*]
    return [lrange $words 0 [expr {$model - 1}]]
}

test blocks-partition {the blocks' schematics hold every line of ota.spice once} -body {
    set lines {}
    foreach block $blocks {
        lappend lines {*}[lindex [schematic design/ota/$block.spice] 1]
    }
    set whole [lindex [schematic design/ota/ota.spice] 1]
    list [llength $lines] [llength $whole] [expr {[lsort $lines] eq [lsort $whole]}]
} -result {242 242 1}

test blocks-ports {every net that leaves a block is one of its ports} -body {
    set owners {}
    foreach block $blocks {
        foreach line [lindex [schematic design/ota/$block.spice] 1] {
            foreach net [nets $line] {
                dict set owners $net $block 1
            }
        }
    }
    set missing {}
    foreach block $blocks {
        set ports [lindex [schematic design/ota/$block.spice] 0]
        dict for {net holders} $owners {
            if {![dict exists $holders $block]} continue
            set leaves [expr {[dict size $holders] > 1 || $net in {inp inn out vcm vdd vss}}]
            if {$leaves && $net ni $ports} {
                lappend missing $block:$net
            }
        }
    }
    set missing
} -result {}
