namespace import -force tcltest::*

# Figures of a run that nothing in a test changes
set studybase {
    loop {gain_db 70 ugf_mhz 3 pm_deg 65 pass 1}
    supply {idd_ua 30 vcm_v 0.4 vsd5_v 0.3 vsd1_v 0.3}
    startup {start_us 12}
    offset {vos_mv 0}
}

proc studytext {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# design/ota/study.py: its exit status and what it printed
proc study {args} {
    set status 0
    if {[catch {exec python3 design/ota/study.py {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# One run folder with its log, as ngspice writes it under signoff
proc studylog {folder bench changes} {
    file mkdir $folder
    set values [dict get $::studybase $bench]
    set key $bench/[file tail $folder]
    if {[dict exists $changes $key]} {
        set values [dict merge $values [dict get $changes $key]]
    }
    set out [open $folder/run.log w]
    puts $out "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    dict for {name value} $values {
        puts $out "$name = $value"
    }
    close $out
}

# A crossing study tree: every point of the grid, then 40 samples of the
# loop and supply benches at the three crossings that the study picks.
# changes maps bench/run folder to the figures that differ from studybase.
proc crossingtree {name changes} {
    set dir [file join $lp::build study $name]
    file delete -force $dir
    lassign [study names] - corners
    lassign [study supplies] - supplies
    foreach corner [split $corners ,] {
        foreach vdd [split $supplies ,] {
            foreach bench {loop supply startup} {
                studylog $dir/grid/$bench/${corner}_cload_10p_vdd_$vdd $bench $changes
            }
        }
    }
    lassign [study worst $dir] status worst
    if {$status != 0} {
        error "study.py worst: $worst"
    }
    foreach {corner vdd} $worst {
        for {set k 1} {$k <= 40} {incr k} {
            foreach bench {loop supply} {
                studylog $dir/mismatch_${corner}_$vdd/$bench/${corner}_cload_10p_vdd_${vdd}_sample_$k $bench $changes
            }
        }
    }
    return $dir
}

# The report on a tree, after an edit that names the tree $dir
proc crossingreport {dir {edit {}}} {
    apply [list dir $edit] $dir
    file delete $dir/report.md
    lassign [study crossings $dir $dir/report.md "Made by a test."] status output
    set text [expr {[file exists $dir/report.md] ? [studytext $dir/report.md] : ""}]
    return [list $status $output $text]
}

# The table row of one figure, cut to its worst value and where
proc worstline {text label} {
    foreach line [split $text \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] eq $label} {
            return [lrange $cells 3 4]
        }
    }
    return "no row $label"
}

# CONFIGURATION
test study-config {signoff/crossings.toml is what study.py config writes} -body {
    lassign [study config] status text
    list $status [expr {"$text\n" eq [studytext signoff/crossings.toml]}]
} -result {0 1}

test study-names {the study names 45 corners, one of each crossing} -body {
    lassign [study names] status names
    set names [split $names ,]
    list $status [llength $names] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end]
} -result {0 45 45 x_tt_cold_low x_fs_hot_high}

# WORST POINTS
# Two points worse than the rest, in both orders, for every judged figure
foreach {order first second} {one x_ss_cold_low x_fs_hot_high two x_fs_hot_high x_ss_cold_low} {
    test study-worst-$order "each figure's worst point is the worse of two planted ones, $first worse" -body {
        set changes [dict create \
            loop/${first}_cload_10p_vdd_1.08 {gain_db 67 ugf_mhz 2.1 pm_deg 56} \
            loop/${second}_cload_10p_vdd_1.32 {gain_db 68 ugf_mhz 2.2 pm_deg 57} \
            supply/${first}_cload_10p_vdd_1.08 {idd_ua 39 vcm_v 0.21 vsd5_v 0.11 vsd1_v 0.12} \
            supply/${second}_cload_10p_vdd_1.32 {idd_ua 38 vcm_v 0.22 vsd5_v 0.12 vsd1_v 0.13} \
            startup/${first}_cload_10p_vdd_1.08 {start_us 19} \
            startup/${second}_cload_10p_vdd_1.32 {start_us 18}]
        lassign [crossingreport [crossingtree worst-$order $changes]] status output text
        set result [list $status]
        foreach label {"gain (dB)" "UGF (MHz)" "PM (deg)" "idd (uA)" "start-up (us)" "vcm (V)" "VSD of M5 (V)" "VSD of M1 (V)"} {
            lappend result [worstline $text $label]
        }
        set result
    } -result [list 0 "67.00 {$first at 1.08 V}" "2.100 {$first at 1.08 V}" "56.00 {$first at 1.08 V}" \
        "39.00 {$first at 1.08 V}" "19.00 {$first at 1.08 V}" "0.210 {$first at 1.08 V}" \
        "0.110 {$first at 1.08 V}" "0.120 {$first at 1.08 V}"]
}

# The lock holds sf_hot_slow at sf, 1.08 V, 85 C, high passives, and no
# corner at the same crossing at 1.2 V
foreach {case vdd expected} {locked 1.08 sf_hot_slow unlocked 1.2 none} {
    test study-locked-$case "the worst gain's locked corner at $vdd V is $expected" -body {
        lassign [crossingreport [crossingtree locked-$case [list loop/x_sf_hot_high_cload_10p_vdd_$vdd {gain_db 67}]]] status output text
        set line [lsearch -inline [split $text \n] "| gain (dB) |*"]
        list $status [string trim [lindex [split $line |] 6]] \
            [string match "*No locked corner stands at the worst point of gain (dB),*" $text]
    } -result [list 0 $expected [expr {$expected eq "none"}]]
}

# Just past each row's limit, and at it
foreach {case changes expected} {
    gain-under {loop/x_sf_hot_high_cload_10p_vdd_1.08 {gain_db 65.99}} {1 {- gain (dB) at x_sf_hot_high at 1.08 V}}
    gain-at {loop/x_sf_hot_high_cload_10p_vdd_1.08 {gain_db 66}} {0 {}}
    ugf-under {loop/x_sf_cold_high_cload_10p_vdd_1.08 {ugf_mhz 1.999}} {1 {- UGF (MHz) at x_sf_cold_high at 1.08 V}}
    pm-under {loop/x_ss_hot_low_cload_10p_vdd_1.2 {pm_deg 54.99}} {1 {- PM (deg) at x_ss_hot_low at 1.2 V}}
    idd-over {supply/x_fs_hot_low_cload_10p_vdd_1.32 {idd_ua 40.01}} {1 {- idd (uA) at x_fs_hot_low at 1.32 V}}
    idd-at {supply/x_fs_hot_low_cload_10p_vdd_1.32 {idd_ua 40}} {0 {}}
    startup-over {startup/x_sf_cold_high_cload_10p_vdd_1.08 {start_us 20.01}} {1 {- start-up (us) at x_sf_cold_high at 1.08 V}}
} {
    test study-limit-$case "a figure just past or at its row is listed as a miss or not" -body {
        lassign [crossingreport [crossingtree limit-$case $changes]] status output text
        set misses [lsearch -all -inline [split $text \n] "- *"]
        list $status [expr {[llength $misses] > 0}] [join $misses]
    } -result [list 0 {*}$expected]
}

# The three crossings sampled for mismatch: the worst of gain, UGF and phase
# margin, and where one point is worst for two rows, the next by its least
# share of a limit
test study-worst-three {the same point worst for gain and UGF leaves the third to the next share} -body {
    set dir [crossingtree three {
        loop/x_ff_room_high_cload_10p_vdd_1.2 {gain_db 67 ugf_mhz 2.1}
        loop/x_tt_hot_low_cload_10p_vdd_1.32 {pm_deg 56}
        loop/x_fs_cold_typical_cload_10p_vdd_1.08 {gain_db 68.5}
    }]
    study worst $dir
} -result {0 {x_ff_room_high 1.2
x_tt_hot_low 1.32
x_fs_cold_typical 1.08}}

test study-worst-three-order {the worst of gain comes first whichever point lies first in the grid} -body {
    set dir [crossingtree three-order {
        loop/x_tt_cold_low_cload_10p_vdd_1.08 {gain_db 67.5}
        loop/x_fs_hot_high_cload_10p_vdd_1.32 {gain_db 67}
    }]
    lindex [split [lindex [study worst $dir] 1] \n] 0
} -result {x_fs_hot_high 1.32}

# MISMATCH AT THE WORST CROSSINGS
# Two failing samples of 40 leave 0.95, three leave 0.925
foreach {case count expected} {two 2 {38 of 40 0} three 3 {37 of 40 1}} {
    test study-yield-$case "$count failing samples at a worst crossing against the 0.95 yield" -body {
        set changes {}
        for {set k 1} {$k <= $count} {incr k} {
            dict set changes loop/x_sf_hot_high_cload_10p_vdd_1.08_sample_$k {pass 0 gain_db 65.5}
        }
        dict set changes loop/x_sf_hot_high_cload_10p_vdd_1.08 {gain_db 67}
        lassign [crossingreport [crossingtree yield-$case $changes]] status output text
        set line [lsearch -inline [split $text \n] "| x_sf_hot_high at 1.08 V |*"]
        list $status [lindex [split $line |] 5] [string match "*the yield at x_sf_hot_high at 1.08 V is under 0.95*" $text] \
            [string match "*$count samples miss the gain (dB) row at x_sf_hot_high at 1.08 V*" $text]
    } -result [list 0 " [lrange $expected 0 2] " [lindex $expected 3] 1]
}

# BROKEN INPUTS
# Each edit is a script run with the tree's folder in dir
set studyrun {$dir/grid/loop/x_ss_hot_high_cload_10p_vdd_1.2}
set studysample {$dir/mismatch_x_tt_cold_low_1.08}
foreach {case edit message} [list \
    missing-folder "file delete -force $studyrun" "*x_ss_hot_high_cload_10p_vdd_1.2/run.log is missing" \
    missing-figure "exec sed -i /^pm_deg/d $studyrun/run.log" "*x_ss_hot_high_cload_10p_vdd_1.2/run.log: no pm_deg" \
    garbled "exec sed -i {s/^gain_db = 70\$/gain_db = 7O/} $studyrun/run.log" "*gain_db = 7O is not a number" \
    not-finite "exec sed -i {s/^gain_db = 70\$/gain_db = nan/} $studyrun/run.log" "*gain_db = nan is not a finite number" \
    twice "exec sed -i {s/^pass = 1\$/pass = 1\\ngain_db = 70/} $studyrun/run.log" "*gain_db is printed twice" \
    sample-short "file delete -force $studysample/supply/x_tt_cold_low_cload_10p_vdd_1.08_sample_40" \
        "*no run folder *supply/x_tt_cold_low_cload_10p_vdd_1.08_sample_40 of 40 samples" \
    sample-over "file copy $studysample/loop/x_tt_cold_low_cload_10p_vdd_1.08_sample_40 $studysample/loop/x_tt_cold_low_cload_10p_vdd_1.08_sample_41" \
        "*x_tt_cold_low_cload_10p_vdd_1.08_sample_41 is beyond the 40 samples"] {
    test study-broken-$case "a broken run fails the report and writes none: $case" -body {
        lassign [crossingreport [crossingtree broken-$case {}] $edit] status output text
        list $status [string match $message $output] $text
    } -result {1 1 {}}
}

# THE WORST CROSSING
# The crossing study's report names the crossing that make mc-long runs: the
# least share of a limit over gain, UGF and PM among the three it samples.
# A worst gain at one crossing and a worse share of the PM row at another,
# in both orders of the grid
foreach {order gain pm} {one x_tt_cold_low x_fs_hot_high two x_fs_hot_high x_tt_cold_low} {
    test study-crossing-$order "the report names the least share, PM at $pm, over the worst gain at $gain" -body {
        set dir [crossingtree crossing-$order [list \
            loop/${gain}_cload_10p_vdd_1.32 {gain_db 67} \
            loop/${pm}_cload_10p_vdd_1.2 {pm_deg 55.5}]]
        lassign [crossingreport $dir] status output text
        list $status [lindex [split [lindex [study worst $dir] 1] \n] 0] [study crossing $dir/report.md] \
            [lindex [split $text \n] 1]
    } -result [list 0 "$gain 1.32" [list 0 "$pm 1.2"] "<!-- worst crossing: $pm at 1.2 V, the least share\
        of a limit over the gain, UGF and PM rows; generated by design/ota/study.py crossings, read by make mc-long -->"]
}

# The least share of the gain, UGF and PM rows' margins in a report's table
# of worst points, and where it lies
proc leastshare {text} {
    set least {}
    foreach line [split $text \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] in {"gain (dB)" "UGF (MHz)" "PM (deg)"}} {
            set share [expr {[lindex $cells 5] / [lindex [lindex $cells 2] end]}]
            if {$least eq {} || $share < [lindex $least 0]} {
                set least [list $share [lindex $cells 4]]
            }
        }
    }
    lassign [lindex $least 1] corner - supply
    return "$corner $supply"
}

