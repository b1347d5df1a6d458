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
