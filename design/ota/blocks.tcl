# The OTA's block cells, built by make in Magic. Device sizes and nets are
# those of design/ota/ota.spice.

if {[catch {
    source prims/load.tcl

    # INPUT PAIR
    # Four rows of ten fingers keep the middle of each row within the
    # latch-up reach of the ring's n-tap, which two rows of 18 fingers break.
    lp::pair ota_pair -style centroid -rows 4 -device pfet_01v8_lvt -w 25 -l 2 -fingers 16 \
        -nets {da x1 ga inn db x2 gb inp tail tail}

    # PMOS MIRROR AND START-UP PMOS
    # A tap strip after every second mirror row keeps the inner rows within
    # the latch-up reach of an n-tap.
    set mirror [lp::mirrorpart -device pfet_01v8_lvt -w 5.25 -l 4 -units 2 -ratio {5 16 1 1} -rows 8 \
        -drains {vbp tail out vbn rb} -source vdd -taps 2]
    set startup [lp::rowpart -device pfet_01v8_lvt -w 0.42 -l 10 \
        -fingers {{dummy vdd} {msu1 vss} {msu1 vss} {msu1 vss} {msu1 vss} {dummy vdd}} \
        -sd {vdd vdd sua su sub vdd vdd} -topgate vss -top {vdd} -bottom {su} -inner {sua sub} \
        -source vdd -bulk vdd]
    lp::block ota_pmos -ring nwell -net vdd -columns [list [list $mirror $startup]] \
        -ports {vbp tail out vbn rb su vss vdd}

    # NMOS DEVICES
    # Two columns that share no net but vss: the signal path and the
    # replica's diodes on the left, the reference, the start-up and the
    # replica's current source on the right.
    set signal [list \
        [lp::mirrorpart -device nfet_01v8_lvt -w 2.35 -l 2.5 -units 2 -ratio 1 -drains {x1 x2} -source vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 12 -l 2 -units 2 -name m6 -gate x2 -drain out -source vss -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 2 -l 2 -units 1 -name mr3 -gate ra -drain ra -source vss -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 10 -l 2 -units 2 -name mro -gate rb -drain rb -source ra -bulk vss]]
    set reference [list \
        [lp::unitpart -device nfet_01v8_lvt -w 5 -l 2 -units 1 -name mn1 -gate vbn -drain vbn -source vss -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 10 -l 2 -units 4 -name mn2 -gate vbn -drain vbp -source ns -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 4 -l 1 -units 1 -name msu3 -gate vbn -drain su -source vss -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 2 -l 1 -units 1 -name msu2 -gate su -drain vbp -source vbn -bulk vss] \
        [lp::unitpart -device nfet_01v8_lvt -w 2.5 -l 2 -units 1 -name mrs -gate vbn -drain vcm -source vss -bulk vss]]
    lp::block ota_nmos -ring ptap -net vss -columns [list $signal $reference] \
        -ports {x1 x2 out ra rb vbn vbp ns su vcm vss}

    # REPLICA PMOS
    # mr1 sits in a well of its own on rb
    lp::block ota_replica -ring nwell -net rb -ports {vcm rb} -columns [list [list \
        [lp::unitpart -device pfet_01v8_lvt -w 12 -l 2 -units 1 -name mr1 -gate vcm -drain vcm -source rb -bulk rb]]]

    # RESISTORS AND MILLER CAPACITOR
    lp::resarray ota_res -width 0.35 -length 7.9 -units {8 2} -nets {r1a ns r1b vss r2a x2 r2b nz}
    lp::mimarray ota_cc -nx 2 -ny 2 -size 17.5 -ratio 1 -dummies 1 -nets {top nz bottom out}
} message]} {
    puts stderr "design/ota/blocks.tcl: $message"
    exit 1
}
exit 0