test study-crossing-doc {doc/crossings.md names the least share of its own table of worst points} -body {
    set least [leastshare [studytext doc/crossings.md]]
    list [regexp {^x_\w+ [0-9.]+$} $least] [expr {[study crossing doc/crossings.md] eq [list 0 $least]}]
} -result {1 1}

test study-crossing-fixture {the fixture's crossing is the one that the long trees below run} -body {
    study crossing tests/cases/crossings_worst.md
} -result {0 {x_sf_hot_high 1.08}}

# Each edit is a script run on a copy of the fixture, $source
set studyline {<!-- worst crossing: x_sf_hot_high at 1.08 V}
foreach {case edit message} [list \
    missing "file delete \$source" "*crossing.md is missing; make crossings writes it" \
    no-line "exec sed -i {/^<!-- worst crossing/d} \$source" "*crossing.md names no worst crossing: no line*" \
    twice "exec sed -i {2p} \$source" "*crossing.md names the worst crossing 2 times" \
    garbled "exec sed -i {s/ at 1.08 V, the least/ at 1.08 V the least/} \$source" \
        "*crossing.md: the worst crossing line is garbled: $studyline the least*" \
    cut "exec sed -i {s/read by make mc-long -->\$/read by make mc-long/} \$source" \
        "*crossing.md: the worst crossing line is garbled: *read by make mc-long" \
    corner "exec sed -i {s/x_sf_hot_high at 1.08 V, the/x_sf_warm_high at 1.08 V, the/} \$source" \
        "*crossing.md: the worst crossing x_sf_warm_high is not a crossing of the study" \
    supply "exec sed -i {s/x_sf_hot_high at 1.08 V, the/x_sf_hot_high at 1.1 V, the/} \$source" \
        "*crossing.md: the worst crossing's supply 1.1 V is not a supply of the study" \
    no-row "exec sed -i {s/x_sf_hot_high at 1.08 V, the/x_sf_hot_high at 1.2 V, the/} \$source" \
        "*crossing.md: the worst crossing x_sf_hot_high at 1.2 V is no row of its mismatch table" \
    other-table "exec sed -i {s/^## Mismatch at the worst crossings/## Every point/} \$source" \
        "*crossing.md: the worst crossing x_sf_hot_high at 1.08 V is no row of its mismatch table"] {
    test study-crossing-broken-$case "a broken worst crossing line fails: $case" -body {
        set dir [file join $lp::build study crossing-broken-$case]
        file delete -force $dir
        file mkdir $dir
        set source $dir/crossing.md
        file copy tests/cases/crossings_worst.md $source
        eval $edit
        lassign [study crossing $source] status output
        list $status [string match $message $output]
    } -result {1 1}
}

