#!/usr/bin/env tclsh
# Usage: tclsh check/placement.tcl RECORD ...

namespace eval placement {
    variable tolerance 0.005
    variable supplies {vdd vss}
}

# A plain decimal number. Tcl would also take nan, inf and hex, and would read
# a whole number with a leading zero, such as 010, as octal.
proc placement::decimal {value} {
    return [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# READING
# A record as a dict: cell, devices (each a dict), rings ({type boxes} each)
proc placement::read {path} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    set cell {}
    set devices {}
    set rings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} word]} {
            error "$path line $number is not a Tcl list: $line"
        }
        switch -- $word {
            cell {
                if {[llength $line] != 2 || $cell ne ""} {
                    error "$path line $number not understood: $line"
                }
                set cell [lindex $line 1]
            }
            device {
                lappend devices [device $path $number $line]
            }
            ring {
                if {[llength $line] != 3 || [lindex $line 1] ni {ptap nwell}} {
                    error "$path line $number not understood: $line"
                }
                set boxes [lindex $line 2]
                foreach box $boxes {
                    numbers $path $number $box 4
                }
                if {![llength $boxes]} {
                    error "$path line $number has a ring with no rectangle"
                }
                lappend rings [list [lindex $line 1] $boxes]
            }
            default {
                error "$path line $number not understood: $line"
            }
        }
    }
    if {$cell eq ""} {
        error "record $path is empty or has no cell line"
    }
    if {![llength $devices] && ![llength $rings]} {
        error "record $path holds neither a device nor a ring"
    }
    return [dict create cell $cell devices $devices rings $rings]
}

# Each kind of device: its record keys, the key of its box, and its two main
# terminals with their names in messages
namespace eval placement {}
set placement::kinds {
    mos {keys {gate w l d g s b} box gate ends {d s} words {drain source}}
    cap {keys {body w l top bottom} box body ends {top bottom} words {top bottom}}
    res {keys {body w l plus minus b} box body ends {plus minus} words {plus minus}}
}

proc placement::kind {type} {
    switch -glob -- $type {
        nfet_* - pfet_* {return mos}
        cap_* {return cap}
        res_* {return res}
    }
    return ""
}

# A device line as a dict: name, type, kind, box, w, l, ends (the two main
# nets), weight, and the terminal nets by their record keys
proc placement::device {path number line} {
    variable kinds
    set kind [kind [lindex $line 2]]
    if {$kind eq ""} {
        error "$path line $number has a device type it does not know: $line"
    }
    dict with kinds $kind {}
    if {[llength $line] != 3 + 2 * [llength $keys]} {
        error "$path line $number not understood: $line"
    }
    set fields [dict create name [lindex $line 1] type [lindex $line 2] kind $kind]
    foreach {key value} [lrange $line 3 end] {
        if {$key ni $keys || [dict exists $fields $key]} {
            error "$path line $number not understood: $line"
        }
        dict set fields $key $value
    }
    numbers $path $number [dict get $fields $box] 4
    numbers $path $number [list [dict get $fields w] [dict get $fields l]] 2
    if {[dict get $fields w] <= 0 || [dict get $fields l] <= 0} {
        error "$path line $number has a device of no size: $line"
    }
    dict set fields box [dict get $fields $box]
    dict set fields ends [list [dict get $fields [lindex $ends 0]] [dict get $fields [lindex $ends 1]]]
    set w [dict get $fields w]
    dict set fields weight [expr {$kind eq "mos" ? $w : $w * [dict get $fields l]}]
    return $fields
}

proc placement::numbers {path number values count} {
    if {[llength $values] != $count} {
        error "$path line $number: {$values} is not $count numbers"
    }
    foreach v $values {
        if {![placement::decimal $v]} {
            error "$path line $number: $v is not a number"
        }
    }
}

# MATCHING
# A dummy has both main terminals on one net
proc placement::shorted {device} {
    lassign [dict get $device ends] a b
    return [expr {$a eq $b}]
}

