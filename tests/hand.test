namespace import -force tcltest::*
source design/ota/hand.tcl

set fixture tests/fixtures/thesis_first_iteration.txt

# The script as make runs it: exit status and what it printed
proc hand {args} {
    set status 0
    if {[catch {exec tclsh design/ota/hand.tcl {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# THESIS FIRST ITERATION
test thesis-stops-at-m3 {with the default range the first iteration stops at M3} {
    hand -fixture $fixture
} {1 {hand: M3 aspect ratio 0.1235 is outside 0.5 to 200}}

test thesis-values {with a range of 0.1 to 3000 the first iteration's figures come back within 0.5 %} -body {
    lassign [hand -fixture $fixture -range 0.1 3000] status output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set result [list $status]
    foreach {name expected} {Cc 2.2e-12 I5 11e-6 gm1 27.646e-6 S1 1.3896 gm6 276.46e-6 I6 124.41e-6 Rz 20059 S3 0.1235} {
        lappend result $name [within [dict get $values $name] $expected 0.005]
    }
    return $result
} -result {0 Cc 1 I5 1 gm1 1 S1 1 gm6 1 I6 1 Rz 1 S3 1}

# RANGE
test range-below {a ratio just under the low limit stops} -body {
    hand::inrange M9 0.4999
} -returnCodes error -result {M9 aspect ratio 0.4999 is outside 0.5 to 200}
test range-low {a ratio at the low limit passes} {
    hand::inrange M9 0.5
} 0.5
test range-high {a ratio at the high limit passes} {
    hand::inrange M9 200
} 200
test range-above {a ratio just over the high limit stops} -body {
    hand::inrange M9 200.001
} -returnCodes error -result {M9 aspect ratio 200 is outside 0.5 to 200}
test range-m3-just-past {M3 at 0.12346 stops a range from 0.1235} {
    lindex [hand -fixture $fixture -range 0.1235 3000] 0
} 1
test range-m7-just-past {M7 at 2170.02 stops a range up to 2170} {
    hand -fixture $fixture -range 0.1 2170
} {1 {hand: M7 aspect ratio 2170 is outside 0.1 to 2170}}
test range-m7-inside {a range up to 2170.1 lets M7 through} {
    lindex [hand -fixture $fixture -range 0.1 2170.1] 0
} 0
test range-garbled {a range that is not two rising numbers is refused} {
    lindex [hand -fixture $fixture -range 3000 0.1] 0
} 2

# I6 THE GREATER
test greater-first {the first candidate when greater} {
    hand::greater 3 a 2 b
} {3 a}
test greater-second {the second candidate when greater} {
    hand::greater 2 a 3 b
} {3 b}
test i6-mirror {with S3 = 6 and S6 = 30 mirroring gives the greater I6, 27.5 uA} -body {
    set hand::range {0.1 3000}
    lassign [hand::fixture $fixture] inputs models
    set values [hand::procedure $inputs $models {S3 6 S6 30}]
    list [dict get $values I6_from] [within [dict get $values I6] 27.5e-6 0.001] \
        [expr {[dict get $values I6_mirror] > [dict get $values I6_gm6]}]
} -cleanup {
    set hand::range {0.5 200}
} -result {mirror 1 1}
test i6-gm6 {with S6 = 1 (and S7 = 10) the current from gm6 is the greater} -body {
    set hand::range {0.1 3000}
    lassign [hand::fixture $fixture] inputs models
    set values [hand::procedure $inputs $models {S6 1 S7 10}]
    list [dict get $values I6_from] [expr {[dict get $values I6] == [dict get $values I6_gm6]}] \
        [expr {[dict get $values I6_gm6] > [dict get $values I6_mirror]}]
} -cleanup {
    set hand::range {0.5 200}
} -result {gm6 1 1}

# BROKEN INPUTS
test table-empty {an empty sweep file fails} -body {
    set path $lp::build/cases/empty.txt
    file mkdir [file dirname $path]
    close [open $path w]
    hand::table $path 5
} -returnCodes error -result "table $lp::build/cases/empty.txt holds 0 rows"
test table-garbled {a sweep line that is no number fails} -body {
    set path $lp::build/cases/garbled.txt
    set out [open $path w]
    puts $out "0 1e-9 1e-9 1e-9 1e-9\n0.005 1e-9 nan 1e-9 1e-9\n0.01 1e-9 1e-9 1e-9 1e-9"
    close $out
    hand::table $path 5
} -returnCodes error -result "table $lp::build/cases/garbled.txt line 2: nan is not a number"
test table-short {a sweep line with a column missing fails} -body {
    set path $lp::build/cases/short.txt
    set out [open $path w]
    puts $out "0 1e-9 1e-9 1e-9"
    close $out
    hand::table $path 5
} -returnCodes error -result "table $lp::build/cases/short.txt line 1 has 4 columns, not 5"
test figure-absent {an output without the figure fails} -body {
    hand::figure "Circuit: x\n" cggn
} -returnCodes error -result {no figure cggn in the ngspice output}
test ngspice-fails {a deck that ngspice rejects fails with its log named} -body {
    hand::simulate $lp::build/cases/ngspice [list [list bad "* bad\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end"]]
} -returnCodes error -match glob -result {ngspice bad failed; see */bad/run.log}
test ngspice-missing {without ngspice on PATH the script stops and says so} {
    set saved $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
    set result [hand -out $lp::build/cases/ota_hand.md]
    set ::env(PATH) $saved
    set result
} {1 {hand: ngspice is not on PATH}}
test corners-garbled {a corner line it cannot read fails} -body {
    set path $lp::build/cases/limits.toml
    set out [open $path w]
    puts $out "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
    close $out
    hand::corners $path
} -returnCodes error -result "corners: $lp::build/cases/limits.toml line 3 not understood: process tt"
test fixture-missing-key {a fixture without a process parameter fails} -body {
    set path $lp::build/cases/fixture.txt
    set out [open $path w]
    puts $out "gb 2e6"
    close $out
    hand::fixture $path
} -returnCodes error -result "fixture $lp::build/cases/fixture.txt has no vin_min"

# FIT AGAINST THE SWEEP'S OWN CURRENTS
# Worked by hand from two currents at the ends of the fit window: sqrt(ID)
# rises by a over the window, so VT = V1 - sqrt(I1) / a, and
# K' = 2 a^2 / ((W/L)(1 + lambda VDS)).
test fit-by-hand {the tt fit of nfet_01v8_lvt agrees with two points worked by hand} -body {
    set corners [hand::corners signoff/ota.limits.toml]
    set folder $lp::build/hand
    set output [dict get [hand::simulate $folder [list [list tt [hand::sweepdeck [dict get $corners tt]]]]] tt]
    set rows [hand::table $folder/tt/sweep.txt 5]
    set device [lmap r $rows {list [lindex $r 0] [lindex $r 1]}]
    set fit [hand::squarelaw $device 5.0 0.4 0.0]
    set one [lsearch -inline -index 0 -real $device [dict get $fit from]]
    set two [lsearch -inline -index 0 -real $device [dict get $fit to]]
    lassign $one v1 i1
    lassign $two v2 i2
    set a [expr {(sqrt($i2) - sqrt($i1)) / ($v2 - $v1)}]
    set vt [expr {$v1 - sqrt($i1) / $a}]
    set kprime [expr {2 * $a * $a / 5.0}]
    list [expr {abs($vt - [dict get $fit vt]) < 0.01}] [within [dict get $fit kprime] $kprime 0.05] \
        [expr {[dict get $fit vt] > 0.2 && [dict get $fit vt] < 0.8}]
} -result {1 1 1}

# NETLIST AS BUILT
test netlist-sizes {the devices of ota.spice come back with their fingers summed by name} -body {
    set built [hand::asbuilt [hand::netlist design/ota/ota.spice]]
    lmap role {m1 m2 m3 m4 m5 m6 m7 m8 mp2 mra mn1 mn2 rref rz cc} {
        list $role [dict get $built $role fingers] [dict get $built $role w] [dict get $built $role l]
    }
} -result {{m1 16 25 2} {m2 16 25 2} {m3 4 2.35 2.5} {m4 4 2.35 2.5} {m5 20 5.25 4} {m6 4 12 2} {m7 64 5.25 4} {m8 4 5.25 4} {mp2 4 5.25 4} {mra 4 5.25 4} {mn1 2 5 2} {mn2 8 10 2} {rref 8 {} 7.9} {rz 2 {} 7.9} {cc 4 17.5 17.5}}

# A copy of ota.spice with the lines that match a pattern replaced
proc netlistcase {name pattern replacement} {
    set in [open design/ota/ota.spice]
    set text [read $in]
    close $in
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "netlistcase: $pattern is not in ota.spice"
    }
    set path $lp::build/cases/hand_$name.spice
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test netlist-missing-device {a netlist without MN2 fails} -body {
    hand::asbuilt [hand::netlist [netlistcase no_mn2 {^xmn2_.*$} {}]]
} -returnCodes error -result {netlist: no device mn2}
test netlist-finger-differs {a finger of another length fails, naming its line} -body {
    hand::netlist [netlistcase finger {^(xm7_5 .*) l=4$} {\1 l=3}]
} -returnCodes error -match glob -result {netlist: */hand_finger.spice line 103: m7 has l 3, its first finger 4}
test netlist-pair-differs {an M2 with one finger fewer than M1 fails} -body {
    hand::asbuilt [hand::netlist [netlistcase pair {^xm2_16 .*$} {}]]
} -returnCodes error -result {netlist: m2 differs from m1}
test netlist-garbled {a line that is no instance fails} -body {
    hand::netlist [netlistcase garbled {^xm6_1 } {m6_1 }]
} -returnCodes error -match glob -result {netlist: */hand_garbled.spice line * not understood: m6_1 out x2 vss vss *}
test netlist-multiplier {a multiplier, which the finger count would miss, fails} -body {
    hand::netlist [netlistcase mult {^(xm6_1 .*)$} {\1 mult=2}]
} -returnCodes error -match glob -result {netlist: */hand_mult.spice line *: mult=2 is not read, only w and l}
test netlist-missing {a missing netlist fails} -body {
    hand::netlist $lp::build/cases/none.spice
} -returnCodes error -result "netlist: $lp::build/cases/none.spice is missing"

# SIMULATED FIGURES
set handcsv design/ota/simulated.csv

# A copy of simulated.csv in which a filter of each line's number and text
# gives the lines that take its place
proc csvcase {name filter} {
    global handcsv
    set in [open $handcsv]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set kept {}
    set number 0
    foreach line $lines {
        incr number
        lappend kept {*}[apply [list {number line} $filter] $number $line]
    }
    set path $lp::build/cases/hand_$name.csv
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $kept \n]
    close $out
    return $path
}

proc wanted {path} {
    hand::wanted [hand::simulated $path] $path [dict keys [hand::corners signoff/ota.limits.toml]]
}

test csv-committed {the committed run gives all five figures at ten corners} -body {
    set wanted [wanted $handcsv]
    lmap figure {gain ugf pm idd offset_sigma} {dict size [dict get $wanted $figure]}
} -result {10 10 10 10 10}
test csv-missing {a missing file fails} -body {
    wanted $lp::build/cases/hand_none.csv
} -returnCodes error -result "simulated: $lp::build/cases/hand_none.csv is missing"
test csv-missing-script {the script stops on a missing file, before any simulation} -body {
    hand -simulated $lp::build/cases/hand_none.csv -out $lp::build/cases/ota_hand.md
} -result [list 1 "hand: simulated: $lp::build/cases/hand_none.csv is missing"]
test csv-garbled-script {the script stops on a garbled line, naming the file and the line} -body {
    set path [csvcase script {expr {$number == 7 ? [list [string map {, ;} $line]] : [list $line]}}]
    hand -simulated $path -out $lp::build/cases/ota_hand.md
} -match glob -result {1 {hand: simulated: */hand_script.csv line 7 is garbled: gain;sf_cold cload=10p;*}}
test csv-garbled-value {a value that is no number fails, naming the line} -body {
    wanted [csvcase value {expr {$number == 5 ? [list [regsub {,[-0-9.e]+,} $line {,nan,}]] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_value.csv line 5 is garbled: gain,ff_hot cload=10p,nan,dB,layout}
test csv-garbled-quote {an unbalanced quote fails} -body {
    wanted [csvcase quote {expr {[string match offset_sigma* $line] ? [list [string map {"samples\"" samples} $line]] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_quote.csv line * is garbled: offset_sigma,"tt cload=10p, sigma of 40 samples,*}
test csv-garbled-fields {a line with a field missing fails} -body {
    wanted [csvcase fields {expr {$number == 3 ? [list [regsub {,layout$} $line {}]] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_fields.csv line 3 is garbled: gain,ss_cold cload=10p,*,dB}
test csv-header {a file without its header fails} -body {
    wanted [csvcase header {expr {$number == 1 ? {} : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_header.csv line 1 is not the header row,where,value,unit,netlist}
test csv-unit {a figure in another unit fails} -body {
    wanted [csvcase unit {expr {[string match ugf,tt* $line] ? [list [string map {MHz kHz} $line]] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_unit.csv line * gives ugf in 'kHz', not MHz}
test csv-repeat {a row given twice fails} -body {
    wanted [csvcase repeat {expr {[string match idd,tt* $line] ? [list $line $line] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_repeat.csv line * repeats idd at tt cload=10p}
test csv-no-corner {a file without fs_hot fails} -body {
    wanted [csvcase corner {expr {[string match "*,fs_hot cload=10p,*" $line] ? {} : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_corner.csv has no gain at fs_hot cload=10p}
test csv-no-figure {a file without the phase margin fails} -body {
    wanted [csvcase figure {expr {[string match pm,* $line] ? {} : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_figure.csv has no pm at tt cload=10p}
test csv-no-offset {a file without the offset sigma fails} -body {
    wanted [csvcase offset {expr {[string match offset_sigma,* $line] ? {} : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_offset.csv has no offset_sigma at tt cload=10p}
test csv-no-offset-corner {a file without the offset sigma at sf_cold fails} -body {
    wanted [csvcase offsetcorner {expr {[string match "offset_sigma,\"sf_cold cload=10p,*" $line] ? {} : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_offsetcorner.csv has no offset_sigma at sf_cold cload=10p}
test csv-two-offsets {two offset sigmas at one corner, of 40 and of 20 samples, fail} -body {
    wanted [csvcase twooffsets {expr {[string match "offset_sigma,\"ss_hot cload=10p,*" $line] ? [list $line [string map {"of 40 samples" "of 20 samples"} $line]] : [list $line]}}]
} -returnCodes error -match glob -result {simulated: */hand_twooffsets.csv has 2 rows of offset_sigma at ss_hot cload=10p}
test csv-fields-quoted {a quoted field keeps its commas} {
    hand::fields {offset_sigma,"tt cload=10p, sigma of 40 samples",1.7,mV,layout}
} {offset_sigma {tt cload=10p, sigma of 40 samples} 1.7 mV layout}

# MISS THRESHOLD
# 20 % of the simulated figure, gain's in V/V: 19.9 % either way passes
# unmarked and 20.1 % is marked
test miss-over-under {19.9 % over is unmarked, 20.1 % over is marked} {
    list [lindex [hand::compare ugf 3.597 3.0] 1] [lindex [hand::compare ugf 3.603 3.0] 1]
} {0 1}
test miss-under {19.9 % under is unmarked, 20.1 % under is marked} {
    list [lindex [hand::compare idd 24.03 30.0] 1] [lindex [hand::compare idd 23.97 30.0] 1]
} {0 1}
test miss-gain-over {gain 19.9 % over in V/V is unmarked, 20.1 % is marked} {
    list [lindex [hand::compare gain [expr {70 + 20 * log10(1.199)}] 70] 1] \
        [lindex [hand::compare gain [expr {70 + 20 * log10(1.201)}] 70] 1]
} {0 1}
test miss-gain-under {gain 19.9 % under in V/V is unmarked, 20.1 % is marked} {
    list [lindex [hand::compare gain [expr {70 + 20 * log10(0.801)}] 70] 1] \
        [lindex [hand::compare gain [expr {70 + 20 * log10(0.799)}] 70] 1]
} {0 1}
test miss-difference {gain's difference is in dB, the others' in per cent} {
    list [format %.2f [lindex [hand::compare gain 71.5 70] 0]] [format %.2f [lindex [hand::compare pm 66 60] 0]]
} {1.50 10.00}
test miss-needs-reason {a miss at a corner that no reason names fails; the named one passes} -body {
    set predictions {tt {ugf 4.0} sf_cold {ugf 4.0}}
    list [catch {hand::comparison $predictions {ugf {sf_cold {3.0 layout}}}}] \
        [catch {hand::comparison $predictions {ugf {tt {3.0 layout}}}} message] $message
} -result {0 1 {ugf at tt misses the simulated figure, and hand::reasons gives no reason for it there}}

# SLOPE FACTOR FROM THE GREATEST GM/ID
test slope-greatest-first {the greatest gm/ID first in the table} {
    format %.4f [hand::slopefactor {table {{1e-9 30 0.2 0.1} {2e-9 25 0.25 0.1}}} 0.025]
} 1.3333
test slope-greatest-last {the greatest gm/ID last in the table} {
    format %.4f [hand::slopefactor {table {{1e-9 25 0.2 0.1} {2e-9 30 0.25 0.1}}} 0.025]
} 1.3333

# REFERENCE CURRENT
# A table in weak inversion alone, VGS = 0.4 V + n UT ln(density / 100 nA)
# with n = 1.3 and UT = 25 mV, from 0.1 nA to 10 uA per square
proc weaktable {} {
    set table {}
    for {set k 0} {$k <= 500} {incr k} {
        set density [expr {1e-10 * 10 ** ($k / 100.0)}]
        lappend table [list $density [expr {1 / (1.3 * 0.025)}] [expr {0.4 + 1.3 * 0.025 * log($density / 1e-7)}] 0.1]
    }
    return [dict create table $table]
}

test reference-weak {in weak inversion with the bulk on VSS the loop gives I Rref = UT ln(K)} {
    set I [hand::reference [weaktable] 1.0 [weaktable] 8.0 1.3 50e3]
    expr {abs($I / (0.025 * log(8) / 50e3) - 1) < 0.002}
} 1
test reference-bracket-first {the bracket takes the greater of the tables' least currents, the first here} -body {
    set wide [dict create table [lrange [dict get [weaktable] table] 0 400]]
    set narrow [dict create table [lrange [dict get [weaktable] table] 100 500]]
    hand::reference $narrow 1.0 $wide 1.0 1.3 1e9
} -returnCodes error -result {reference: no current between 1e-09 and 1e-06 A meets the constant-gm law}
test reference-bracket-second {the bracket takes the greater of the least currents and the lesser of the greatest, the second's here} -body {
    set wide [dict create table [lrange [dict get [weaktable] table] 0 400]]
    set narrow [dict create table [lrange [dict get [weaktable] table] 100 500]]
    hand::reference $wide 1.0 $narrow 1.0 1.3 1e9
} -returnCodes error -result {reference: no current between 1e-09 and 1e-06 A meets the constant-gm law}

# PREDICTION AGAINST SIMULATION AT TT
# The tt sweep, the passive units and the mismatch pairs run once, for every
# test below
proc tthand {} {
    global tthand
    if {![info exists tthand]} {
        set corner [dict get [hand::corners signoff/ota.limits.toml] tt]
        set built [hand::asbuilt [hand::netlist design/ota/ota.spice]]
        set probes [hand::probes $built]
        set folder $lp::build/hand_tt
        set outputs [hand::simulate $folder [list [list mismatch [hand::mismatchdeck]] \
            [list tt [hand::sweepdeck $corner $probes]] \
            [list passives [hand::passivedeck $corner [list [dict get $built rref model] [dict get $built rref l]] \
                [list [dict get $built cc model] [dict get $built cc w] [dict get $built cc l]]]]]]
        set avt [hand::avt [hand::table $folder/mismatch/mismatch.txt [expr {1 + 4 * [dict get $hand::mismatch pairs]}]]]
        set output [dict get $outputs passives]
        set units [dict create runit [hand::figure $output runit] cunit [hand::figure $output cunit]]
        set tthand [hand::built $corner [hand::probemodels $folder/tt $probes] $units $built $avt]
    }
    return $tthand
}

proc againsttt {figure} {
    global handcsv
    set value [lindex [dict get [wanted $handcsv] $figure tt] 0]
    lindex [hand::compare $figure [dict get [tthand] $figure] $value] 0
}

test tt-gain {the hand gain at tt lies within 1.5 dB of the run's} {
    expr {abs([againsttt gain]) <= 1.5}
} 1
test tt-ugf {the hand UGF at tt lies within 10 % of the run's} {
    expr {abs([againsttt ugf]) <= 10}
} 1
test tt-pm {the hand phase margin at tt lies within 15 % of the run's} {
    expr {abs([againsttt pm]) <= 15}
} 1
test tt-idd {the hand supply current at tt lies within 12 % of the run's} {
    expr {abs([againsttt idd]) <= 12}
} 1
test tt-offset {the hand offset sigma at tt lies within 20 % of the run's 40 samples} {
    expr {abs([againsttt offset_sigma]) <= 20}
} 1