# LONG MONTE CARLO
# A run tree of count samples, 500 unless told, at tt and at a crossing, the
# crossing's offset and supply benches at its supply; changes as in
# crossingtree
proc longtree {name changes {crossing x_sf_hot_high} {vdd 1.08} {count 500}} {
    set dir [file join $lp::build study $name]
    file delete -force $dir
    foreach {corner supply} [list tt {} $crossing _vdd_$vdd] {
        for {set k 1} {$k <= $count} {incr k} {
            studylog $dir/loop/loop/${corner}_cload_10p_vdd_1.08_sample_$k loop $changes
            foreach bench {offset supply} {
                studylog $dir/$corner/$bench/${corner}_cload_10p${supply}_sample_$k $bench $changes
            }
        }
    }
    return $dir
}

# The report on a tree, against the worst crossing that source names
proc longreport {dir {source tests/cases/crossings_worst.md}} {
    file delete -force $dir/report.md $dir/plotdata
    lassign [study mc-long $source $dir $dir/report.md $dir/plotdata "Made by a test."] status output
    set text [expr {[file exists $dir/report.md] ? [studytext $dir/report.md] : ""}]
    return [list $status $output $text]
}

# The crossing and its supply come from the source, not from study.py
test study-long-crossing {a run at the crossing that the source names, x_ss_hot_low at 1.2 V, is reported there} -body {
    set dir [longtree long-crossing {} x_ss_hot_low 1.2]
    set source $dir/crossing.md
    file copy tests/cases/crossings_worst.md $source
    exec sed -i {s/x_sf_hot_high at 1.08 V, the/x_ss_hot_low at 1.2 V, the/} $source
    lassign [longreport $dir $source] status output text
    list $status [string match "*ota cell at tt and x_ss_hot_low. The loop bench runs at 1.08 V*" $text] \
        [lmap line [lsearch -all -inline [split $text \n] "| x_ss_hot_low |*"] {string trim [lindex [split $line |] 2]}] \
        [lsort [glob -tails -directory $dir/plotdata *]]
} -result {0 1 {0 {gain (dB)} {UGF (MHz)} {PM (deg)} {offset (mV)} {idd (uA)}} {tt x_ss_hot_low}}