# The net that a main terminal of every active device is on (the tail of a
# pair, the source rail of a mirror, the shared bottom plate), or none.
# Devices all in parallel share both nets. Then the bottom plate of a
# capacitor is the common net, and of a MOS device the terminal on its bulk,
# since Magic names drain and source by position, not by bias.
proc placement::common {devices} {
    set shared {}
    set first 1
    set sides {}
    foreach device $devices {
        if {[shorted $device]} {
            continue
        }
        set nets [lsort -unique [dict get $device ends]]
        if {$first} {
            set shared $nets
            set first 0
        } else {
            set shared [lmap net $shared {expr {$net in $nets ? $net : [continue]}}]
        }
        switch -- [dict get $device kind] {
            cap {lappend sides [dict get $device bottom]}
            mos {lappend sides [dict get $device b]}
            default {lappend sides ""}
        }
    }
    if {[llength $shared] == 1} {
        return [lindex $shared 0]
    }

    # Parallel devices: one side, the same for all
    set sides [lsort -unique $sides]
    if {[llength $shared] == 2 && [llength $sides] == 1 && [lindex $sides 0] in $shared} {
        return [lindex $sides 0]
    }
    return ""
}

# Active devices joined through any main net but the common one form the
# groups: a pair side, a mirror branch, a capacitor, a resistor's series
# chain. A group is named by its nets that appear once (a chain's ends), or
# else by all its nets. Returns each group's weighted centre.
proc placement::groups {devices} {
    set common [common $devices]
    set active [lsearch -all -inline -not [lmap d $devices {expr {[shorted $d] ? "" : $d}}] {}]
    set group {}
    set n [llength $active]
    for {set i 0} {$i < $n} {incr i} {
        lappend group $i
    }
    set root [list apply {{group i} {
        while {[lindex $group $i] != $i} {
            set i [lindex $group $i]
        }
        return $i
    }}]
    set owner {}
    for {set i 0} {$i < $n} {incr i} {
        foreach net [dict get [lindex $active $i] ends] {
            if {$net eq $common} continue
            if {[dict exists $owner $net]} {
                set a [{*}$root $group $i]
                set b [{*}$root $group [dict get $owner $net]]
                lset group $a $b
            } else {
                dict set owner $net $i
            }
        }
    }
    set members {}
    for {set i 0} {$i < $n} {incr i} {
        dict lappend members [{*}$root $group $i] [lindex $active $i]
    }
    set centres {}
    dict for {key list} $members {
        set tally {}
        set sw 0.0
        set sx 0.0
        set sy 0.0
        foreach device $list {
            foreach net [dict get $device ends] {
                if {$net ne $common} {
                    dict incr tally $net
                }
            }
            lassign [dict get $device box] x0 y0 x1 y1
            set w [dict get $device weight]
            set sw [expr {$sw + $w}]
            set sx [expr {$sx + $w * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $w * ($y0 + $y1) / 2.0}]
        }
        set once [lsort [lmap {net c} $tally {expr {$c == 1 ? $net : [continue]}}]]
        set label [join [expr {[llength $once] ? $once : [lsort [dict keys $tally]]}] /]
        dict set centres $label [list [expr {$sx / $sw}] [expr {$sy / $sw}]]
    }
    return $centres
}

# {ok text}: every pair of groups within the tolerance in x and in y
proc placement::centroid {record} {
    variable tolerance
    set cell [dict get $record cell]
    set centres [groups [dict get $record devices]]
    set keys [lsort [dict keys $centres]]
    if {[llength $keys] < 2} {
        return [list 1 "PASS $cell matching: [llength $keys] group, nothing to compare"]
    }
    set worst -1
    set pair {}
    foreach a $keys {
        foreach b $keys {
            if {[string compare $a $b] >= 0} {
                continue
            }
            lassign [dict get $centres $a] ax ay
            lassign [dict get $centres $b] bx by
            set offset [expr {max(abs($ax - $bx), abs($ay - $by))}]
            if {$offset > $worst} {
                set worst $offset
                set pair [list $a $b [expr {$ax - $bx}] [expr {$ay - $by}]]
            }
        }
    }
    lassign $pair a b dx dy
    set figures [format "%s and %s apart by %.4f um in x and %.4f um in y" $a $b [expr {abs($dx)}] [expr {abs($dy)}]]
    if {$worst > $tolerance + 1e-9} {
        return [list 0 "FAIL $cell: centroid mismatch, groups $figures, over $tolerance um"]
    }
    return [list 1 "PASS $cell matching: worst groups $figures"]
}

