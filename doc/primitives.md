# Primitives

The transistor primitives draw MOS devices on one shared diffusion strip, so
that interleaved devices share their source and drain columns, inside a guard
ring. They paint layers directly and call no kit device procedure. Every
instance writes its layout (`build/mag/NAME.mag`, then `build/gds/NAME.gds`),
its subcircuit (`build/spice/NAME.spice`, one device line per finger, dummies
included) and its placement record (`build/records/NAME.rec`).

## Row

`lp::row` draws the strip. Fingers sit at a pitch of L + 0.28 um, with a
0.17 um contact column between each pair of gates. A finger reaches a poly
strap above the strip or one below, according to its gate net. Each column
runs up or down in local interconnect to a metal1 rail on the side that lists
its net. The two end fingers are dummies. The left one ties its gate to the
outer column above the strip and the right one below it, where no gate strap
passes. A net listed with `-inner` joins two fingers in series through the
diffusion alone. It has no column and no rail, and may not sit on an outer
column.

`lp::finish` then adds one metal2 column per port at the right of the rows,
each with the port's label, and a guard ring 0.3 um outside rows and columns.
NMOS rows get a p-tap ring, PMOS rows an n-well ring in a well that covers the
whole cell. The ring carries the bulk net, and its top and bottom sides are
that net's tracks to the bus.

## Guard ring

    lp::ring NAME -type ptap|nwell -box {x0 y0 x1 y1} -net vss

The ring is a closed loop of tap diffusion 0.41 um wide outside the box, with
contact and mcon strips, local interconnect and a metal1 strap. The strips of
the left and right sides stop a cut spacing short of the top and bottom ones.
An n-well ring has its own well, at least 0.84 um wide under the loop. A hole
in that well narrower than the 1.27 um well spacing is filled. The box is
given lower left corner first, and one with x1 below x0 or y1 below y0 is
refused as inverted. The net defaults to vss for a p-tap ring and vdd for an
n-well ring, and is the cell's one port, labelled on the metal1 strap.

We refuse, before drawing, a box whose ring breaks a rule on its inner holes.
The least box is 0.305 um square, set by the metal1 hole.

| hole | size against the box | rule | least box |
|---|---|---|---|
| tap diffusion | the box | diff/tap.3, spacing 0.27 um | 0.27 um each way |
| metal1 | 0.035 um larger on each side | met1.7, hole area 0.14 um2 | 0.305 um square, or 0.27 by 0.345 um |
| p or n implant | 0.125 um smaller on each side | psd.1 or nsd.1, spacing 0.38 um | no side of 0.625 um |

The metal1 strap is 0.34 um wide and centred on the 0.41 um tap, so a box of
0.275 by 0.325 um, wider than the tap spacing, leaves a metal1 hole of
0.136 um2. The kit's KLayout deck (`sky130A_mr.drc`, rule m1.7) fails it,
and Magic's drc(full) passes it. A hole of exactly 0.14 um2, around a box of
0.28 by 0.33 um, passes both.

Magic writes the implant 0.125 um around the tap into GDS and closes implant
gaps up to 0.37 um wide. A side of 0.625 um leaves a gap of 0.375 um, which
the KLayout deck fails as psdm.1 or nsdm.1 and Magic, which does not check
implants, passes. No other side on the 5 nm grid leaves such a gap.

The other holes need nothing more. The local interconnect hole is the box
plus 0.04 um a side and the contact holes the box plus 0.12 um a side, above
their spacings li.3, licon.2 and mcon.2 for any box of 0.27 um, and neither
deck has a hole area rule for them. The n-well ring's well hole is filled
when narrower than nwell.2a, and nwell.6 applies only under deep n-well. We
drew rings of both types around boxes from 0.27 to 2 um square, 0.27 to
2 um by 5 um and 5 um by 0.27 to 2 um in 5 nm steps, once and outside CI,
and the KLayout deck with its front-end and back-end rules found m1.7 on
the holes under 0.14 um2, psdm.1 and nsdm.1 at 0.625 um, and nothing else.
In `make test`, `tests/ring.test` runs the deck on the rings around the
least boxes, which must pass, and on a loop drawn by `lp::loop` around the
0.275 by 0.325 um box, which must fail m1.7 alone.

The rings of `lp::finish`, `lp::block` and `lp::resarray` enclose rows,
buses or strips with a gap of 0.3 um or more on each side, so their boxes
are several um across and far above these limits.

