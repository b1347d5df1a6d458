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

    uplevel #0 {source tests/helpers.tcl}

    # Listed misses
    source tests/verdict.tcl
    set in [open signoff/pending]
    set listed [verdict::listed [read $in]]
    close $in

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
    lassign [verdict::judge $failures $listed] lines status
    foreach line $lines {
        puts $line
    }
    if {$tcltest::numTests(Skipped) > 0} {
        puts "skipped: $tcltest::numTests(Skipped)"
        set status 1
    }
    puts "$passed passed, $failed failed"
    return $status
}

if {[catch main status]} {
    puts "ERROR $status"
    puts "0 passed, 1 failed"
    exit 1
}
exit $status
