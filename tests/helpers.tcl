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