## Protection diode

    lp::diode NAME -type pw2nd|pd2nw -w 6 -l 6 -net in -rail vss

A protection diode is one contacted diffusion plate, W by L um, inside the
guard ring that ties its other side. The plate carries contacts from
0.06 um inside its edge, local interconnect, mcon and a metal1 plate of its
own size, which holds the label of `-net`. The ring of `lp::guard` stands
0.3 um outside the plate, with the label of `-rail` on its top strap.

| type | model | plate | ring | anode | cathode |
|---|---|---|---|---|---|
| pw2nd | diode_pw2nd_05v5 | n+ in the substrate | p-tap, rail vss by default | rail | net |
| pd2nw | diode_pd2nw_05v5 | p+ in an n-well | n-well, rail vdd by default, its well under the plate as well | net | rail |

W and L run from 0.29 um to 100 um. The least plate holds one 0.17 um
contact with the 0.06 um diffusion enclosure of rule licon.5c on each side.
We refuse a net and a rail that are one net, compared without case, since
the diode would be shorted. In `tests/diode.test` the kit's KLayout deck
finds nothing on plates of 0.29 and 6 um square of either type.

The subcircuit holds one instance with the plate's area and perimeter, and
the record one diode line with the plate as its body.

    xd_1 vss in sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
    device d1 diode_pw2nd_05v5 body {0.000 0.000 6.000 6.000} w 6 l 6 anode vss cathode in

Magic gives a diode's area and perimeter but not its sides, so `lp::record`
takes W and L from the plate's rectangle in the saved layout. It refuses a
plate whose area or perimeter differ from that rectangle's, such as an L.

The placement checker's matching and dummy rules leave diodes out. A
protection diode is matched to nothing and stands alone in its ring, so it
has no group to centre and no row to end in dummies. Its groups are found
apart from the other devices of its array, because a diode beside a pair
would otherwise leave the pair no common net and join its two sides.

## Differential pair

    lp::pair NAME -style abba|centroid -device pfet_01v8_lvt -w 2 -l 1 -fingers 4 -rows 2

A unit is two fingers of one side around their drain, with the tail on both
outer columns. `-fingers` is the count a side and must be a multiple of 4.

| style | rows | order for 4 fingers a side |
|---|---|---|
| abba | one | dummy, A B B A (units), dummy |
| centroid | two, or `-rows` | A B over B A, each row with its dummies |

A centroid pair takes an even number of rows, each with an even share of the
units, and every row is the one above it swapped. More rows make a shorter
row, which a wide pair needs: the OTA's pair of 16 fingers of 25 um a side
breaks the latch-up rule LU.3 in two rows of 18 fingers, where the middle of
each row lies more than 15 um from the ring's n-tap, and passes in four.

| port | net |
|---|---|
| da, db | drains of sides A and B |
| ga, gb | gates of sides A and B (ga on the top strap, gb on the bottom one) |
| tail | common source, the dummies' gate, source and drain, and the n-well of a PMOS pair |
| vss | the substrate tap of an NMOS pair only |

## Ratioed mirror

    lp::mirror NAME -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio {4} -rows 1

The reference has `-units` units of two fingers and output k has `-units`
times its ratio. The units sit in a palindromic order, so every group's
centroid is the row's centre. At most one group may have an odd unit count,
which takes the middle. A 1:4 mirror is `out out ref out out`.

`-rows N` folds the units into N rows of equal length in 2-D common centroid,
for a ratio too long for one row. The units pair off point-symmetrically, row
r and column c with row N-1-r and column C-1-c, and each group takes whole
pairs in the order of distance from the centre, as in the MiM array
(`lp::centroidgrid` in `prims/order.tcl`). An odd group takes the centre unit,
so every group's centroid is the array's centre in x and in y. A 1:2:6 mirror
on 3 rows is `out2 out2 out2` over `out1 ref out1` over `out2 out2 out2`.
Every row has its own end dummies and the same rails, so the rows stack at
one pitch, and one ring and one port bus enclose them all. `-rows 1`, the
default, draws the one-row order above.

We refuse, before drawing:

- a row count that is not a whole number of at least 1 written in decimal
  digits (2.5, x, 0x2 and 010 are refused),
- a row count that does not divide the total unit count,
- for two rows or more, more than one group with an odd unit count, or an
  odd group when the total is even. The second can't arise, because an even
  total has an even number of odd groups.

