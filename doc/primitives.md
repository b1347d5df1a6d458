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
passes.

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
in that well narrower than the 1.27 um well spacing is filled. The box must be
at least 0.27 um across, the tap's own spacing. The net defaults to vss for a
p-tap ring and vdd for an n-well ring, and is the cell's one port, labelled on
the metal1 strap.

## Differential pair

    lp::pair NAME -style abba|centroid -device pfet_01v8_lvt -w 2 -l 1 -fingers 4

A unit is two fingers of one side around their drain, with the tail on both
outer columns. `-fingers` is the count a side and must be a multiple of 4.

| style | rows | order for 4 fingers a side |
|---|---|---|
| abba | one | dummy, A B B A (units), dummy |
| centroid | two | A B over B A, each row with its dummies |

| port | net |
|---|---|
| da, db | drains of sides A and B |
| ga, gb | gates of sides A and B (ga on the top strap, gb on the bottom one) |
| tail | common source, the dummies' gate, source and drain, and the n-well of a PMOS pair |
| vss | the substrate tap of an NMOS pair only |

## Ratioed mirror

    lp::mirror NAME -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio {4}

The reference has `-units` units of two fingers and output k has `-units`
times its ratio. The units sit in a palindromic order, so every group's
centroid is the row's centre. At most one group may have an odd unit count,
which takes the middle. A 1:4 mirror is `out out ref out out`.

| port | net |
|---|---|
| in | reference drain and every gate (diode connection) |
| out, or out1, out2 ... | output drains, one port for each ratio |
| vss or vdd | sources, dummies and the tap (vss for NMOS, vdd for PMOS) |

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

## Placement checker

`check/placement.tcl` is a tclsh program that reads records and prints a
verdict line for each rule, ending non-zero on any failure. `make check` runs
it on every record under `build/records/`.

| rule | passes when | failure text |
|---|---|---|
| matching | the W-weighted gate centres of all groups agree within 0.005 um in x and in y | centroid mismatch |
| dummies | both ends of every row hold a device whose source and drain share a supply or the row's common net, and whose gate is on that net or on the supply that turns it off | dummy missing |
| guard | the union of a ring's tap rectangles encloses an inside that a flood from outside never reaches | ring open |

A device whose source and drain share a net is a dummy. The others fall into
groups by the terminal that is not the common net, the net that most active
terminals share (tail in a pair, the source rail in a mirror). A row is the
set of devices whose gates span the same y. A record that is missing, empty or
has a line the checker can't parse fails with its own message, which holds
none of the three failure texts.

## Input checks

Each generator checks its inputs before it draws and stops with an error that
names the parameter. A size must be a positive number on the 5 nm grid. L and
W must lie within the kit's continuous model bins.

| device | L (um) | W per finger (um) |
|---|---|---|
| pfet_01v8_lvt | 0.35 to 20.2 | 0.42 to 100 |
| nfet_01v8_lvt | 0.15 to 20.2 | 0.42 to 100 |

An error while drawing removes the cell and any file it wrote.

## Sample cells

`cells/samples.tcl` draws the sample cells that `signoff/ota.toml` lists.
The transistor samples take R and C extraction and the rings C alone. Areas are the lvs figures of the
`signoff run signoff/ota.toml` that `make` ran on the last commit to change
the generators.

| cell | call | area (um2) |
|---|---|---|
| lp_pair_abba | pfet_01v8_lvt, abba, 4 fingers a side, W 2 um, L 1 um, n-well ring on tail | 124.72 |
| lp_pair_centroid | pfet_01v8_lvt, centroid, 4 fingers a side, W 2 um, L 1 um, n-well ring on tail | 158.23 |
| lp_mirror_1to4 | nfet_01v8_lvt, 1:4, W 2 um, L 2 um, p-tap ring on vss | 209.44 |
| lp_ring_ptap | p-tap ring on vss around a 10 by 5 um box | 67.195 |
| lp_ring_nwell | n-well ring on vdd around a 10 by 5 um box | 70.312 |

signoff's lvs fails both ring samples with "the schematic holds no device",
because a ring alone has none. Their rows stay in `signoff/pending` as
'tool:' rows, and `tests/ring.test` checks in their stead that Magic extracts
each ring as its one port net with no device.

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
