namespace import -force tcltest::*
source design/ota/hand.tcl

# HELPERS
set muxroot [file join $lp::build mux]

# Decks run two at a time, each on one thread
proc muxsimulate {decks} {
    set outputs {}
    for {set k 0} {$k < [llength $decks]} {incr k 2} {
        set batch [lrange $decks $k [expr {$k + 1}]]
        set outputs [dict merge $outputs [hand::simulate $::muxroot $batch]]
    }
    return $outputs
}

# The body of a mux bench, without its title line
proc muxbench {name} {
    set in [open benches/mux/$name.sp]
    set text [read $in]
    close $in
    return [join [lrange [split $text \n] 1 end] \n]
}

# The [spice] options of signoff/mux.toml, which signoff gives every bench
proc muxoptions {} {
    set in [open signoff/mux.toml]
    set text [read $in]
    close $in
    if {![regexp -line {^options = "([^"]*)"$} $text -> options]} {
        error "signoff/mux.toml has no options line"
    }
    return $options
}

# A bench around stand-in subcircuits at 1.08 V, with signoff's options
proc muxdeck {name bench subckts} {
    set body [string map {"{vdd}" 1.08 "{cload}" 10p} [muxbench $bench]]
    return "* $name\n$subckts\n.option [muxoptions]\n$body"
}

# A bench's figures on stand-ins, formatted
proc muxstandin {name bench subckts figures {format %.2f}} {
    set output [dict get [muxsimulate [list [list $name [muxdeck $name $bench $subckts]]]] $name]
    lmap figure $figures {format $format [hand::figure $output $figure]}
}

proc muxsubckt {lines} {
    return ".subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss\n[join $lines \n]\n.ends mux\n"
}

# A bench's figures as signoff sim prints them on the schematic at one
# corner, which the rows' at tables may follow with a setting
proc muxsignoff {bench corner} {
    set out [file normalize [file join $::muxroot signoff_$bench]]
    set output [exec signoff sim signoff/mux.toml $bench --schematic --corner $corner --out $out -j 1 2>@1]
    if {![regexp -line "^$bench ${corner}(?: \\w+=\\S+)*: (.*)$" $output -> figures]} {
        error "signoff sim printed no line for $bench at $corner: $output"
    }
    set values {}
    foreach pair [split $figures ,] {
        if {![regexp {^\s*(\w+)=(\S+)$} $pair -> name value] || ![hand::decimal $value]} {
            error "signoff sim printed a garbled figure for $bench at $corner: $pair"
        }
        dict set values $name $value
    }
    return $values
}

# ROUTE BENCH ON KNOWN MUXES
# Switch j closes from input j to the output while its control is high,
# with offset j volts in series. Its 1 Tohm when open moves the output by
# picovolts.
proc routemux {offsets {controls {sel0 sel1 sel2 sel3}}} {
    set lines {".model pass sw vt=0.5 vh=0 ron=1 roff=1e12"}
    foreach j {0 1 2 3} offset $offsets control $controls {
        lappend lines "s$j in$j through$j $control vss pass" "voffset$j out through$j $offset"
    }
    return [muxsubckt $lines]
}

