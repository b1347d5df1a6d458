#!/usr/bin/env tclsh
# Usage: tclsh check/placement.tcl ?-spice FOLDER? RECORD ...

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
# A record as a dict: cell, devices (each a dict), rings ({type boxes} each),
# arrays ({box devices} each)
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
    set outlines {}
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
            array {
                if {[llength $line] != 2} {
                    error "$path line $number not understood: $line"
                }
                set box [lindex $line 1]
                numbers $path $number $box 4
                lassign $box x0 y0 x1 y1
                if {$x1 < $x0 || $y1 < $y0} {
                    error "$path line $number has an inverted array box: $line"
                }
                lappend outlines $number $box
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
    set arrays [arrays $path $outlines $devices]
    return [dict create cell $cell devices $devices rings $rings arrays $arrays]
}

# Each device in the array whose box holds its centre. Without array lines
# the record is one array of every device.
proc placement::arrays {path outlines devices} {
    if {![llength $outlines]} {
        return [list [dict create box {} devices $devices]]
    }
    set members {}
    foreach device $devices {
        lassign [dict get $device box] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set holders {}
        foreach {number box} $outlines {
            lassign $box ax0 ay0 ax1 ay1
            if {$x >= $ax0 && $x <= $ax1 && $y >= $ay0 && $y <= $ay1} {
                lappend holders $number
            }
        }
        set name [dict get $device name]
        if {![llength $holders]} {
            error "$path: device $name lies in no array"
        }
        if {[llength $holders] > 1} {
            error "$path: device $name lies in the arrays of lines [join [lrange $holders 0 end-1] {, }] and [lindex $holders end]"
        }
        dict lappend members [lindex $holders 0] $device
    }
    set arrays {}
    foreach {number box} $outlines {
        if {![dict exists $members $number]} {
            error "$path line $number has an array that holds no device: array {$box}"
        }
        lappend arrays [dict create box $box devices [dict get $members $number]]
    }
    return $arrays
}

# Each kind of device: its record keys, the key of its box, and its two main
# terminals with their names in messages
namespace eval placement {}
set placement::kinds {
    mos {keys {gate w l d g s b} box gate ends {d s} words {drain source}}
    cap {keys {body w l top bottom} box body ends {top bottom} words {top bottom}}
    res {keys {body w l plus minus b} box body ends {plus minus} words {plus minus}}
    diode {keys {body w l anode cathode} box body ends {anode cathode} words {anode cathode}}
}

