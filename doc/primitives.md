# Transistor primitives

The transistor primitives draw MOS devices on one shared diffusion strip, so
that interleaved devices share their source and drain columns. They paint
layers directly and call no kit device procedure. Every instance writes its
layout (`build/mag/NAME.mag`, then `build/gds/NAME.gds`) and its subcircuit
(`build/spice/NAME.spice`), one device line per finger, dummies included.

## Row

`lp::row` draws the strip. Fingers sit at a pitch of L + 0.28 um, with a
0.17 um contact column between each pair of gates. A finger reaches a poly
strap above the strip or one below, according to its gate net. Each column
runs up or down in local interconnect to a metal1 rail on the side that lists
its net. The two end fingers are dummies. The left one ties its gate to the
outer column above the strip and the right one below it, where no gate strap
passes.

`lp::finish` then adds a contacted tap strip above and below the rows, the
n-well for PMOS (0.18 um around diffusion and taps), and one metal2 column per
port at the right of the cell. Each column carries the port's label.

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

`cells/samples.tcl` draws the three sample cells that `signoff/ota.toml`
lists, each with R and C extraction. Areas are the lvs figures of the
`signoff run signoff/ota.toml` that `make` ran on the last commit to change
the generators.

| cell | call | area (um2) |
|---|---|---|
| lp_pair_abba | pfet_01v8_lvt, abba, 4 fingers a side, W 2 um, L 1 um | 109.10 |
| lp_pair_centroid | pfet_01v8_lvt, centroid, 4 fingers a side, W 2 um, L 1 um | 135.60 |
| lp_mirror_1to4 | nfet_01v8_lvt, 1:4, W 2 um, L 2 um | 193.41 |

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