# Levels are 293.33 mV apart at 1.08 V, so swapped selects miss by up to
# three steps, 880 mV. A channel stuck closed averages its input with the
# selected one and misses by half of that.
foreach {name offsets controls expected} {
    correct {0 0 0 0} {sel0 sel1 sel2 sel3} {0.00 0.00}
    under {9.9m 9.9m 9.9m 9.9m} {sel0 sel1 sel2 sel3} {0.00 9.90}
    over {10.1m 10.1m 10.1m 10.1m} {sel0 sel1 sel2 sel3} {4.00 10.10}
    over-first {10.1m 0 0 0} {sel0 sel1 sel2 sel3} {1.00 10.10}
    over-last {0 0 0 10.1m} {sel0 sel1 sel2 sel3} {1.00 10.10}
    over-both-signs {0 10.1m -10.1m 0} {sel0 sel1 sel2 sel3} {2.00 10.10}
    largest-first {7m 2m 0 0} {sel0 sel1 sel2 sel3} {0.00 7.00}
    largest-last {0 0 2m 7m} {sel0 sel1 sel2 sel3} {0.00 7.00}
    swapped {0 0 0 0} {sel0 sel2 sel1 sel3} {2.00 880.00}
    stuck {0 0 0 0} {sel0 sel1 sel2 vdd} {3.00 440.00}
} {
    test mux-route-$name "the route bench reads [lindex $expected 0] misroutes and [lindex $expected 1] mV" \
        [list muxstandin route_$name route [routemux $offsets $controls] {misroutes error_mv}] $expected
}
test mux-route-open {a mux that never closes misroutes every channel} {
    muxstandin route_open route [routemux {0 0 0 0} {vss vss vss vss}] misroutes
} 4.00

# RON BENCH ON KNOWN CHANNELS
# Channel j passes v(in, out)/R while its select is high and nothing
# otherwise. R may follow the input's level, written "level".
proc ronmux {resistances {extra {}}} {
    set lines {}
    foreach j {0 1 2 3} resistance $resistances {
        set resistance [string map [list level "v(in$j, vss)"] $resistance]
        lappend lines "bchannel$j in$j out i = v(sel$j, vss) > 0.5*v(vdd, vss) ? v(in$j, out)/($resistance) : 0"
    }
    return [muxsubckt [concat $lines $extra]]
}

# Either side of the 2 kohm row, and the worse channel first and last. On a
# flat channel any level may come out worst, so at_v is read on the peak
# below alone.
foreach {name resistances expected} {
    under {1990 1990 1990 1990} {1.990 0}
    over {2010 2010 2010 2010} {2.010 0}
    worse-first {3000 2000 2000 2500} {3.000 0}
    worse-last {2500 2000 2000 3000} {3.000 3}
} {
    test mux-ron-$name "the ron bench reads [lindex $expected 0] kohm on channel [lindex $expected 1]" -body [list apply {{name resistances} {
        lassign [muxstandin ron_$name ron [ronmux $resistances] {ron_kohm channel} %.3f] ron channel
        list $ron [expr {int($channel)}]
    }} $name $resistances] -result $expected
}

# 2 kohm with a peak to 5 kohm at 0.47 V, 4.4 kohm at the swept points
# beside it
test mux-ron-peak {the ron bench reads a peak of 5 kohm at 0.47 V on channel 2} -body {
    set peak "2000 + 3000*max(0, 1 - abs(level - 0.47)/0.05)"
    muxstandin ron_peak ron [ronmux [list 2000 2000 $peak 2000]] {ron_kohm at_v channel} %.3f
} -result {5.000 0.470 2.000}

# The sweep's ends, 0.1 and 0.98 V at 1.08 V: a peak 10 mV wide at each is
# read, one 10 mV past it is not
foreach {name level expected} {
    first 0.10 {5.000 0.100}
    last 0.98 {5.000 0.980}
} {
    test mux-ron-end-$name "the ron bench reads a peak at $level V" \
        [list muxstandin ron_end_$name ron [ronmux [list 2000 "2000 + 3000*max(0, 1 - abs(level - $level)/0.005)" 2000 2000]] {ron_kohm at_v} %.3f] $expected
}
foreach {name level} {
    under 0.09
    over 0.99
} {
    test mux-ron-end-$name "the ron bench does not sweep to a peak at $level V" \
        [list muxstandin ron_end_$name ron [ronmux [list 2000 "2000 + 3000*max(0, 1 - abs(level - $level)/0.005)" 2000 2000]] ron_kohm %.3f] 2.000
}