# Runs at a crossing or a supply other than the source's are refused
foreach {case crossing vdd edit message} {
    corner x_sf_hot_high 1.08 {s/x_sf_hot_high at 1.08 V, the/x_sf_cold_high at 1.08 V, the/}
        "*/loop/loop/x_sf_hot_high_cload_10p_vdd_1.08_sample_1 is a run at x_sf_hot_high at 1.08 V, but make mc-long runs tt and the worst crossing of */crossing.md, x_sf_cold_high at 1.08 V"
    supply x_sf_hot_high 1.2 {}
        "*/x_sf_hot_high/offset/x_sf_hot_high_cload_10p_vdd_1.2_sample_1 is a run at x_sf_hot_high at 1.2 V, but make mc-long runs tt and the worst crossing of */crossing.md, x_sf_hot_high at 1.08 V"
    stray x_sf_cold_high 1.08 {}
        "*/loop/loop/x_sf_cold_high_cload_10p_vdd_1.08_sample_1 is a run at x_sf_cold_high at 1.08 V, but make mc-long runs tt and the worst crossing of */crossing.md, x_sf_hot_high at 1.08 V"
} {
    test study-long-disagree-$case "a run that disagrees with the source's worst crossing fails and writes no report: $case" -body {
        set dir [longtree long-disagree-$case {} $crossing $vdd 2]
        set source $dir/crossing.md
        file copy tests/cases/crossings_worst.md $source
        if {$edit ne {}} {
            exec sed -i $edit $source
        }
        lassign [longreport $dir $source] status output text
        list $status [string match $message $output] $text [file exists $dir/plotdata]
    } -result {1 1 {} 0}
}