The ring is the only tap, and Magic's latch-up rules want all n-diffusion
within 15 um of a p-tap (LU.2) and all p-diffusion within 15 um of an n-tap
(LU.3). A PMOS trial of 48 units of W 5.25 um and L 4 um passes lvs on 4, 6
and 8 rows, but its inner rows (2 of 4, 4 of 6, 6 of 8) fail LU.3 in the
columns more than 15 um from the ring's sides. An array of that size needs
tap strips between its rows.

| port | net |
|---|---|
| in | reference drain and every gate (diode connection) |
| out, or out1, out2 ... | output drains, one port for each ratio |
| vss or vdd | sources, dummies and the tap (vss for NMOS, vdd for PMOS) |

## MiM capacitor array

    lp::mimarray NAME -nx 4 -ny 2 -size 10 -ratio {1 3} -dummies 1

The array holds nx by ny square cap_mim_m3_1 units of `-size` um, 2 to 30 um,
at a pitch of the unit plus 1.5 um across and plus 4.5 um up. `-ratio` names
one or two capacitors and must divide the unit count. Units pair off
point-symmetrically about the centre and each capacitor takes whole pairs,
spread over the order of distance from the centre, so every centroid is the
centre of the array. An odd capacitor takes the centre unit of an odd array,
and any other odd count is refused. `-dummies 1` adds a ring of dummy units.
The placement checker wants every row to end in dummies, so an array drawn
with `-dummies 0` fails the check with "dummy missing".

All units share one metal3 bottom plate. Each unit's top contacts fill the
unit 0.3 um inside its edge, under a metal4 plate. A metal4 stub drops from
the plate into the channel below its row. Capacitor 1's stubs meet a metal4
bus there. Capacitor 2's stubs land on via4 under a metal5 bus over the same
channel, and a dummy's stub lands on via3 to the bottom plate. The buses join
a metal4 and a metal5 spine right of the array.

| port | net |
|---|---|
| top, or top1 and top2 | top plates (label on the metal4 or metal5 spine) |
| bottom | the shared bottom plate (label on metal3) |

## Resistor array

    lp::resarray NAME -width 0.35 -length 5 -units {2 4}

Strips of res_high_po of one kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)
stand side by side, 0.5 um apart, between poly contact heads 2.16 um long.
`-length` is the model's l, 1 to 100 um; Magic reports the drawn body plus
0.16 um, so the body is drawn 0.16 um shorter. `-units` gives each resistor's
strip count, for two or more resistors. The strips take a palindromic
common-centroid order with a dummy strip at each end. Each resistor's strips
join in series, top, bottom, top and so on, each join on its own metal2 track
in the channel above or below the strips, and each end runs on its track to
a port at the right. A p-tap ring ties the substrate to vss, and the dummies'
stubs run into its strap.

| port | net |
|---|---|
| r1a, r1b, r2a, r2b ... | the two ends of each resistor |
| vss | the ring, the substrate, the dummies and any end renamed to the ring's net |

## Block

    lp::block NAME -ring ptap|nwell -net vss -ports {...} -columns {{PART ...} ...}

A block puts unrelated devices in one guard ring, as the OTA's block cells
need. Each column is a list of parts stacked upward, and each part is one
matched array of rows:

| part | draws |
|---|---|
| `lp::mirrorpart -device -w -l -units -ratio -rows -drains {ref out...} -source -taps` | the rows of `lp::mirror`, with the reference drain and each output named |
| `lp::unitpart -device -w -l -units -name -gate -drain -source -bulk` | one device as units of two fingers around the drain, with a dummy on the source at each end |
| `lp::rowpart` with the options of `lp::row`, `-source` and `-bulk` | one row of any fingers, such as devices in series |

A tap strip of the ring's type runs across the column between two parts and,
inside a part, after every `-taps` rows, so that every diffusion stays within
the 15 um latch-up reach of a tap (rules LU.2 and LU.3). A strip carries
one contact every 5 um (`lp::tappitch`), where a ring carries them at the
least pitch. The strip only ties the well or the substrate, and a full row
of contacts made Magic's resistance extraction leave thousands of resistors
on vdd and vss of the OTA (doc/ota.md, Cost of a run). Each column has its
own metal2 bus on its right, so a net other than the ring's may sit in one
column only. The ring's net reaches each column's bus through the ring's top
and bottom sides. `-ports` names every net that has a track, the ring's net
among them, in the subcircuit's port order. The record gets one array line
for each part (see below).

## Placement record