# 1 uA out of each input, as the clamps would leak, and 1 uA into the
# output. Both solves of a level carry them, so the difference drops them.
test mux-ron-input-current {1 uA on every input and on the output leaves 2 kohm at 2 kohm} -body {
    set extra {"ileak0 in0 vss 1u" "ileak1 in1 vss 1u" "ileak2 in2 vss 1u" "ileak3 in3 vss 1u" "ileakout vss out 1u"}
    muxstandin ron_input_current ron [ronmux {2000 2000 2000 2000} $extra] ron_kohm %.3f
} -result 2.000

# A channel that never conducts has no resistance to read. The bench must
# fail or print one of at least 1 Gohm, not the other channels' figure.
test mux-ron-open {a channel that never conducts does not read as the others' 2 kohm} -body {
    set lines {}
    foreach j {1 2 3} {
        lappend lines "bchannel$j in$j out i = v(sel$j, vss) > 0.5*v(vdd, vss) ? v(in$j, out)/2000 : 0"
    }
    set failed [catch {muxstandin ron_open ron [muxsubckt $lines] ron_kohm %.6g} ron]
    puts "mux ron bench, channel 0 open: [expr {$failed ? "failed: $ron" : "$ron kohm"}]"
    expr {$failed || $ron >= 1e6}
} -result 1

# LEAK BENCH ON KNOWN LEAKAGE
# A current into the output pin: high j while the output sits over
# mid-rail with channel j selected, low j while it sits under
proc leakmux {high low} {
    set terms {}
    foreach side [list $high $low] {
        if {[llength $side] == 1} {
            set side [lrepeat 4 $side]
        }
        set sum {}
        foreach j {0 1 2 3} current $side {
            lappend sum "(v(sel$j, vss) > 0.5*v(vdd, vss) ? $current : 0)"
        }
        lappend terms [join $sum " + "]
    }
    lassign $terms high low
    return [muxsubckt [list "bleak out vss i = v(out, vss) > 0.5*v(vdd, vss) ? $high : $low"]]
}

# Either side of the 100 pA row on each side. On the high side rshunt's
# 1 Tohm draws 1.08 pA from the output, which the bench's probe takes out.
foreach {name high low expected} {
    low-under 0 99.9p {99.90 0.00}
    low-over 0 100.1p {100.10 0.00}
    high-under 99.9p 0 {99.90 1.00}
    high-over 100.1p 0 {100.10 1.00}
} {
    test mux-leak-$name "the leak bench reads [lindex $expected 0] pA" \
        [list muxstandin leak_$name leak [leakmux $high $low] {ioff_pa high_side}] $expected
}

# The worst channel first and last, and 150 pA out of the output against
# 120 pA into it on the other side
foreach {name high low current channel} {
    channel-first 0 {120p 80p 80p 80p} 120.00 0
    channel-last 0 {80p 80p 80p 120p} 120.00 3
    out-of-output 120p -150p 150.00 0
} {
    test mux-leak-$name "the leak bench reads $current pA on the low side of channel $channel" \
        [list muxstandin leak_$name leak [leakmux $high $low] {ioff_pa high_side channel}] [list $current 0.00 $channel.00]
}

# The larger current on each side in turn. These read nanoamperes within
# 1 %, so that the picks stand apart from the high-side edge cases above.
foreach {name high low side} {
    low-larger 1.2n 1.5n 0
    high-larger 1.5n 1.2n 1
} {
    test mux-leak-$name "the leak bench picks 1.5 nA on side $side" -body [list apply {{name high low} {
        lassign [muxstandin leak_$name leak [leakmux $high $low] {ioff_pa high_side} %.4f] current side
        list [expr {abs($current / 1500 - 1) <= 0.01}] [expr {int($side)}]
    }} $name $high $low] -result [list 1 $side]
}

