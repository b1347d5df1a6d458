# Rule values in nm, named as in the sky130 design rule manual, and met1.7,
# the least metal1 hole, in nm2. Magic's tech file and the kit's KLayout deck
# decide what is legal; these are the values the generators draw to.

namespace eval lp {
    variable grid 5
    variable kit sky130
    variable rule
    array set rule {
        diff/tap.1      150
        diff/tap.3      270
        diff/tap.8      180
        diff/tap.10     180
        poly.2          210
        poly.4          75
        poly.8          130
        licon.1         170
        licon.2         170
        licon.5a        40
        licon.5c        60
        licon.7         120
        licon.8         50
        licon.8a        80
        licon.9         235
        licon.11        55
        li.1            170
        li.3            170
        li.5            80
        mcon.1          170
        mcon.2          190
        met1.2          140
        met1.4          30
        met1.5          60
        met1.7          140000
        via.1a          260
        via.5a          30
        met2.2          140
        nwell.1         840
        nwell.2a        1270
        nsd.1           380
        psd.1           380
    }

    # The kit's Magic tech file writes each tap's implant 125 nm around it
    # into GDS and closes implant gaps up to 370 nm (grow and shrink by
    # 185 nm). A wider gap under nsd.1 or psd.1 stays and breaks the rule.
    variable implant {enclosure 125 closed 370}

    # Most of each count a generator takes (doc/primitives.md gives the reasons)
    variable most
    array set most {
        pair.fingers        64
        pair.rows           8
        mirror.units        16
        mirror.ratio        64
        mirror.outputs      16
        mirror.rows         16
        mirror.total        128
        unitpart.units      64
        rowpart.fingers     130
        block.fingers       1024
        mimarray.nx         16
        mimarray.ny         16
        resarray.strips     128
        resarray.resistors  16
        resarray.total      256
    }

    # Devices: Magic layers (the gate is saved under another name) and the L
    # and W range in nm. L spans the bins of the kit's continuous models
    # (largest bin ends at 20.2 um). W is per finger; the models reach
    # 1010 um, but we draw no finger over 100 um.
    variable device
    array set device {
        pfet_01v8_lvt {gate pfetlvt saved pmoslvt diff pdiff contact pdiffc tap nsubdiff tapcontact nsubdiffcont well nwell lmin 350 lmax 20200 wmin 420 wmax 100000}
        nfet_01v8_lvt {gate nfetlvt saved nmoslvt diff ndiff contact ndiffc tap psubdiff tapcontact psubdiffcont well {} lmin 150 lmax 20200 wmin 420 wmax 100000}
    }

    # Derived pitches of the row
    variable track 340
    variable trackspace 200
    variable strap 270
    variable buspitch 500
    variable at {0 0}

    # Pitch of the contacts on a tap strip between rows (lp::tapstrip)
    variable tappitch 5000
}

proc lp::r {name} {
    variable rule
    return $rule($name)
}

proc lp::most {name} {
    variable most
    return $most($name)
}

# Microns as Magic takes them, from integer nm
proc lp::u {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}


# A plain decimal number. Tcl would also take nan, inf and hex, and would read
# a whole number with a leading zero, such as 010, as octal.
proc lp::decimal {value} {
    return [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# INPUT CHECKS

proc lp::fail {who message} {
    return -code error -errorcode {LP INPUT} "$who: $message"
}

proc lp::check_kit {who name} {
    variable kit
    if {$name ne $kit} {
        fail $who "-kit $name is not a kit lieprim draws for (only $kit)"
    }
    if {[info commands ::magic::tech] ne "" && ![string match sky130* [magic::tech name]]} {
        fail $who "Magic has tech [magic::tech name] loaded, not sky130A"
    }
}

proc lp::check_name {who name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $who "cell name '$name' is not a letter followed by letters, digits and underscores"
    }
}

proc lp::check_net {who option name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $who "$option '$name' is not a net name, a letter followed by letters, digits and underscores"
    }
}

