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

# Rows of group indices on an nx by ny array, bottom row first. Units pair
# off point-symmetrically about the centre and each group takes whole pairs,
# spread over the distance order, so every group's centroid is the centre.
# An odd group takes the centre unit of an odd array.
proc lp::centroidgrid {nx ny counts} {
    set pairs {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set k [expr {$j * $nx + $i}]
            set partner [expr {$nx * $ny - 1 - $k}]
            if {$k < $partner} {
                set d [expr {($i - ($nx - 1) / 2.0) ** 2 + ($j - ($ny - 1) / 2.0) ** 2}]
                lappend pairs [list $d $k $partner]
            } elseif {$k == $partner} {
                set centre $k
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set order [centroid [lmap c $counts {expr {2 * ($c / 2)}}]]
    set half [lrange $order 0 [expr {[llength $pairs] - 1}]]
    set cells [lrepeat [expr {$nx * $ny}] {}]
    foreach pair $pairs group $half {
        lassign $pair - a b
        lset cells $a $group
        lset cells $b $group
    }
    foreach c $counts k [range [llength $counts]] {
        if {$c % 2} {
            lset cells $centre $k
        }
    }
    set rows {}
    for {set j 0} {$j < $ny} {incr j} {
        lappend rows [lrange $cells [expr {$j * $nx}] [expr {$j * $nx + $nx - 1}]]
    }
    return $rows
}