# FOLLOW BENCH ON A KNOWN FOLLOWER
# A single-pole OTA, gain A with its pole at 1 kohm and c1, and an ideal
# output, so that the follower closes with tau2 = 1 kohm c1 / (1 + A)
proc followota {gain c1} {
    return "
.subckt ota inp inn out vcm vdd vss
e1 n1 vss inp inn $gain
r1 n1 n2 1k
c1 n2 vss $c1
e2 out vss n2 vss 1
vcm vcm vss 0.6
.ends ota
"
}

# Channel 0 of 100 kohm into 1 pF on the output gives tau1 = 100 ns ahead
# of the follower
proc followmux {} {
    ronmux {100e3 100e3 100e3 100e3} {"cout out vss 1p"}
}

# Two real poles in cascade leave (tau1 exp(-t/tau1) - tau2 exp(-t/tau2)) /
# (tau1 - tau2) of the step, which falls to 1 % at the time returned, by
# bisection. Worked by hand for tau1 = 2 tau2 = 100 ns: the rest is
# 2u - u^2 with u = exp(-t/tau1), so u = 1 - sqrt(0.99) = 0.005013 and
# t = 100 ns ln(1/u) = 529.6 ns.
proc settling {tau1 tau2} {
    set low 0.0
    set high [expr {50 * max($tau1, $tau2)}]
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {($low + $high) / 2}]
        set rest [expr {($tau1 * exp(-$t / $tau1) - $tau2 * exp(-$t / $tau2)) / ($tau1 - $tau2)}]
        if {$rest > 0.01} {
            set low $t
        } else {
            set high $t
        }
    }
    return [expr {$high * 1e6}]
}
test mux-settling-hand {two poles of 100 and 50 ns settle to 1 % in 529.6 ns} {
    format %.4f [settling 100e-9 50e-9]
} 0.5296

# The bench reads the last sample outside the band, at most 2 ns before the
# crossing, and its step rises in 1 ns, so it must land within 1 % of the
# hand figure. A 49 mV step on the output is a follower that never moved;
# 51 mV is one that did.
foreach {name gain c1 step} {
    known 1000 50.05e-9 99.90
    moved 1.040816 0.1e-9 51.00
} {
    test mux-follow-$name "the follow bench settles a step of $step mV as two poles do" -body [list apply {{name gain c1} {
        set output [dict get [muxsimulate [list [list follow_$name [muxdeck follow_$name follow "[followmux][followota $gain $c1]"]]]] follow_$name]
        set hand [settling 100e-9 [expr {1e3 * $c1 / (1 + $gain)}]]
        set bench [hand::figure $output settle_us]
        puts [format "mux follow bench, %s: settles in %.4f us, %.4f us by hand" $name $bench $hand]
        list [expr {abs($bench / $hand - 1) <= 0.01}] [format %.2f [hand::figure $output step_mv]]
    }} $name $gain $c1] -result [list 1 $step]
}
# The bench takes its band about the level at the end of the run, 5 us
# after the step, so a slow follower is worked about that level too: the
# last time the rest, less the rest at 5 us, exceeds 1 % of the step less
# that rest. Behind 100 ns a follower of 0.90 us settles in 3.93 us, under
# the 4 us that the bench allows before the run's last microsecond, and one
# of 0.95 us in 4.05 us, which it must print as 1000.
proc settlingat {tau1 tau2 window} {
    set rest [list apply {{tau1 tau2 t} {
        expr {($tau1 * exp(-$t / $tau1) - $tau2 * exp(-$t / $tau2)) / ($tau1 - $tau2)}
    }}]
    set end [{*}$rest $tau1 $tau2 $window]
    set low 0.0
    set high $window
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {($low + $high) / 2}]
        if {[{*}$rest $tau1 $tau2 $t] - $end > 0.01 * (1 - $end)} {
            set low $t
        } else {
            set high $t
        }
    }
    return [expr {$high * 1e6}]
}
test mux-settling-slow-hand {followers of 0.90 and 0.95 us behind 100 ns settle about their level at 5 us in 3.93 and 4.05 us} {
    list [format %.2f [settlingat 100e-9 0.90e-6 5e-6]] [format %.2f [settlingat 100e-9 0.95e-6 5e-6]]
} {3.93 4.05}
test mux-follow-slow-under {a follower that settles in 3.93 us prints its settling time} -body {
    set output [dict get [muxsimulate [list [list follow_slow_under [muxdeck follow_slow_under follow "[followmux][followota 1000 900.9e-9]"]]]] follow_slow_under]
    set bench [hand::figure $output settle_us]
    set hand [settlingat 100e-9 0.90e-6 5e-6]
    puts [format "mux follow bench, slow: settles in %.4f us, %.4f us by hand" $bench $hand]
    expr {abs($bench / $hand - 1) <= 0.01}
} -result 1
test mux-follow-slow-over {a follower that settles in 4.05 us, in the run's last microsecond, prints 1000} {
    muxstandin follow_slow_over follow "[followmux][followota 1000 950.95e-9]" settle_us
} 1000.00