`lp::record` writes the record of a saved cell from the cell itself. It runs
Magic's extraction on the cell and reads each device's type, W, L and
terminal nets from the `.ext` file. The gate box is the bounding box of the
touching gate rectangles of the saved `.mag` that hold the corner Magic gives
for the device. The tap rectangles of each ring come from the `.mag` as well.
Coordinates are in um.

    cell lp_pair_abba
    device m1 pfet_01v8_lvt gate {0.285 0.000 1.285 2.000} w 2 l 1 d tail g tail s tail b tail
    ring nwell {{-1.195 4.315 16.825 4.435} {-1.195 4.145 -1.075 4.315} ...}

A capacitor line has `body`, `top` and `bottom` in place of `gate` and the
MOS terminals, a resistor line `body`, `plus`, `minus` and `b`, and a diode
line `body`, `anode` and `cathode`. Magic finds no resistor in a cell still
in memory as drawn, so the record reads the saved cell back before it
extracts.

The record of a block cell that holds several unrelated devices has one
`array` line per matched array, written by the block's generator, with the
array's box in um like the device boxes.

    array {0.000 0.000 16.540 2.000}

A device belongs to the array whose box holds the centre of its own box.

## Placement checker

`check/placement.tcl` is a tclsh program that reads records and prints a
verdict line for each rule, ending non-zero on any failure. `make check` runs
it on every record under `build/records/`.

| rule | passes when | failure text |
|---|---|---|
| groups | the groups of all arrays reach the same ports, with as many devices, as the branches of the cell's emitted subcircuit, and the units of every resistor group form one series chain with two ends | groups broken |
| matching | in every array, the weighted centres of all groups agree within 0.005 um in x and in y | centroid mismatch |
| dummies | both ends of every row of an array hold a device whose two main terminals share a supply or the array's common net, and a MOS dummy's gate is on that net or on the supply that turns it off | dummy missing |
| guard | the union of a ring's tap rectangles encloses an inside that a flood from outside never reaches | ring open |

The checker knows MOS devices, MiM capacitors, poly resistors and diodes.
A device whose two main terminals (drain and source, top and bottom, or the
two ends) share a net is a dummy. The common net is the one that a main
terminal of every other device is on: the tail of a pair, the source rail of a
mirror, the bottom plate of a capacitor array. When all those devices are in
parallel, as in a one-capacitor array or the fingers of one transistor, both
of their nets qualify. The common net is then the bottom plate of the
capacitors, or the MOS terminal that sits on the bulk of every finger, since
Magic names drain and source by position. Parallel resistors and capacitors
that disagree on their bottom plate have no common net, and their dummies
must sit on a supply. Fingers with neither net on their bulk have none
either, and their dummies follow the relaxed rule below. The other devices
join into groups through any other shared net but a supply, which makes a
resistor's series strips one group and keeps apart two chains that end on
vss. MOS devices weigh by W, capacitors and resistors by W times L. A row is
the set of devices whose boxes span the same y. Diodes take no part in the
matching and dummy rules, and form groups among themselves (see Protection
diode).

The rules run on each array of a record by itself, with the array's own
common net and groups. A record without array lines is one array of every
device. The matching verdict is one line for the record, with the worst pair
of groups over all arrays, and an array of fewer than two groups has nothing
to compare. A record with several arrays names the array of a failure.

The relaxed rule covers an array whose active devices are MOS fingers all in
parallel with their bulk on neither of their two nets, such as MN2 of the
OTA's reference on vbp and ns with its bulk on vss. Without bias the source
can't be told from the drain, so a dummy on either of the two nets passes.

A branch of the subcircuit is the set of its instances of one stem (ref of
`xref_2`), dummies left out, and a group or branch is known by the ports its
drains and sources, plates or ends reach, such as in/vss. The checker reads
the subcircuit of cell C from `spice/C.spice` beside the record's folder
(`build/spice/` for `build/records/`), or from the folder given with
`-spice`.

A record that is missing, empty or has a line the checker can't parse fails
with its own message, which holds none of the four failure texts. So does a
record with array lines in which a device lies in no array or in two, or an
array box is inverted or holds no device, and so does a subcircuit that is
missing or garbled.

## Input checks

Each generator checks its inputs before it draws and stops with an error that
names the parameter. A size must be a positive number in plain decimal, on
the 5 nm grid. A count (fingers, units, ratio terms, array sides) must be
plain decimal digits of at least 1, with no sign, space, base prefix or
leading zero, because Tcl would read 0x8 as 8 and 010 as octal 8. L and
W must lie within the kit's continuous model bins.

