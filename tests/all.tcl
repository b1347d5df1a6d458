# Run inside Magic: make test
package require tcltest

proc main {} {
    global failures
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    uplevel #0 {source prims/load.tcl}

    # Generators under test write here, not into build/
    set lp::build [file join $root build test]
    file delete -force $lp::build

    # Listed misses: failing cases kept in, one row lieprim:miss:NAME each
    set listed {}
    if {[file readable signoff/pending]} {
        set in [open signoff/pending]
        foreach line [split [read $in] \n] {
            if {[regexp {^lieprim:miss:([^\s*]+)\s} $line -> name]} {
                lappend listed $name
            }
        }
        close $in
    }

    # Record each failing case by name
    set failures {}
    rename tcltest::test tcltest::plain_test
    proc tcltest::test {name args} {
        set before $tcltest::numTests(Failed)
        uplevel 1 [list tcltest::plain_test $name {*}$args]
        if {$tcltest::numTests(Failed) > $before} {
            lappend ::failures $name
        }
    }

    tcltest::configure -verbose {error} -singleproc 1
    foreach file [lsort [glob tests/*.test]] {
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "ERROR $file: $message"
            lappend failures $file
            incr tcltest::numTests(Failed)
        }
    }

    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    set unlisted {}
    foreach name $failures {
        if {$name in $listed} {
            puts "listed miss: $name"
        } else {
            lappend unlisted $name
        }
    }
    foreach name $listed {
        if {$name ni $failures} {
            puts "lieprim:miss:$name is listed but did not fail; drop its row"
            lappend unlisted $name
        }
    }
    if {$tcltest::numTests(Skipped) > 0} {
        puts "skipped: $tcltest::numTests(Skipped)"
        lappend unlisted skipped
    }
    puts "$passed passed, $failed failed"
    return [expr {[llength $unlisted] > 0}]
}

if {[catch main status]} {
    puts "ERROR $status"
    puts "0 passed, 1 failed"
    exit 1
}
exit $status