foreach {name gain step} {
    unmoved 0.960784 49.00
    dead 0 0.00
} {
    test mux-follow-$name "an output step of $step mV prints 1000" \
        [list muxstandin follow_$name follow "[followmux][followota $gain 0.1n]" {settle_us step_mv}] [list 1000.00 $step]
}

# MISSING PORT
# A stand-in mux without its vss port stops ngspice, and no figure may come
# back from any bench
foreach {bench figure} {route misroutes ron ron_kohm leak ioff_pa follow settle_us} {
    test mux-missing-port-$bench "the $bench bench on a mux without vss gives no figure" -body [list apply {{bench figure} {
        set lines [list ".subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd" "rpass in0 out 1k" ".ends mux"]
        if {$bench eq "follow"} {
            lappend lines [followota 1000 50.05n]
        }
        muxstandin missing_$bench $bench [join $lines \n] $figure
    }} $bench $figure] -returnCodes error -result "ngspice missing_$bench failed; see [file join $muxroot missing_$bench]/run.log"
}

# BENCHES AGAINST HAND FIGURES
# design/mux/mux.spice with the kit's models at one process, temperature
# and 1.08 V
proc kitdeck {title process temp body} {
    set lib [hand::library]
    set netlist [file normalize design/mux/mux.spice]
    return "* $title\n.lib \"$lib\" $process\n.temp $temp\n.include $netlist\n.option [muxoptions]\n$body"
}

# At Vds = 0 no current flows at any gate voltage, so gm and gmbs vanish
# and a move of the output meets gds of each switch alone. Channel 0 at
# each level of a list, the other inputs at mid-rail.
proc ronhand {levels} {
    set steps {}
    foreach level $levels {
        set name ron_[expr {round($level * 1000)}]
        lappend steps "alter vin dc = $level" "alter vout dc = $level" "op" \
            "let $name = 1/(@m.xdut.xswitchn0.msky130_fd_pr__nfet_01v8_lvt\[gds\] + @m.xdut.xswitchp0.msky130_fd_pr__pfet_01v8_lvt\[gds\])/1e3" \
            "print $name" "destroy"
    }
    return "
xdut in0 middle middle middle vdd 0 0 0 out vdd 0 mux
vdd vdd 0 1.08
vin in0 0 0.5
vout out 0 0.5
vmiddle middle 0 0.54
.control
set num_threads=1
[join $steps \n]
.endc
.end
"
}

# The ron bench's own arithmetic at one level
proc ronatlevel {level} {
    set body [string map {"{vdd}" 1.08} [muxbench ron]]
    set sweep {dc vlevel 0.1 $top 0.01 voffset -1m 1m 2m}
    if {[string first $sweep $body] < 0} {
        error "the ron bench has no line '$sweep'"
    }
    return [string map [list $sweep "dc vlevel $level $level 0.01 voffset -1m 1m 2m"] $body]
}