test study-long-no-source {a run without its crossing study's report fails and writes no report} -body {
    set dir [longtree long-no-source {} x_sf_hot_high 1.08 2]
    lassign [longreport $dir $dir/crossings.md] status output text
    list $status [string match "*/crossings.md is missing; make crossings writes it" $output] $text
} -result {1 1 {}}

# The committed long Monte Carlo stands at the committed study's crossing
test study-long-doc {doc/mc_long.md reports tt and the worst crossing of doc/crossings.md} -body {
    set corners {}
    foreach line [split [studytext doc/mc_long.md] \n] {
        if {[regexp {^\| (\S+) \| \d+ \| \d+ \| \d+ \| \d+ of } $line - corner]} {
            lappend corners $corner
        }
    }
    set corners
} -result [list tt [lindex [study crossing doc/crossings.md] 1 0]]

# 25 failing samples of 500 leave 0.95, 26 leave 0.948
foreach {case count expected} {25 25 {475 of 500 (0.950) met} 26 26 {474 of 500 (0.948) missed}} {
    test study-long-yield-$case "$count failing samples of 500 against the 0.95 yield" -body {
        set changes {}
        for {set k 1} {$k <= $count} {incr k} {
            dict set changes loop/tt_cload_10p_vdd_1.08_sample_[expr {$k * 7}] {pass 0 ugf_mhz 1.9}
        }
        lassign [longreport [longtree long-yield-$case $changes]] status output text
        set line [lsearch -inline [split $text \n] "| tt |*"]
        set cells [lmap cell [split $line |] {string trim $cell}]
        list $status [lindex $cells 3] [lindex $cells 5] [lindex [split [lindex $cells 6] ,] 0]
    } -result [list 0 $count [lrange $expected 0 3] [lindex $expected 4]]
}

