# Failing cases kept in are rows lieprim:miss:NAME of signoff/pending

namespace eval verdict {}

# Names of the listed misses in the text of a pending file
proc verdict::listed {text} {
    set names {}
    foreach line [split $text \n] {
        if {![string match lieprim:miss:* $line]} {
            continue
        }
        if {![regexp {^lieprim:miss:(\S+)\s+\S} $line -> name]} {
            error "pending row without a name and a reason: $line"
        }
        if {$name ne "*"} {
            lappend names $name
        }
    }
    return $names
}

# Lines to print and the exit code, from the failed cases and the listed misses
proc verdict::judge {failures listed} {
    set lines {}
    set code 0
    foreach name $failures {
        if {$name in $listed} {
            lappend lines "listed miss: $name"
        } else {
            set code 1
        }
    }
    foreach name $listed {
        if {$name ni $failures} {
            lappend lines "lieprim:miss:$name is listed but did not fail; drop its row"
            set code 1
        }
    }
    return [list $lines $code]
}
