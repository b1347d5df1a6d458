namespace import -force tcltest::*

set plotcases tests/cases/plots

proc plottext {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# A string replaced in a copied fixture file, which must hold it
proc plotedit {path from to} {
    set text [plottext $path]
    if {[string first $from $text] < 0} {
        error "$path holds no $from"
    }
    set out [open $path w]
    puts -nonewline $out [string map [list $from $to] $text]
    close $out
}

# doc/plots/collect.py on a copy of the fixture run tree after an edit, which
# names the copy $spec: its exit status, what it printed and the files it wrote
proc collectplots {name {edit {}}} {
    set dir [file join $lp::build plots $name]
    file delete -force $dir
    file mkdir $dir
    set spec [file join $dir spec]
    file copy $::plotcases/spec $spec
    apply [list spec $edit] $spec
    set out [file join $dir data]
    set status 0
    if {[catch {exec python3 doc/plots/collect.py $::plotcases/limits.toml $spec $out 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set written [lsort [glob -nocomplain -tails -directory $out *]]
    return [list $status $output $written]
}

# The collector on the fixture tree itself, so that each file names it as its source
proc collectfixture {} {
    set out [file join $lp::build plots fixture]
    file delete -force $out
    exec python3 doc/plots/collect.py $::plotcases/limits.toml $::plotcases/spec $out 2>@1
    return $out
}

test plots-collect {every file the collector writes matches the hand-checked one} -body {
    set out [collectfixture]
    set expected [lsort [glob -tails -directory $plotcases/expected *]]
    set differ {}
    foreach name $expected {
        if {[plottext [file join $out $name]] ne [plottext [file join $plotcases/expected $name]]} {
            lappend differ $name
        }
    }
    list [expr {[lsort [glob -tails -directory $out *]] eq $expected}] $differ
} -result {1 {}}

# The fixture's second row lies above the first in one sample, below it in
# another and equal in the third, so neither the greatest nor the least passes
test plots-gain-first-row {a sample's gain is the loop gain of the first row} -body {
    set out [collectfixture]
    list [plottext $out/gain_tt.dat] [plottext $out/gain_ss_hot.dat]
} -result [list "# Written by doc/plots/collect.py from tests/cases/plots/spec\n# sample gain_db\n1 72.6\n2 72.5\n3 72.8\n" \
    "# Written by doc/plots/collect.py from tests/cases/plots/spec\n# sample gain_db\n1 72.4\n2 72.9\n3 72.2\n"]

# At tt the output is 302 mV at the rising edge and 501 mV at the falling one
test plots-step-from-edges {each edge's curve starts at the edge, less the output there} -body {
    set out [collectfixture]
    plottext $out/step_tt.dat
} -result "# Written by doc/plots/collect.py from tests/cases/plots/spec\n# time_us output_mv\n-0.1 0\n0 0\n0.1 48\n1 196\n1.9 199\n1.99 199\n\n\n-0.1 0\n-0.01 0\n0 0\n0.1 -41\n1 -196\n1.99 -199\n"

test plots-missing-run {a corner without its run folder fails and writes nothing} -body {
    lassign [collectplots missing-run {file delete -force $spec/loop/ss_hot_cload_10p}] status output written
    list $status [string match "*no run folder *ss_hot_cload_10p" $output] $written
} -result {1 1 {}}

test plots-missing-file {a run folder without its data file fails} -body {
    lassign [collectplots missing-file {file delete $spec/slew/tt_cload_10p/step.txt}] status output written
    list $status [string match "*step.txt is missing" $output] $written
} -result {1 1 {}}

test plots-missing-column {a data file without the column we read fails} -body {
    lassign [collectplots missing-column {plotedit $spec/offset/tt_cload_10p_sample_2/offset.txt vos_mv vos}] status output written
    list $status [string match "*offset.txt has no column vos_mv" $output] $written
} -result {1 1 {}}

test plots-garbled-number {a number that does not parse fails} -body {
    lassign [collectplots garbled-number {plotedit $spec/loop/tt_cload_10p/bode.txt 6.9900000000e+01 6.99000O0000e+01}] status output written
    list $status [string match "*bode.txt line 3: not a number*" $output] $written
} -result {1 1 {}}

test plots-not-finite {a number that is not finite fails} -body {
    lassign [collectplots not-finite {plotedit $spec/slew/ss_hot_cload_10p/step.txt 4.7000000000e-01 nan}] status output written
    list $status [string match "*step.txt line 11: not a finite number*" $output] $written
} -result {1 1 {}}

test plots-short-line {a line with a field missing fails} -body {
    lassign [collectplots short-line {plotedit $spec/loop/ss_hot_cload_10p/bode.txt " -2.8500000000e+02" ""}] status output written
    list $status [string match "*bode.txt line 5: 2 fields under 3 names" $output] $written
} -result {1 1 {}}

test plots-gain-one-short {a corner one sample short of the row's count at 1.08 V fails} -body {
    lassign [collectplots gain-one-short {file delete -force $spec/loop/ss_hot_cload_10p_vdd_1.08_sample_3}] status output written
    list $status [string match "*no run folder *ss_hot_cload_10p_vdd_1.08_sample_3, row yield_1v08 says 3 samples" $output] $written
} -result {1 1 {}}

test plots-offset-one-short {the offset one sample short of the row's count fails} -body {
    lassign [collectplots offset-one-short {file delete -force $spec/offset/tt_cload_10p_sample_1}] status output written
    list $status [string match "*tt_cload_10p_sample_1, row offset_sigma says 3 samples" $output] $written
} -result {1 1 {}}

test plots-offset-one-over {a sample beyond the row's count fails} -body {
    lassign [collectplots offset-one-over {file copy $spec/offset/tt_cload_10p_sample_3 $spec/offset/tt_cload_10p_sample_4}] status output written
    list $status [string match "*tt_cload_10p_sample_4 is beyond the 3 samples of row offset_sigma" $output] $written
} -result {1 1 {}}

test plots-step-short {a step run that ends before the last edge's span fails} -body {
    lassign [collectplots step-short {
        plotedit $spec/slew/tt_cload_10p/step.txt "  4.4900000000e-06  3.0000000000e-01  3.0200000000e-01 \n" ""
        plotedit $spec/slew/tt_cload_10p/step.txt "  4.5000000000e-06  3.0000000000e-01  3.0200000000e-01 \n" ""
    }] status output written
    list $status [string match "*step.txt ends at 3.5 us, before 4.49 us" $output] $written
} -result {1 1 {}}

test plots-step-flat {an input that does not step fails} -body {
    lassign [collectplots step-flat {plotedit $spec/slew/tt_cload_10p/step.txt 5.0000000000e-01 3.0000000000e-01}] status output written
    list $status [string match "*step.txt: the input does not step up once and back down" $output] $written
} -result {1 1 {}}

test plots-step-down-first {an input that steps down before it steps up fails} -body {
    lassign [collectplots step-down-first {
        plotedit $spec/slew/tt_cload_10p/step.txt 3.0000000000e-01 7.0000000000e-01
    }] status output written
    list $status [string match "*step.txt: the input does not step up once and back down" $output] $written
} -result {1 1 {}}

# GNUPLOT
test plots-draw {gnuplot draws each plot from the collected fixture without a word} -body {
    set data [collectfixture]
    set out [file join $lp::build plots pictures]
    file delete -force $out
    file mkdir $out
    set drawn {}
    foreach plot {bode step offset gain} {
        set said [exec gnuplot -e "data='$data'; out='$out'" doc/plots/$plot.gp 2>@1]
        set path [file join $out $plot.png]
        set in [open $path rb]
        set magic [read $in 8]
        close $in
        lappend drawn $plot [expr {[file size $path] > 1000}] [expr {$magic eq "\x89PNG\r\n\x1a\n"}] $said
    }
    set drawn
} -result {bode 1 1 {} step 1 1 {} offset 1 1 {} gain 1 1 {}}

test plots-draw-missing {gnuplot fails on a data folder without its limits} -body {
    set data [file join $lp::build plots empty]
    file delete -force $data
    file mkdir $data
    list [catch {exec gnuplot -e "data='$data'; out='$data'" doc/plots/bode.gp 2>@1}] [file exists $data/bode.png]
} -result {1 0}