# The net of each port after -nets {port net ...}, as a dict in port order.
# Ports in joined may take the net of port ring, because the generator joins
# them to it. No other two ports may share a net. Nets are compared without
# case, as SPICE reads them, and none may take the name of an inner node.
proc lp::check_nets {who ports value {inner {}} {ring {}} {joined {}}} {
    check_list $who -nets $value
    if {[llength $value] % 2} {
        fail $who "-nets {$value} does not give each port a net"
    }
    set nets {}
    foreach port $ports {
        dict set nets $port $port
    }
    set renamed {}
    foreach {port net} $value {
        if {$port ni $ports} {
            fail $who "-nets names $port, which is not a port ($ports)"
        }
        if {$port in $renamed} {
            fail $who "-nets renames $port twice"
        }
        lappend renamed $port
        check_net $who -nets $net
        dict set nets $port $net
    }

    # SHARED NETS
    set owners {}
    dict for {port net} $nets {
        dict lappend owners [string tolower $net] $port
    }
    set lower [lmap node $inner {string tolower $node}]
    dict for {key group} $owners {
        if {$key in $lower} {
            fail $who "-nets puts [lindex $group 0] on [dict get $nets [lindex $group 0]], the name of an inner node"
        }
        if {[llength $group] < 2} {
            continue
        }
        set others [lsearch -all -inline -not -exact $group $ring]
        set ok [expr {$ring in $group}]
        foreach port $others {
            if {$port ni $joined || [dict get $nets $port] ne [dict get $nets $ring]} {
                set ok 0
            }
        }
        if {!$ok} {
            lassign $group first second
            fail $who "-nets puts $first and $second on one net [dict get $nets $first]"
        }
    }
    return $nets
}

proc lp::check_device {who name} {
    variable device
    if {![info exists device($name)]} {
        fail $who "-device $name is not one of [lsort [array names device]]"
    }
}

# A size in um: a number, positive, on the 5 nm grid; returns nm
proc lp::check_size {who option value} {
    variable grid
    if {![lp::decimal $value]} {
        fail $who "$option $value is not a number"
    }
    if {$value <= 0} {
        fail $who "$option $value is not positive"
    }
    set nm [expr {$value * 1000.0}]
    if {abs($nm - $grid * round($nm / $grid)) > 1e-6} {
        fail $who "$option $value is off the $grid nm grid"
    }
    return [expr {$grid * round($nm / $grid)}]
}

# A coordinate in um: a number on the 5 nm grid; returns nm
proc lp::check_coordinate {who option value} {
    variable grid
    if {![lp::decimal $value]} {
        fail $who "$option $value is not a number"
    }
    set nm [expr {$value * 1000.0}]
    if {abs($nm - $grid * round($nm / $grid)) > 1e-6} {
        fail $who "$option $value is off the $grid nm grid"
    }
    return [expr {$grid * round($nm / $grid)}]
}

proc lp::check_range {who option devname kind nm} {
    variable device
    set limits $device($devname)
    set lo [dict get $limits ${kind}min]
    set hi [dict get $limits ${kind}max]
    if {$nm < $lo || $nm > $hi} {
        fail $who "$option [expr {$nm / 1000.0}] is outside the $devname range [expr {$lo / 1000.0}] to [expr {$hi / 1000.0}] um"
    }
}

# The device, W and L of a transistor generator; returns {W L} in nm
proc lp::check_devsize {who devname w l} {
    check_device $who $devname
    set W [check_size $who -w $w]
    set L [check_size $who -l $l]
    check_range $who -w $devname w $W
    check_range $who -l $devname l $L
    return [list $W $L]
}

# A count in plain decimal digits. Tcl's own integer test takes hex, 0o and
# 0b forms, signs and spaces, and reads 010 as octal 8.
proc lp::check_count {who option value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail $who "$option $value is not a whole number of at least 1"
    }
    return $value
}

# A count, plain digits after lp::check_count, no larger than most. Tcl
# compares whole numbers of any length exactly, so a huge count is refused
# rather than wrapped.
proc lp::check_most {who option value most what} {
    if {$value > $most} {
        fail $who "$option $value is over $most, $what"
    }
    return $value
}

# A value that Tcl must read as a list, such as a list of counts
proc lp::check_list {who option value} {
    if {[catch {llength $value}]} {
        fail $who "$option {$value} is not a list"
    }
    return $value
}

# Options as a dict, refusing unknown ones
proc lp::options {who defaults arguments} {
    if {[llength $arguments] % 2} {
        fail $who "options come in pairs: $arguments"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail $who "unknown option $key (known: [dict keys $defaults])"
        }
        dict set result $key $value
    }
    return $result
}

proc lp::range {n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result $i
    }
    return $result
}

# Paint a box in nm, offset by the origin of the part being drawn
proc lp::P {layer x0 y0 x1 y1} {
    variable at
    lassign $at dx dy
    box values [u [expr {$x0 + $dx}]] [u [expr {$y0 + $dy}]] [u [expr {$x1 + $dx}]] [u [expr {$y1 + $dy}]]
    magic::paint $layer
}
