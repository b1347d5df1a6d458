# A contacted substrate or well tap strip with its metal1 track, above y0.

proc lp::tap {devname net x0 x1 y0} {
    variable device
    variable track
    variable at {0 0}
    set layers $device($devname)
    set enclosure [r licon.7]
    set contact [r licon.1]
    set height [expr {$contact + 2 * $enclosure}]
    set cy0 [expr {$y0 + $enclosure}]
    set cy1 [expr {$cy0 + $contact}]
    P [dict get $layers tap] $x0 $y0 $x1 [expr {$y0 + $height}]
    P [dict get $layers tapcontact] [expr {$x0 + $enclosure}] $cy0 [expr {$x1 - $enclosure}] $cy1
    P locali [expr {$x0 + $enclosure - [r li.5]}] $cy0 [expr {$x1 - $enclosure + [r li.5]}] $cy1
    P mcon [expr {$x0 + $enclosure}] $cy0 [expr {$x1 - $enclosure}] $cy1
    set yc [expr {($cy0 + $cy1) / 2}]
    return [list $net [expr {$x0 + $enclosure - [r met1.5]}] $x1 \
        [expr {$yc - $track / 2}] [expr {$yc + $track / 2}]]
}