# The bench as signoff runs it at tt against the hand figure at the bench's
# own worst level, near mid-rail where the two switches share the current,
# and a copy of the bench at 0.3 V, where the NMOS carries nearly all of it,
# against the hand figure there
test mux-ron-against-hand {the ron bench at tt within 10 % of 1/(gds_n + gds_p) at its worst level and at 0.3 V} -body {
    set signoff [muxsignoff ron tt]
    set worst [dict get $signoff ron_kohm]
    set level [dict get $signoff at_v]
    set outputs [muxsimulate [list \
        [list ron_hand [kitdeck ron_hand tt 27 [ronhand [list $level 0.3]]]] \
        [list ron_300 [kitdeck ron_300 tt 27 [ronatlevel 0.3]]]]]
    set hand [hand::figure [dict get $outputs ron_hand] ron_[expr {round($level * 1000)}]]
    set hand300 [hand::figure [dict get $outputs ron_hand] ron_300]
    set bench300 [hand::figure [dict get $outputs ron_300] ron_kohm]
    puts [format "mux tt 1.08 V: ron %.3f kohm at %.2f V by signoff, %.3f kohm by hand; %.3f kohm at 0.3 V by the bench, %.3f kohm by hand" \
        $worst $level $hand $bench300 $hand300]
    list [expr {abs($worst / $hand - 1) <= 0.1}] [expr {abs($bench300 / $hand300 - 1) <= 0.1}] \
        [format %.2f [hand::figure [dict get $outputs ron_300] at_v]]
} -result {1 1 0.30}

# The W and L of channel 0's switch of one type in design/mux/mux.spice,
# as "w=W l=L"
proc switchsize {type} {
    set in [open design/mux/mux.spice]
    set text [read $in]
    close $in
    if {![regexp -line "^xswitch${type}0 \\S+ \\S+ \\S+ \\S+ \\S+ (w=\\S+ l=\\S+)$" $text -> size]} {
        error "design/mux/mux.spice has no switch xswitch${type}0 with a W and an L"
    }
    return $size
}

# Each off channel leaks through its NMOS and PMOS from the output at one
# rail to the input at the other, each device with its gate off and its
# body at its own rail. The output's terminal of each device sits on its
# own source, and three off channels carry three times the sum. The two
# polarities can come out within a few parts in a million of each other,
# so the bench is held to the larger and its side is left unread.
set leakdevices "
xnhigh vss vss nhigh vss sky130_fd_pr__nfet_01v8_lvt [switchsize n]
vnhigh nhigh 0 1.08
xphigh vss vdd phigh vdd sky130_fd_pr__pfet_01v8_lvt [switchsize p]
vphigh phigh 0 1.08
xnlow vdd vss nlow vss sky130_fd_pr__nfet_01v8_lvt [switchsize n]
vnlow nlow 0 0
xplow vdd vdd plow vdd sky130_fd_pr__pfet_01v8_lvt [switchsize p]
vplow plow 0 0
vdd vdd 0 1.08
vss vss 0 0
.control
set num_threads=1
op
let high_pa = abs(3*(i(vnhigh) + i(vphigh)))*1e12
let low_pa = abs(3*(i(vnlow) + i(vplow)))*1e12
print high_pa low_pa
.endc
.end
"

test mux-leak-against-hand {the leak bench at ff_hot within 10 % of three off channels' device currents} -body {
    set bench [dict get [muxsignoff leak ff_hot] ioff_pa]
    set output [dict get [muxsimulate [list [list leak_hand [kitdeck leak_hand ff 85 $leakdevices]]]] leak_hand]
    set high [hand::figure $output high_pa]
    set low [hand::figure $output low_pa]
    set hand [expr {max($high, $low)}]
    puts [format "mux ff_hot: leak %.4g pA by signoff; off devices %.4g pA with the output high, %.4g pA low" $bench $high $low]
    expr {abs($bench / $hand - 1) <= 0.1}
} -result 1