proc placement::kind {type} {
    switch -glob -- $type {
        nfet_* - pfet_* {return mos}
        cap_* {return cap}
        res_* {return res}
        diode_* {return diode}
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

# Active devices joined through any main net but the common one and the
# supplies form the groups: a pair side, a mirror branch, a capacitor, a
# resistor's series chain. Chains that end on a supply stay apart. Returns
# each group as {label devices}, where the label is the group's nets but the
# common one that appear once (a chain's ends), or else all of them.
proc placement::members {devices} {
    variable supplies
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
            if {$net eq $common || $net in $supplies} continue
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
    set result {}
    dict for {key list} $members {
        set tally {}
        foreach device $list {
            foreach net [dict get $device ends] {
                if {$net ne $common} {
                    dict incr tally $net
                }
            }
        }
        set once [lsort [lmap {net c} $tally {expr {$c == 1 ? $net : [continue]}}]]
        set label [join [expr {[llength $once] ? $once : [lsort [dict keys $tally]]}] /]
        lappend result $label $list
    }
    return $result
}

# Each group's weighted centre, by label
proc placement::groups {devices} {
    set centres {}
    foreach {label list} [members $devices] {
        set sw 0.0
        set sx 0.0
        set sy 0.0
        foreach device $list {
            lassign [dict get $device box] x0 y0 x1 y1
            set w [dict get $device weight]
            set sw [expr {$sw + $w}]
            set sx [expr {$sx + $w * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $w * ($y0 + $y1) / 2.0}]
        }
        dict set centres $label [list [expr {$sx / $sw}] [expr {$sy / $sw}]]
    }
    return $centres
}

# The worst pair of groups as {offset a b dx dy}, or nothing with fewer than
# two groups
proc placement::worst {centres} {
    set keys [lsort [dict keys $centres]]
    set worst {}
    foreach a $keys {
        foreach b $keys {
            if {[string compare $a $b] >= 0} {
                continue
            }
            lassign [dict get $centres $a] ax ay
            lassign [dict get $centres $b] bx by
            set offset [expr {max(abs($ax - $bx), abs($ay - $by))}]
            if {![llength $worst] || $offset > [lindex $worst 0]} {
                set worst [list $offset $a $b [expr {$ax - $bx}] [expr {$ay - $by}]]
            }
        }
    }
    return $worst
}

# Devices that the matching rules judge. A protection diode matches nothing
# and has no dummies.
proc placement::matched {devices} {
    return [lmap device $devices {expr {[dict get $device kind] eq "diode" ? [continue] : $device}}]
}

# {ok text}: in every array, every pair of groups within the tolerance in x
# and in y
proc placement::centroid {record} {
    variable tolerance
    set cell [dict get $record cell]
    set arrays [lmap array [dict get $record arrays] {
        set devices [matched [dict get $array devices]]
        expr {[llength $devices] ? [dict replace $array devices $devices] : [continue]}
    }]
    if {![llength $arrays]} {
        return [list 1 "PASS $cell matching: diodes only, nothing to match"]
    }
    set several [expr {[llength $arrays] > 1}]
    set compared 0
    set worst {}
    set box {}
    foreach array $arrays {
        set centres [groups [dict get $array devices]]
        set pair [worst $centres]
        if {![llength $pair]} {
            continue
        }
        incr compared
        if {![llength $worst] || [lindex $pair 0] > [lindex $worst 0]} {
            set worst $pair
            set box [dict get $array box]
        }
    }
    if {!$compared} {
        if {$several} {
            return [list 1 "PASS $cell matching: [llength $arrays] arrays, none with two groups to compare"]
        }
        return [list 1 "PASS $cell matching: [dict size $centres] group, nothing to compare"]
    }
    lassign $worst offset a b dx dy
    set figures [format "%s and %s apart by %.4f um in x and %.4f um in y" $a $b [expr {abs($dx)}] [expr {abs($dy)}]]
    if {$offset > $tolerance + 1e-9} {
        set where [expr {$several ? " in array {$box}" : ""}]
        return [list 0 "FAIL $cell: centroid mismatch$where, groups $figures, over $tolerance um"]
    }
    if {$several} {
        set arrays [expr {$compared == 1 ? "1 array" : "$compared arrays"}]
        return [list 1 "PASS $cell matching: $arrays with groups to compare, worst groups $figures"]
    }
    return [list 1 "PASS $cell matching: worst groups $figures"]
}

# DUMMIES
# The nets a dummy may sit on besides a supply: the common net, or else both
# nets of MOS fingers all in parallel whose bulk is on neither. Without bias
# the source of such fingers can't be told from the drain, so either passes.
proc placement::dummynets {devices} {
    set common [common $devices]
    if {$common ne ""} {
        return [list $common]
    }
    set shared {}
    set bulks {}
    foreach device $devices {
        if {[shorted $device]} {
            continue
        }
        set nets [lsort [dict get $device ends]]
        if {[dict get $device kind] ne "mos" || ([llength $shared] && $nets ne $shared)} {
            return {}
        }
        set shared $nets
        lappend bulks [dict get $device b]
    }
    set bulks [lsort -unique $bulks]
    if {[llength $bulks] == 1 && [lindex $bulks 0] ni $shared} {
        return $shared
    }
    return {}
}

# A row is the devices of one array whose boxes span the same y; each row
# must end in a dummy whose main terminals sit on a supply or on a net the
# array allows, and a MOS dummy must be off.
proc placement::dummies {record} {
    variable supplies
    set cell [dict get $record cell]
    set arrays [lmap array [dict get $record arrays] {
        set devices [matched [dict get $array devices]]
        expr {[llength $devices] ? [dict replace $array devices $devices] : [continue]}
    }]
    if {![llength $arrays]} {
        return [list 1 "PASS $cell dummies: diodes only, no row that needs them"]
    }
    set several [expr {[llength $arrays] > 1}]
    set problems {}
    set count 0
    foreach array $arrays {
        set devices [dict get $array devices]
        set nets [dummynets $devices]
        set rows {}
        foreach device $devices {
            lassign [dict get $device box] x0 y0 x1 y1
            dict lappend rows [format "%.3f %.3f" $y0 $y1] $device
        }
        set where [expr {$several ? "array {[dict get $array box]} row" : "row"}]
        foreach key [lsort -real -index 0 [dict keys $rows]] {
            set row [lsort -real -command {apply {{a b} {
                expr {[lindex [dict get $a box] 0] < [lindex [dict get $b box] 0] ? -1 : 1}
            }}} [dict get $rows $key]]
            foreach end {left right} device [list [lindex $row 0] [lindex $row end]] {
                set why [dummy $device $nets $supplies]
                if {$why ne ""} {
                    lappend problems "$where at y [lindex $key 0] [dict get $device name] on the $end: $why"
                }
            }
        }
        incr count [dict size $rows]
    }
    if {[llength $problems]} {
        return [list 0 "FAIL $cell: dummy missing, [join $problems {; }]"]
    }
    if {$several} {
        return [list 1 "PASS $cell dummies: all $count rows of [llength $arrays] arrays end in dummies on their array's nets or a supply"]
    }
    set on [expr {[llength $nets] ? "[join $nets {, }] or a supply" : "a supply"}]
    return [list 1 "PASS $cell dummies: [expr {$count == 1 ? "the row ends" : "all $count rows end"}] in dummies on $on"]
}

# Empty when the device is a dummy as the rule asks, else the reason
proc placement::dummy {device nets supplies} {
    variable kinds
    lassign [dict get $device ends] net other
    lassign [dict get $kinds [dict get $device kind] words] first second
    if {$net ne $other} {
        return "$first $net and $second $other differ"
    }
    if {$net ni $nets && $net ni $supplies} {
        if {![llength $nets]} {
            return "$first and $second on $net, not a supply, and the devices share no common net"
        }
        return "$first and $second on $net, neither a supply nor [join $nets { nor }]"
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

# GROUPS
# The groups of a record hold together when they are the branches that the
# cell's emitted subcircuit names. The record is read from the finished cell
# and the subcircuit is what the generator meant to draw, so the one is
# judged against the other.

# The emitted subcircuit of a cell as a dict: ports, and devices, each a dict
# of name, branch (the instance name's stem: ref of xref_2), kind and ends.
# A missing file, or a line that is no subcircuit, device or comment, fails.
proc placement::subcircuit {path cell} {
    if {![file isfile $path]} {
        error "subcircuit $path is missing"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    set ports {}
    set devices {}
    set names {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt" && $state eq "before"} {
            if {[lindex $words 1] ne $cell} {
                error "$path line $number is not the subcircuit $cell: $line"
            }
            set ports [lrange $words 2 end]
            if {[llength [lsort -unique $ports]] != [llength $ports]} {
                error "$path line $number names a port twice: $line"
            }
            set state inside
        } elseif {$word eq ".ends" && $state eq "inside" && [lrange $words 1 end] in [list {} [list $cell]]} {
            set state after
        } elseif {[string match x* $word] && $state eq "inside"} {
            set name [lindex $words 0]
            if {![regexp {^x(.+)_[1-9][0-9]*$} $name -> branch]} {
                error "$path line $number has an instance not named xBRANCH_N: $line"
            }
            if {$name in $names} {
                error "$path line $number repeats the instance $name"
            }
            lappend names $name
            set at [lsearch -regexp $words {^sky130_fd_pr__}]
            set kind [expr {$at > 0 ? [kind [string range [lindex $words $at] 14 end]] : ""}]
            if {$kind eq ""} {
                error "$path line $number has no device model that the checker knows: $line"
            }
            set count [dict get {mos 4 cap 2 res 3 diode 2} $kind]
            if {$at != 1 + $count} {
                error "$path line $number is not $count nets and a model: $line"
            }
            foreach parameter [lrange $words $at+1 end] {
                if {![regexp {^[a-z]+=(.*)$} $parameter -> value] || ![decimal $value]} {
                    error "$path line $number has a parameter that is no key=number: $line"
                }
            }
            set nets [lrange $words 1 $count]
            set ends [expr {$kind eq "mos" ? [lmap k {0 2} {lindex $nets $k}] : [lrange $nets 0 1]}]
            lappend devices [dict create name $name branch $branch kind $kind ends $ends]
        } else {
            error "$path line $number not understood: $line"
        }
    }
    if {$state eq "before"} {
        error "subcircuit $path holds no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "subcircuit $path has no .ends $cell"
    }
    return [dict create ports $ports devices $devices]
}

# The ports that a set of devices reach through their main terminals, as a
# name such as in/vss
proc placement::reach {devices ports} {
    set nets {}
    foreach device $devices {
        foreach net [dict get $device ends] {
            if {$net in $ports} {
                lappend nets $net
            }
        }
    }
    set nets [lsort -unique $nets]
    return [expr {[llength $nets] ? [join $nets /] : "no port"}]
}

# Empty when resistor units form one series chain, every unit joined end to
# end and the chain with two ends; else the reason
proc placement::chain {devices} {
    set tally {}
    foreach device $devices {
        foreach net [dict get $device ends] {
            dict incr tally $net
        }
    }
    set reasons {}
    foreach net [lsort [dict keys $tally]] {
        set c [dict get $tally $net]
        if {$c > 2} {
            lappend reasons "$net joins $c unit ends"
        }
    }
    set ends [llength [lmap {net c} $tally {expr {$c == 1 ? $net : [continue]}}]]
    if {$ends != 2} {
        lappend reasons "the group has [expr {$ends ? $ends : "no"}] [expr {$ends == 1 ? "end" : "ends"}]"
    }
    return [and $reasons]
}

# {ok text}: the record's groups, found array by array, reach the ports that
# the subcircuit's branches reach, with as many devices each, and every group
# of resistors is one chain with two ends. Groups, and branches, that reach
# the same ports are counted together.
proc placement::together {record sub} {
    set cell [dict get $record cell]
    set ports [dict get $sub ports]
    set problems {}
    set found {}
    set chains 0
    foreach array [dict get $record arrays] {
        # Diodes are grouped apart from the matched devices. Taken with them,
        # a diode would leave a pair no common net and join its two sides.
        set devices [dict get $array devices]
        set diodes [lmap device $devices {expr {[dict get $device kind] eq "diode" ? $device : [continue]}}]
        set groups [concat [lsort -stride 2 -index 0 [members [matched $devices]]] \
            [lsort -stride 2 -index 0 [members $diodes]]]
        foreach {label list} $groups {
            dict incr found [reach $list $ports] [llength $list]
            if {[lsearch -not -exact [lmap d $list {dict get $d kind}] res] >= 0} {
                continue
            }
            incr chains
            set why [chain $list]
            if {$why ne ""} {
                lappend problems "resistor group $label is no chain with two ends: $why"
            }
        }
    }
    set branches {}
    set named {}
    foreach device [dict get $sub devices] {
        lassign [dict get $device ends] a b
        if {$a ne $b} {
            dict lappend named [dict get $device branch] $device
        }
    }
    dict for {branch list} $named {
        dict incr branches [reach $list $ports] [llength $list]
    }
    set extra {}
    set wanted {}
    foreach key [lsort [dict keys $found]] {
        set n [dict get $found $key]
        if {![dict exists $branches $key] || [dict get $branches $key] != $n} {
            lappend extra [counted $key $n]
        }
    }
    foreach key [lsort [dict keys $branches]] {
        set n [dict get $branches $key]
        if {![dict exists $found $key] || [dict get $found $key] != $n} {
            lappend wanted [counted $key $n]
        }
    }
    set problems [lsort $problems]
    if {[llength $extra] && [llength $wanted]} {
        lappend problems "the record has groups on [and $extra] where the subcircuit's branches are on [and $wanted]"
    } elseif {[llength $extra]} {
        lappend problems "the record has groups on [and $extra], which no branch of the subcircuit is on"
    } elseif {[llength $wanted]} {
        lappend problems "the subcircuit's branches on [and $wanted] are no group of the record"
    }
    if {[llength $problems]} {
        return [list 0 "FAIL $cell: groups broken, [join $problems {; }]"]
    }
    set list [lmap key [lsort [dict keys $found]] {counted $key [dict get $found $key]}]
    set text "PASS $cell groups: [expr {[llength $list] ? [and $list] : "no group"}] as in the subcircuit"
    if {$chains} {
        append text ", [expr {$chains == 1 ? "the resistor group a chain" : "each resistor group a chain"}] with two ends"
    }
    return [list 1 $text]
}

# A group's ports and its device count, as in/vss (2 devices)
proc placement::counted {key n} {
    return "$key ([expr {$n == 1 ? "1 device" : "$n devices"}])"
}

# Items joined as in a sentence: a, b and c
proc placement::and {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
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
# Verdict lines for one record, and whether all passed. The subcircuit of
# cell C is spice/C.spice beside the record's folder, or C.spice in the
# folder given.
proc placement::check {path {folder ""}} {
    if {[catch {read $path} record]} {
        return [list 0 [list "FAIL $path: $record"]]
    }
    set verdicts [rings $record]
    if {[llength [dict get $record devices]]} {
        set cell [dict get $record cell]
        if {$folder eq ""} {
            set folder [file join [file dirname [file dirname $path]] spice]
        }
        if {[catch {subcircuit [file join $folder $cell.spice] $cell} sub]} {
            lappend verdicts [list 0 "FAIL $cell: $sub"]
        } else {
            lappend verdicts [together $record $sub]
        }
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

# Arguments: ?-spice FOLDER? RECORD ...
proc placement::main {paths} {
    set folder ""
    if {[lindex $paths 0] eq "-spice"} {
        if {[llength $paths] < 2} {
            puts "FAIL -spice names no folder"
            return 1
        }
        set folder [lindex $paths 1]
        set paths [lrange $paths 2 end]
    }
    if {![llength $paths]} {
        puts "FAIL no record given"
        return 1
    }
    set status 0
    foreach path $paths {
        lassign [check $path $folder] ok lines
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
