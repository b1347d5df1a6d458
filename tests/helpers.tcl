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
