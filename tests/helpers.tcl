# Helpers shared by the test files, sourced by tests/all.tcl

# The error text of a generator call, or "none" when it draws
proc refusal {args} {
    if {[catch {uplevel 1 $args} message options]} {
        if {[dict get $options -errorcode] ne {LP INPUT}} {
            return "not an input error: $message"
        }
        return $message
    }
    return none
}

# Whether a cell of that name is in memory, and its files under the build
# folder
proc leftover {name} {
    set files [glob -nocomplain $lp::build/*/$name.*]
    return [list [expr {[cellname list exists $name] ne "0"}] $files]
}

# A refused call's message, and whether the cell of that name and its files
# were left behind
proc refused {name args} {
    list [uplevel 1 [list refusal {*}$args]] {*}[leftover $name]
}

# The kit's KLayout deck, front and back end, on build/gds/TOP.gds: each
# finding as CELL:RULE, once. A missing or cut-short report is an error.
proc deckitems {top} {
    set gds [file normalize $lp::build/gds/$top.gds]
    set report [file rootname $gds].xml
    file delete $report
    exec klayout -b -r $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=$gds -rd top_cell=$top -rd report=$report -rd feol=true -rd beol=true -rd thr=1 2>@1
    if {![file readable $report]} {
        error "the KLayout deck wrote no report $report"
    }
    set in [open $report]
    set xml [read $in]
    close $in
    if {![string match *</report-database>* $xml]} {
        error "the KLayout report $report is cut short"
    }
    set items {}
    foreach {- rule cell} [regexp -all -inline {<category>'([^']+)'</category>\s*<cell>([^<]+)</cell>} $xml] {
        lappend items $cell:$rule
    }
    if {[llength $items] != [regexp -all {<item>} $xml]} {
        error "the KLayout report $report has items that name no rule or cell"
    }
    return [lsort -unique $items]
}