# Offsets of plus and minus a, alternately, have a sigma of a sqrt(500/499)
foreach {case sigma expected} {under 2.49 met over 2.51 missed} {
    test study-long-offset-$case "an offset sigma of $sigma mV against the 2.5 mV row" -body {
        set a [format %.9g [expr {$sigma * sqrt(499.0 / 500)}]]
        set changes {}
        for {set k 1} {$k <= 500} {incr k} {
            dict set changes offset/tt_cload_10p_sample_$k [list vos_mv [expr {$k % 2 ? $a : -$a}]]
        }
        lassign [longreport [longtree long-offset-$case $changes]] status output text
        set line [lsearch -inline [split $text \n] "| tt | offset (mV) |*"]
        set cells [lmap cell [split $line |] {string trim $cell}]
        list $status [lindex $cells 6] [lindex $cells 7]
    } -result [list 0 [format %.3f $sigma] "sigma at most 2.5, $expected"]
}

foreach {order low high} {one 3 7 two 7 3} {
    test study-long-least-$order "the least and greatest gain whichever sample holds them, order $order" -body {
        set changes [dict create \
            loop/x_sf_hot_high_cload_10p_vdd_1.08_sample_$low {gain_db 66.5} \
            loop/x_sf_hot_high_cload_10p_vdd_1.08_sample_$high {gain_db 73.5}]
        lassign [longreport [longtree long-least-$order $changes]] status output text
        set line [lsearch -inline [split $text \n] "| x_sf_hot_high | gain (dB) |*"]
        set cells [lmap cell [split $line |] {string trim $cell}]
        list $status [lindex $cells 3] [lindex $cells 4]
    } -result {0 66.500 73.500}
}

test study-long-short {a corner one offset sample short fails and writes no report} -body {
    set dir [longtree long-short {}]
    file delete -force $dir/x_sf_hot_high/offset/x_sf_hot_high_cload_10p_vdd_1.08_sample_500
    lassign [longreport $dir] status output text
    list $status [string match "*no run folder *x_sf_hot_high_cload_10p_vdd_1.08_sample_500 of 500 samples" $output] $text
} -result {1 1 {}}

test study-long-draw {the datasheet's gnuplot scripts draw both corners' histograms of 500 samples without a word} -body {
    set dir [longtree long-draw {}]
    lassign [longreport $dir] status output text
    set drawn [list $status]
    foreach corner {tt x_sf_hot_high} {
        set out [file join $dir pictures $corner]
        file mkdir $out
        foreach plot {offset gain} {
            set said [exec gnuplot -e "data='$dir/plotdata/$corner'; out='$out'" doc/plots/$plot.gp 2>@1]
            lappend drawn $corner $plot [expr {[file size $out/$plot.png] > 1000}] $said
        }
    }
    set drawn
} -result {0 tt offset 1 {} tt gain 1 {} x_sf_hot_high offset 1 {} x_sf_hot_high gain 1 {}}

test study-usage {an unknown action is refused} -body {
    lindex [study report] 0
} -result 1