| device | L (um) | W per finger (um) |
|---|---|---|
| pfet_01v8_lvt | 0.35 to 20.2 | 0.42 to 100 |
| nfet_01v8_lvt | 0.15 to 20.2 | 0.42 to 100 |

Every count has an upper bound, kept in `lp::most` in `prims/rules.tcl`. A
count past it is refused by name before anything is drawn or written, as in
"lp::pair: -fingers 100000 is over 64, the most fingers a side of a pair".
Each bound is several times what the OTA and the samples use, and leaves
room for the next release's rail clamp, thousands of um of W in rows, and
its instrumentation amplifier resistor array. Lists whose terms multiply,
such as a mirror's units and ratios, have a bound on the total as well.

| count | most | OTA and samples | why |
|---|---|---|---|
| `lp::pair -fingers`, a side | 64 | 16 | 6.4 mm of W a side at 100 um fingers, one row drawn in 0.5 s |
| `lp::pair -rows` | 8 | 4 | 64 fingers a side in 8 rows are 8 a row |
| mirror `-units` | 16 | 2 | 16 units at ratio 7 fill the 128 units of a mirror |
| each mirror `-ratio` term | 64 | 16 | four times the OTA's largest ratio |
| mirror outputs, the `-ratio` terms | 16 | 4 | four times the OTA's outputs |
| mirror `-rows`, and `lp::mirrorpart -taps` | 16 | 8 | twice the OTA's rows, and a tap spacing over the rows draws no strip |
| units of a mirror in all | 128 | 48 | 128 units of W 100 um and L 20.2 um in one row drawn in 2 s |
| `lp::unitpart -units` | 64 | 4 | 128 fingers in one row, 12.8 mm of W at 100 um fingers |
| `lp::rowpart` fingers | 130 | 6 | the row of the largest unit part |
| fingers of a block, dummies included | 1024 | 118 (ota_pmos) | room for the rail clamp beside other devices, and 1024 fingers of W 100 um and L 20.2 um drawn in 3 s |
| `lp::mimarray -nx` and `-ny` | 16 | 4 by 2 | 16 by 16 units of 30 um with the dummy ring, about 0.6 mm on a side, drawn in 3.4 to 4 s |
| each MiM `-ratio` term | 256 | 3 | a larger term divides no array of 16 by 16 or less |
| strips of one resistor | 128 | 8 | sixteen times ota_res's larger resistor |
| resistors of an array | 16 | 2 | eight times ota_res's two |
| strips of an array | 256 | 10 | 256 strips of 5.73 by 100 um drawn in 0.6 s |

The times are of single calls in Magic on this machine, while sign-off ran
on its cores. `lp::row` takes finger lists only from the generators and the
parts above, which bound them.

`lp::pair`, `lp::mimarray` and `lp::resarray` take `-nets {PORT NET ...}`,
which renames ports so that a block's cell carries the block's net names.
Labels, ports, the subcircuit and the record then use the new names, in the
primitive's port order. We refuse a list of odd length, a port the primitive
does not have, a port renamed twice, a net that is not a letter followed by
letters, digits and underscores, and two ports on one net. Nets are compared
without case, as SPICE reads them, and a resistor array also refuses the name
of one of its series nodes (r1_1 and so on). The one shared net we allow is a
resistor end on the ring's net, vss or its new name. The end's metal2 track
then runs left to a via on the ring's metal1, and the net keeps the ring's
one label and port. The OTA's `-nets {r1a ns r1b vss r2a x2 r2b nz vss vss}`
gives the ports ns, x2, nz and vss.

An error while drawing removes the cell and any file it wrote.

## Sample cells

`cells/samples.tcl` draws the sample cells that `signoff/ota.toml` lists.
The transistor samples take R and C extraction, and the rings and the
passive arrays C alone. Areas are the lvs figures of the
`signoff run signoff/ota.toml` that `make` ran on the last commit to change
the generators. Those of the two ring samples come from the two-core
`.ci/run` of a clean clone of commit 607a080, the first with their diodes.

