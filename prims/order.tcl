# Unit orders of the matched primitives

# ABBA repeated over n units, ending where n does
proc lp::abba {n} {
    set order ""
    for {set i 0} {$i < $n} {incr i} {
        append order [string index ABBA [expr {$i % 4}]]
    }
    return $order
}

# A palindromic order of group indices with counts(k) members each: half of
# each group spread evenly on each side, the one odd member in the middle
proc lp::centroid {counts} {
    set keyed {}
    set middle {}
    foreach c $counts k [range [llength $counts]] {
        set half [expr {$c / 2}]
        for {set i 0} {$i < $half} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $half}] $k]
        }
        if {$c % 2} {
            set middle $k
        }
    }
    set left {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend left [lindex $item 1]
    }
    return [concat $left $middle [lreverse $left]]
}