# DUMMIES
# A row is the devices whose boxes span the same y; each row must end in a
# dummy whose main terminals sit on a supply or on the common net, and a MOS
# dummy must be off.
proc placement::dummies {record} {
    variable supplies
    set cell [dict get $record cell]
    set devices [dict get $record devices]
    set common [common $devices]
    set rows {}
    foreach device $devices {
        lassign [dict get $device box] x0 y0 x1 y1
        dict lappend rows [format "%.3f %.3f" $y0 $y1] $device
    }
    set problems {}
    foreach key [lsort -real -index 0 [dict keys $rows]] {
        set row [lsort -real -command {apply {{a b} {
            expr {[lindex [dict get $a box] 0] < [lindex [dict get $b box] 0] ? -1 : 1}
        }}} [dict get $rows $key]]
        foreach end {left right} device [list [lindex $row 0] [lindex $row end]] {
            set why [dummy $device $common $supplies]
            if {$why ne ""} {
                lappend problems "row at y [lindex $key 0] [dict get $device name] on the $end: $why"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 "FAIL $cell: dummy missing, [join $problems {; }]"]
    }
    set count [dict size $rows]
    return [list 1 "PASS $cell dummies: [expr {$count == 1 ? "the row ends" : "all $count rows end"}] in dummies on [expr {$common eq "" ? "a supply" : "$common or a supply"}]"]
}

# Empty when the device is a dummy as the rule asks, else the reason
proc placement::dummy {device common supplies} {
    variable kinds
    lassign [dict get $device ends] net other
    lassign [dict get $kinds [dict get $device kind] words] first second
    if {$net ne $other} {
        return "$first $net and $second $other differ"
    }
    if {$net ne $common && $net ni $supplies} {
        if {$common eq ""} {
            return "$first and $second on $net, not a supply, and the devices share no common net"
        }
        return "$first and $second on $net, neither a supply nor $common"
    }
    if {[dict get $device kind] ne "mos"} {
        return ""
    }
    set gate [dict get $device g]
    set off [expr {[string match pfet* [dict get $device type]] ? "vdd" : "vss"}]
    if {$gate ne $net && $gate ne $off} {
        return "gate on $gate holds it neither to its source nor to $off"
    }
    return ""
}

# RINGS
# Closed when a flood from outside the bounding box leaves an uncovered
# cell of the compressed grid unreached.
proc placement::closed {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs [expr {round($x0 * 1000)}] [expr {round($x1 * 1000)}]
        lappend ys [expr {round($y0 * 1000)}] [expr {round($y1 * 1000)}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set covered {}
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                if {$cx > $x0 * 1000 && $cx < $x1 * 1000 && $cy > $y0 * 1000 && $cy < $y1 * 1000} {
                    dict set covered $i,$j 1
                    break
                }
            }
        }
    }
    set reached [dict create 0,0 1]
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[dict exists $reached $a,$b] || [dict exists $covered $a,$b]} continue
            dict set reached $a,$b 1
            lappend stack [list $a $b]
        }
    }
    return [expr {$nx * $ny - [dict size $covered] - [dict size $reached] > 0}]
}

proc placement::rings {record} {
    set cell [dict get $record cell]
    set result {}
    foreach ring [dict get $record rings] {
        lassign $ring type boxes
        if {[closed $boxes]} {
            lappend result [list 1 "PASS $cell $type guard: [llength $boxes] rectangles enclose an inside"]
        } else {
            lappend result [list 0 "FAIL $cell: ring open, the $type taps leave no enclosed inside"]
        }
    }
    return $result
}

# MAIN
# Verdict lines for one record, and whether all passed
proc placement::check {path} {
    if {[catch {read $path} record]} {
        return [list 0 [list "FAIL $path: $record"]]
    }
    set verdicts [rings $record]
    if {[llength [dict get $record devices]]} {
        lappend verdicts [centroid $record] [dummies $record]
    }
    set ok 1
    set lines {}
    foreach verdict $verdicts {
        lassign $verdict pass text
        set ok [expr {$ok && $pass}]
        lappend lines $text
    }
    return [list $ok $lines]
}

proc placement::main {paths} {
    if {![llength $paths]} {
        puts "FAIL no record given"
        return 1
    }
    set status 0
    foreach path $paths {
        lassign [check $path] ok lines
        foreach line $lines {
            puts $line
        }
        if {!$ok} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [placement::main $argv]
}