| cell | call | area (um2) |
|---|---|---|
| lp_pair_abba | pfet_01v8_lvt, abba, 4 fingers a side, W 2 um, L 1 um, n-well ring on tail | 124.72 |
| lp_pair_centroid | pfet_01v8_lvt, centroid, 4 fingers a side, W 2 um, L 1 um, n-well ring on tail | 158.23 |
| lp_mirror_1to4 | nfet_01v8_lvt, 1:4, W 2 um, L 2 um, p-tap ring on vss | 209.44 |
| lp_mirror_rows3 | pfet_01v8_lvt, 1:2:6 on 3 rows, W 2 um, L 1 um, n-well ring on vdd | 286.25 |
| lp_ring_ptap | 6 by 6 um diode_pw2nd_05v5 in a p-tap ring on vss | 58.829 |
| lp_ring_nwell | 6 by 6 um diode_pd2nw_05v5 in an n-well ring on vdd | 61.623 |
| lp_mim_1to3 | 4 by 2 units of 10 um, 1:3, with a dummy ring | 4430.9 |
| lp_res_2and4 | 0.35 by 5 um strips, 2 and 4 of them | 157.19 |

The 1:3 MiM sample is 4 by 2 units. On 2 by 2 both capacitors would have an
odd unit count, and no common-centroid order places them.

## Values of the passive samples

`tests/values.test` simulates the netlists that `signoff extract` writes for
the two passive samples and the two ring samples, with the kit's typical
models, and compares each value with a hand figure worked in the test from
the kit's model files. The capacitance is the AC current into one top plate
at 1 MHz, with the other plate and the bottom at AC ground; it includes the
wiring. The resistance is the DC current through one resistor at 1 V. The
diode's figure is its reverse current at 1 V and 85 C.

| value | simulated | by hand | window |
|---|---|---|---|
| lp_mim_1to3 capacitor 1 (2 units) | 461.5 fF | 412.1 fF | 1.0 to 1.15 times |
| lp_mim_1to3 capacitor 2 (6 units) | 1327.5 fF | 1236.3 fF | 1.0 to 1.15 times |
| lp_res_2and4 resistor 1 (2 strips) | 11876 ohm | 11892 ohm | within 2 % |
| lp_res_2and4 resistor 2 (4 strips) | 23752 ohm | 23784 ohm | within 2 % |
| lp_ring_ptap diode (36 um2, 24 um) | 24.81 pA | 24.81 pA | within 2 % |
| lp_ring_nwell diode (36 um2, 24 um) | 22.14 pA | 22.15 pA | within 2 % |

The figures are from `make test` on the commit that added the arrays, and
the diodes' from `make test` in the two-core `.ci/run` of commit 607a080. The hand capacitance holds the units alone, so the simulated
figure lies 7 to 12 % above it with the metal4 stubs and buses over the
bottom plate.

The diode's hand figure is js times the area plus jsw times the perimeter,
each scaled from the model's tref of 30 C as ngspice's diode model does,
with N for the area term and the default NS of 1 for the sidewall term. The
simulated figures come within 0.01 % of it. The deck sets gmin to 1e-18 S,
since the default shunt would add 1 pA at 1 V. It reads each current at the
cathode, with the anode on ground. The models put a series resistance under
1e-9 ohm at the anode, and a source on a driven anode reads 0 A, the
picoamperes lost in rounding across that conductance.

The ring samples hold the mux's protection diodes, so that signoff's lvs
has a device to match.

## Known weaknesses

- The contact columns run in local interconnect only, at 12.8 ohm a square
  in the kit's Magic tech file. In lp_mirror_1to4 a source column rises about
  1.6 um beyond the strip to its rail, 9.5 squares of 0.17 um or about
  120 ohm, and its contacted 1.9 um adds about 50 to 70 ohm as the current
  enters along it. That is near 0.2 kohm in each finger's source, or 2 mV at
  10 uA. The columns of one row are alike, so matching suffers little, but a
  metal1 strap over the columns would cut the drop where the rails leave
  room.
- A mirror whose groups have more than one odd unit count (1:3, for example)
  is refused, because one row can't place it in common centroid.
- The MiM array spends a 4.5 um channel under every row on its buses, so
  lp_mim_1to3 covers 4430.9 um2 for 2400 um2 of units. A unit pitch with
  buses over the units would be denser, at the cost of more coupling into the
  top plates.
- In a row of MOS fingers whose bulk is on neither net, the checker takes a
  dummy on the drain as readily as one on the source, since it can't tell
  them apart without bias. The case off-bulk-drain-dummy in
  `tests/placement.test` is a listed miss for this.
- The checker joins devices into groups through shared nets other than a
  supply. Two resistors of one array that share such a node, such as the
  middle of a divider, become one group with three ends, which fails
  "groups broken". `lp::resarray` refuses nets that join two resistors, so
  no generator draws that case today.
