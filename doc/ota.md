# Sensor-input OTA

The OTA is an unbuffered two-stage Miller amplifier with a PMOS input pair, a
self-biased constant-gm reference and a vcm replica inside the cell, for a
MEMS sensor front end at 1.2 V. It follows the procedure of Design of an
Analog CMOS Interface for Resonant Microsensors (Chapter 4, sections 4.2.2 to
4.2.5). `make hand` sizes it from ngspice sweeps into `doc/ota_hand.md`, and
`design/ota/ota.spice` is the hand-written netlist, with every departure from
the hand sizes listed in that note. The block cells of the layout are drawn
and signed off each on its own, and `design/ota/ota.tcl` places and routes
them into the ota cell, whose R-C extracted netlist every row is judged on.

## Ports

| port | role |
|---|---|
| inp | non-inverting input. The rows hold with inp held at AC ground, as the benches hold it (1 Mohm and 1 uF from vcm) |
| inn | inverting input |
| out | output, class A |
| vcm | input common-mode reference, an output of the cell. It cannot hold inp at the loop's UGF. With inp tied straight to vcm, or fed through the mux, the follower fails the 55 degree margin row |
| vdd | supply, 1.08 to 1.32 V |
| vss | ground |

## Devices

All devices take L = 2 um unless stated. Fingers appear one line each in the
netlist, and the end dummies that the primitives draw are in it too.

| device | role | size |
|---|---|---|
| M1, M2 | PMOS input pair on the tail, in its own well | 16 fingers of 25 um a side |
| M3, M4 | NMOS mirror load | 4 fingers of 2.35 by 2.5 um a side |
| M6 | NMOS second stage | 4 fingers of 12 um |
| M8, M5, M7 | PMOS mirror: reference diode, tail, output source | 2, 10 and 32 units of two fingers of 5.25 by 4 um |
| Cc | Miller capacitor, cap_mim_m3_1, bottom plates on out | 4 units of 17.5 um, 2.49 pF |
| Rz | nulling resistor, res_high_po_0p35 | 2 units of l = 7.9 um, 17.6 kohm |
| MN1, MN2 | reference NMOS, 1 to 8 | 2 fingers of 5 um, 8 fingers of 10 um |
| MP2 | reference's second PMOS branch, in the PMOS mirror | 2 units |
| Rref | reference resistor, res_high_po_0p35 | 8 units of l = 7.9 um, 70.6 kohm |
| msu1, msu2, msu3 | start-up branch | 4 of 0.42 by 10 um, 2 of 2 by 1 um, 2 of 4 by 1 um |
| mr3, mro, mr1, mra, mrs | vcm replica | see the netlist |

The reference sets 1.08 uA in M8 at tt, so I5 is 5.4 uA and I6 17.5 uA
(operating point of the supply bench's circuit). Rz and Rref are units of one
resistor, so Rz gm6 holds over process. The resistor values are ngspice
operating points of one unit at tt: 8.82 kohm for l = 7.9 um, and one MiM
unit of 17.5 um gives 0.623 pF at 1 MHz.

## Netlist for the primitives

The resistor and capacitor blocks will hold exactly the units that the
netlist names, so the netlist now holds finger counts that the primitives
place. A mirror unit is two fingers around a drain with the source on both
outer columns, a row of one device is made of such units too, so every row
ends on a source with a dummy tied to it, and a mirror row places at most one
group with an odd unit count.

| change | reason |
|---|---|
| PMOS mirror from 24 fingers of 21 um (M8 1, M5 4, M7 17, MP2 1, mra 1) to 48 units of two fingers of 5.25 um (M8 2, M5 10, M7 32, MP2 2, mra 2) | four groups of one finger each had an odd count; in units of half width every group is even, and `lp::mirror -units 2 -ratio {5 16 1 1} -rows 8` folds the 96 fingers into eight rows of six units, 66 um wide, where one row would be 426 um; its inner rows still need n-tap strips for the latch-up rule LU.3 (doc/primitives.md) |
| 16 PMOS mirror dummies, from 2 | two per row of the eight rows |
| pair dummies from 2 to 8 | the pair is drawn by `lp::pair -style centroid -rows 4`, four rows of 4 units, each row with its own dummies; in two rows of 8 units the middle of each row lay beyond the 15 um latch-up reach of the ring's n-tap (rule LU.3); the dummies of the third and fourth rows are the netlist's last lines, so that every mismatch sample keeps its draws |
| M3, M4 from 2 fingers of 8 um to 4 of 2.35 by 2.5 um a side | `lp::mirror -units 2 -ratio 1` places a 1:1 mirror in ABBA only with two units a side; the size follows M6 (below) |
| MN1 from 1 finger of 10 um to 2 of 5 um, with 2 dummies | a one-finger row ends on its drain, vbn |
| MN2 on a row of its own, dummies on ns | its source is ns, which no other NMOS shares; the old reference dummies on vss are gone |
| mr3, mr1, mrs, msu2, msu3 from one finger to two of half width, each row with 2 dummies | as MN1 |
| msu1 from one 0.42 by 20 um device to two series pairs of 0.42 by 10 um in parallel, with 2 dummies, and msu3 from 2 to 4 um fingers | a single finger ends on su, where its dummy would sit on neither a supply nor the source, and series pairs end on vdd at both sides; at 20 um a finger their row of six would be 122 um long, at 10 um it is 62 um, within the PMOS mirror's width; the pull-up is then twice as strong as one 0.42 by 20 um device, so msu3 is twice as wide |
| mro keeps 4 fingers of 10 um | its row ends on its source ra at both sides, and its dummies sit on ra |
| Rref from 5 units of 13.4 kohm to 8 units of 8.8 kohm, with Rz in the same array | Rz of two units needs an even count beside it or one odd group only; 8 and 2 are both even, and 70.6 kohm keeps the supply current of the earlier netlist (26.4 against 26.35 uA at tt) once the narrower PMOS fingers are counted |
| Cc from 6 units of 16.5 um to 4 of 17.5 um, 12 dummy units in the ring | the compensation below |
| M6 from 8 fingers of 17.25 um to 4 of 12 um | the compensation below |

With the stronger pull-up and the wider msu3, su sits at 48 and 51 mV at
ff_hot_1v32 and fs_hot_1v32, against 58 and 73 mV before, and the weak PMOS
draws 0.54 uA, against 0.27 uA (ngspice operating points of the supply
bench's circuit, outside CI). Two plain fingers of 0.42 by 20 um in parallel,
with msu3 as it was, had held su at 0.78 V at ff_hot_1v32 with msu2 half on.

## Block cells

The layout is built in two steps. First each block below is a cell of its
own, drawn by `design/ota/blocks.tcl` (`make blocks`) from the primitives
and signed off on its own: DRC, LVS against its schematic under
`design/ota/`, and extraction. Each schematic holds the lines of
`design/ota/ota.spice` that its block draws. `tests/ota.test` checks that the
six schematics hold every line of the netlist once, and that every net that
leaves a block is one of its ports. The second step places and routes the
blocks into the ota cell (Layout, below).

| cell | holds | ring | parasitics |
|---|---|---|---|
| ota_pmos | M8, M5, M7, MP2 and mra as one mirror in 8 rows of 6 units, with a tap strip after every second row; msu1 in a row below | n-well ring on vdd | rc |
| ota_pair | M1 and M2 in four rows, each row the one above it swapped | n-tap ring on tail, in the pair's own well | rc |
| ota_nmos | two columns: the M3 and M4 mirror, M6, mr3 and mro; MN1, MN2, msu3, msu2 and mrs; each device a row of its own with its end dummies, and a tap strip between rows | p-tap ring on vss | rc |
| ota_replica | mr1 | n-well ring on rb | rc |
| ota_res | the 8 strips of Rref and the 2 of Rz interleaved, a dummy strip at each end | p-tap ring on vss | c |
| ota_cc | the 4 units of Cc in the middle of a 4 by 4 array whose outer units are dummies | none, as the primitive draws it | c |

ota_replica is a sixth cell. mr1 is a PMOS in a well of its own on rb, which
none of the five planned blocks can hold, and the floor plan puts that well
beside the pair. The two columns of ota_nmos share no net but vss, so each
has its own port bus.

![The six block cells side by side, left to right ota_pmos, ota_pair, ota_replica, ota_nmos, ota_res and ota_cc](plots/blocks.png)

The picture is drawn from the GDS of each block by `doc/plots/blocks.py` with
KLayout's Python module (`make pictures`). The sizes below come from the
`signoff run signoff/ota.toml` of the commit that drew the blocks, and for
ota_replica, whose mr1 has since gone from 6 to 12 um fingers, from the
two-core `.ci/run` of commit 45d4472. The area is signoff's figure. Width and height are the bounding box of each GDS, read
with KLayout's Python module, and their product gives signoff's area for
every block.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| ota_pmos | 68.83 | 86.92 | 5982.7 |
| ota_pair | 28.45 | 114.09 | 3245.9 |
| ota_nmos | 61.87 | 40.47 | 2503.9 |
| ota_replica | 13.27 | 16.22 | 215.2 |
| ota_res | 13.47 | 20.51 | 276.3 |
| ota_cc | 79.10 | 89.00 | 7039.9 |
| sum | | | 19263.9 |

The well of each PMOS block reaches the edge of its bounding box, so blocks
whose wells sit at different potentials (vdd, tail, rb) must stand at least
1.27 um apart when they are placed (rule nwell.2a).

ota_pmos is narrower than ota_cc, as planned. The blocks alone cover
19,264 um2 against the 20,000 um2 area row, so the row is out of reach while
they stand side by side. An earlier estimate of 16,200 um2 put ota_cc over
ota_pmos. We dropped it, because the MiM units would then straddle the
mirror's wells, diffusions, poly, local interconnect and metal1, which rule
capm.10 of the SKY130 design rules forbids. The kit's other KLayout deck,
sky130A.lydrc, checks capm.10, but neither Magic's rules nor the deck that
signoff runs, sky130A_mr.drc, do, so no run of ours would have caught it.

`make check` passes on every block record. The pair and the M3 and M4
mirror meet the centroid rule with their groups 0.0000 um apart, every row
ends in dummies, and every ring is closed. The fault load_aabb draws the
load mirror AABB in a copy, and `make check` fails it with "centroid
mismatch" in `signoff run`.

## Layout

`design/ota/ota.tcl` (`make ota`) places the six block cells as subcells of
the ota cell and routes between their port buses. Every route between
blocks is metal2 running vertically or metal3 running horizontally, with a
via2 at each corner and at each bus it lands on, except one metal1 strap
that joins two guard rings. The blocks keep their own metal1 and metal2, and
nothing but the capacitor's own plates and buses lies on metal3 or above
over ota_cc.

![The ota cell, drawn by doc/plots/ota.py (make pictures) from the GDS that make ota builds, the layout of commit 45d4472](plots/ota.png)

| place | blocks |
|---|---|
| left | ota_pair, with ota_replica above it |
| middle | ota_nmos, with ota_pmos above it across a 6 um routing channel |
| right | ota_res beside ota_nmos, and ota_cc at the right edge, mirrored so that its nz spine faces ota_res |

The plan stacked ota_pmos, the pair, ota_nmos and the passives top to
bottom, which the estimate of the previous landing put at 300 um tall and
about 29,300 um2. The three columns keep the plan's neighbours: the PMOS
and NMOS blocks face each other across one channel, the pair stands beside
its load mirror, and ota_cc sits at the right beside ota_res, so that out
and nz run short. The wells at vdd, tail and rb stand 2 to 3 um apart,
more than the 1.27 um of rule nwell.2a.

Routes:

- **Bias and supply.** su, vbn, vbp, tail, vss, rb, vcm and out each take
  one metal3 track of the channel. The port buses of ota_nmos and ota_pmos
  run on in metal2 to their track, so su and vss, whose buses sit at the top
  of ota_pmos, cross the whole block in metal2. tail runs on to the pair's
  bus, and rb and vcm climb the 3 um gap between the pair and ota_pmos to
  the replica.
- **First stage.** x1 and x2 run from the pair's buses to the load mirror's
  as two L-shaped paths, one beside the other, each of 36.2 um of metal3
  and 23.5 um of metal2 with four vias, 59.7 um in all. No route crosses
  x1. x2's lower leg goes on 44.9 um to Rz.
- **Output.** out leaves ota_pmos on a 1 um metal3 strap straight into the
  capacitor's bottom plate, 15.9 um long, and joins M6 through the channel.
  No route of out or nz crosses inp, inn or x1.
- **Miller junction.** nz runs 3.5 um in metal3 and 21.3 um in metal2 from
  Rz to the foot of the capacitor's metal4 spine. There a stack of 3 by 3
  via2 and 3 by 3 via3 on a 1.6 um square joins it to the spine, the one
  path to the four top plates.
- **Substrate.** The p-tap rings of ota_nmos and ota_res are joined by a
  metal1 strap.

The ports are labelled on metal of the ota cell, in the netlist's order: inp
and inn at the ends of the pair's buses, out on the strap, vcm beside the
replica, vdd at the top of ota_pmos's vdd bus and vss on its channel track.

The ota cell passes signoff's DRC (Magic's full rules and the KLayout deck),
LVS against `design/ota/ota.spice` with pins and sizes, and R-C extraction.
Its extracted netlist in the `.ci/run` of commit c3d3cb8 held 242
devices, 14,543 wire resistors and 457 capacitors. The vdd and vss nets held
13,067 of the resistors, from their rings and tap strips. One loop run on
such a netlist took about 9 s on an idle core with ngspice's KLU solver,
which the `[spice]` options set, and in a trial of the same run back to back
the default solver took 2.4 times as long. The spec check of that `.ci/run`
took 869 s on 8 cores, for 587 runs. Since commit 4274ce6 the tap strips
between rows carry one contact every 5 um, and `signoff extract` of the
ota cell writes 5,223 wire resistors, 3,764 of them on vdd and vss (Rails of
the extracted cell).

### Area

The ota cell's box is 188.39 by 133.27 um, 25,106 um2, and misses the
20,000 um2 stretch row. The Miller capacitor's block is the lever. Its ring
of 12 dummy units makes it 79.1 by 89 um. Without the ring it would be 41.1
by 45 um, and with ota_res beside it the right column would shrink to the
capacitor's width, for a box near 143 by 133 um, 19,100 um2. The dummies keep
the etch around the four units even, which a lone capacitor, whose value
sets the phase margin and the UGF, needs less than a ratio does. This is a
design choice for a later change, and the row stays on our list.

## Operating point

The input window of the pair runs from VGS3 + VSD1,sat - |VGS1| to
VDD - VSD5,sat - |VGS1|. It is about 0.4 V wide and moves with the PMOS
threshold, so no fixed common mode fits every corner. The replica builds vcm
from VSS as VGS3 plus the drop of an NMOS diode, less |VGS| of a PMOS copy of
the pair run at a higher density, so vcm follows the window's bottom edge.

vcm is not free of supply ripple. Its replica draws its current from mra,
a unit of the PMOS mirror, whose drain voltage takes the ripple, so with
the input tied to the vcm pin, 1 kHz ripple on VDD reaches the output
34.6 dB under it at tt, 1.2 V, and the ripple on the vcm pin itself is the
same (the psrr bench, and psrr-against-hand in `tests/ota.test`). Its cause
at every corner is under Stretch rows.

The loop, offset and step benches bias inp from the vcm pin through 1 Mohm
with 1 uF to ground, because the vcm pin is too weak to hold the input
against the pair's gate capacitance at the loop's UGF. The supply and
startup benches tie inp to vcm directly, so the input follows vcm as the
supply ramps.

The drops across M5 and M1 at vcm, printed by the supply bench on the
extracted ota cell in the two-core `.ci/run` of commit 45d4472:

| corner | vcm (V) | VSD of M5 (V) | VSD of M1 (V) | supply current (uA) |
|---|---|---|---|---|
| tt | 0.466 | 0.362 | 0.335 | 26.5 |
| ss_cold | 0.391 | 0.133 | 0.394 | 27.6 |
| ss_hot | 0.446 | 0.296 | 0.294 | 25.5 |
| ff_hot | 0.512 | 0.400 | 0.235 | 24.8 |
| ff_hot_1v32 | 0.527 | 0.607 | 0.248 | 34.8 |
| sf_cold | 0.249 | 0.228 | 0.358 | 22.6 |
| fs_hot | 0.685 | 0.279 | 0.295 | 29.4 |
| sf_cold_slow | 0.245 | 0.238 | 0.354 | 19.8 |
| fs_hot_1v32 | 0.699 | 0.493 | 0.307 | 36.4 |
| sf_hot_slow | 0.281 | 0.407 | 0.236 | 24.5 |

M5 has the least room at ss_cold, 0.133 V against a saturation voltage of
0.085 V in an operating point of the schematic there. With the plan's 0.1 V
for that saturation voltage, vcm then lies 0.03 V under the window's top
edge, not the 0.1 V the plan aims for. No row judges the window itself.
The crossing study prints vcm and both drops, the window's two edges less
the saturation voltages, at all 135 of its points (doc/crossings.md). None
lies lower than at the locked corners: the least drop across M5 is the same
0.133 V at ss_cold, and the least vcm the same 0.245 V at sf_cold_slow.

### Gain at sf_hot_slow

The full grid on the extracted ota cell found the least gain at sf, 85 C,
1.08 V with high passives, which joined the lock as sf_hot_slow. The cell
as drawn at commit defe2ce gave 67.06 dB there, and its 40 mismatch samples
at 1.08 V ran from 65.21 to 68.55 dB, so one sample missed the 66 dB row (a
`signoff run signoff/ota.toml` of that commit with the new lock, outside
CI).

The follower holds out at vcm, which sat at 0.247 V there. An operating
point of the schematic splits the gain into its stages, each from the sum
of its fingers' gm and gds:

| quantity | sf_cold_slow | sf_hot_slow |
|---|---|---|
| vcm (V) | 0.220 | 0.247 |
| VSD of M1 and M2 (V) | 0.330 | 0.201 |
| gds of M2, of M4 (uS) | 0.58, 0.36 | 0.95, 0.33 |
| first stage, gm2/(gds2 + gds4) (dB) | 33.2 | 31.1 |
| second stage, gm6/(gds6 + gds7) (dB) | 36.3 | 36.3 |
| loop probe (dB) | 69.44 | 67.38 |

The loss against the cold corner lies in the pair. From -20 to 85 C the
pair's |VGS| falls by about 0.2 V and VGS3 by 0.05 V, so M1 and M2 keep only
0.20 V of drain voltage and their output conductance grows to three times
the load's. M6 at 0.25 V holds its stage to 36.3 dB at both sf corners,
2.5 dB under tt. The worst samples are those whose vcm sits lowest. The
schematic's worst at sf_hot_slow, 65.96 dB, has vcm 15 mV under the
nominal, M1 at 0.187 V, and both stages lower.

The drop across M1 is vcm + |VGS1| - VGS3, and the replica makes vcm =
VGS3 + VGS(mro) - |VGS(mr1)|, so the drop is VGS(mro) less the difference of
|VGS| between mr1 and the pair. That difference grows with temperature as
long as mr1 runs at a higher density than the pair, so a wider mr1 lifts
the drop most where it is least, hot. M5 pays for it, by the same amount.

The candidates, run on the schematic by `signoff sim signoff/ota.toml loop
supply --schematic` at every locked corner and `signoff sim ... loop
--corner sf_hot_slow,sf_cold_slow,ss_cold --samples 40 --at vdd=1.08
--schematic` on copies of the netlist, outside CI (the copies are not kept):

| candidate | gain at sf_hot_slow, nominal and least of 40 (dB) | least UGF of 40 at sf_cold_slow (MHz) | VSD of M5 at ss_cold (V) | least nominal margin (deg) |
|---|---|---|---|---|
| as drawn, mr1 of 2 fingers of 6 um | 67.38, 65.96 | 2.201 | 0.157 | 65.6 |
| mr1 of 2 fingers of 12 um | 69.68, 68.91 | 2.196 | 0.132 | 65.6 |
| mr1 of 2 fingers of 18 um | 70.72, 70.18 | 2.188 | 0.113 | 65.6 |
| pair at L = 3 um | 69.51, 68.19 | 2.123 | 0.145 | 60.3 |

We keep mr1 at 12 um, about 3 times the pair's density against 6 before.
At 18 um M5 would keep 0.113 V at ss_cold, close to its saturation
voltage, for 1 dB more. The longer pair costs 5 degrees of margin and
0.08 MHz of UGF, which the layout can't spare. The replica cell grows from
13.27 by 10.22 um to 13.27 by 16.22 um and still fits above the pair, so
the ota cell keeps its 25,106 um2.

After extraction, in the two-core `.ci/run` of commit 45d4472, the 40
samples at sf_hot_slow run from 68.40 to 70.27 dB, and the gain rose at
every corner (table below). The other rows keep their margins: the least
UGF of 40 samples at sf_cold_slow is 2.040 MHz, against 2.044 MHz before,
because M5's current falls a little with its drain voltage, and the least
margin of 40 samples at fs_hot_1v32 is 60.30 degrees as before. The offset
sigma at tt went from 1.738 to 1.739 mV.

The figures before are those of the run of commit defe2ce above, and its
loop bench swept 40 points a decade to 1 GHz (see Benches).

| corner | gain before (dB) | gain now (dB) | least of 40 at 1.08 V, before (dB) | least of 40 at 1.08 V, now (dB) |
|---|---|---|---|---|
| tt | 72.32 | 72.71 | 71.92 | 72.40 |
| ss_cold | 71.93 | 72.14 | 71.85 | 72.06 |
| ss_hot | 71.71 | 72.48 | 71.20 | 72.21 |
| ff_hot | 69.47 | 71.07 | 68.33 | 70.48 |
| ff_hot_1v32 | 70.46 | 72.12 | 68.89 | 71.03 |
| sf_cold | 69.41 | 70.14 | 68.75 | 69.75 |
| fs_hot | 71.62 | 71.92 | 71.30 | 71.86 |
| sf_cold_slow | 69.23 | 69.93 | 68.58 | 69.55 |
| fs_hot_1v32 | 73.13 | 73.83 | 71.35 | 71.78 |
| sf_hot_slow | 67.06 | 69.42 | 65.21 | 68.40 |

## Compensation

The earlier netlist had Rz of 26.8 kohm with Cc of 3.33 pF. Its
left-half-plane zero sat near 1.9 MHz, under the UGF, and the loop gain had a
shelf near 0 dB, so a small change of gain moved the crossover a long way:
margins above 90 degrees at the cold corners, a UGF that spread from 2.19 to
3.74 MHz over mismatch at sf_cold_slow, and 53.27 degrees for sample 6 at
fs_hot_1v32, under the 55 degree pm_mismatch row.

We now follow the procedure. The zero goes onto the second pole, Rz =
(CL + Cc)/(gm6 Cc), and nothing below the crossover lifts the loop gain. The
UGF is then gm1/Cc, and its spread over the corners is set by the passives
(gm1 follows 1/R in a constant-gm reference), about 1.7 times from
sf_cold_slow to fs_hot_1v32. So the slowest corner sets gm1/Cc, and the phase
margin at the fastest corner depends on how far the poles beyond the
crossover lie. The one that limits it is the pole of Rz with the capacitance
at x2, which is mostly the gate of M6.

The netlist's choices, with the tt figures that `make hand` and an operating
point of the netlist give:

| quantity | value | reason |
|---|---|---|
| Cc | 2.49 pF, 4 units | 0.25 CL, a little over the rule's 0.22 CL, for margin at the fast corners after layout |
| I5 | 5.4 uA, M5 10 units | gm1 of 52.4 uS holds the UGF at 2.42 MHz at sf_cold_slow; I7 went from 18.7 to 17.5 uA to pay for it |
| M6 | 4 fingers of 12 um | its gate is 0.47 pF, against 1.27 pF for 8 of 17.25 um, for gm6 of 325 against 408 uS |
| M3, M4 | 4 fingers of 2.35 by 2.5 um | the same current density as M6 (I6/I4 = S6/S4 = 6.4), so no systematic offset (mean of 40 samples -0.04 mV) |
| Rz | 17.6 kohm, 2 units | the rule gives 15.3 kohm; two units put the zero 1/(Cc (Rz - 1/gm6)) at 4.4 MHz, just above the second pole gm6 Cc/(C1 CL + Cc (C1 + CL)) at 4.2 MHz, with the gate of M6 alone as C1 |

The pole of Rz with the 0.47 pF of M6's gate alone then lies at 19 MHz at
tt, near six times the UGF of 3.25 MHz. The figures of the candidates tried on the way,
from a probe outside CI (`signoff sim CONFIG loop --schematic --corner
ff_hot_1v32,fs_hot_1v32,sf_cold_slow,ss_hot,sf_cold` on copies of the
netlist with the change, with 40 samples at each corner; the copies are not
kept), all with the netlist in units as above:

| candidate | UGF at sf_cold_slow, nominal and least of 40 (MHz) | least nominal margin (deg) | least margin over 40 at 1.32 V, 85 C (deg) | margin at sf_cold_slow (deg) |
|---|---|---|---|---|
| earlier compensation, M6 8 of 17.25 um | 3.23, 2.30 | 56.6 | 51.1 | 83.3 |
| M6 4 of 17.25 um | 2.86, 2.40 | 73.2 | 69.3 | 98.9 |
| zero on p2: Cc 2.2 pF, Rz 16.8 kohm, I5 4.4 uA | 2.27, 2.04 | 62.7 | 61.7 | 78.6 |
| as above with I5 5.5 uA, I7 17.6 uA, M3 and M4 at M6's density | 2.76, 2.46 | 58.8 | 57.9 | 75.3 |
| as above with M6 4 of 12 um | 2.71, 2.43 | 61.2 | 60.2 | 77.2 |
| as above with Cc 2.5 pF, M3 and M4 at L = 2 um | 2.53, 2.25 | 66.2 | 65.1 | 81.7 |
| netlist: M3 and M4 at L = 2.5 um, Rz and Rref of 8.8 kohm units | 2.42, 2.20 | 65.6 | 65.0 | 81.1 |

The second row meets the rows, but again with the zero under the crossover
(99 degrees at sf_cold_slow). The last step took the offset sigma at tt from
1.99 to 1.64 mV for 0.6 degrees of margin.

The follower's step settles faster than before: a 10 mV step settles to
1 % in 0.15 to 0.32 us over the nine corners, where the netlist of commit
fb102ab took 0.35 to 0.75 us (`signoff sim CONFIG step --schematic
--samples 0`, on each netlist).

## Benches

| bench | prints | method |
|---|---|---|
| loop | gain_db, ugf_mhz, pm_deg, pass | follower, loop broken at the output by Tian's double injection, two AC runs of 20 points a decade from 0.1 Hz to 100 MHz; UGF and margin at the first fall through 0 dB from the continuous phase; pass when all three meet their rows |
| supply | idd_ua, pass, vcm_v, vsd5_v, vsd1_v | follower operating point; pass when idd is at most 40 uA |
| offset | vos_mv | follower, out less inp |
| startup | start_us | supply ramp from 0 in 10 us, steps of at most 100 ns; 1000 unless the operating-point current exceeds 10 uA, else the last entry into a 10 % band around it that holds to 60 us |
| step | overshoot_pct, settle_us | follower, 10 mV step at 1 us; overshoot over the level at 6 us, and the last time outside 1 % of the step; 1000 for both when the output never moves; no row, run by `signoff sim` |
| slew | rise_vus, fall_vus, sr_vus | follower, input from 0.1 V under vcm to 0.1 V over it at 0.5 us and back at 2.5 us; each edge from 10 % to 90 % of the output's swing between its level before the edge and 2 us later; sr_vus is the slower edge, and an edge that never reaches 90 %, or a swing under 20 mV, reads 0 |
| cmrr | ad_db, acm_db, cmrr_db | open loop, held at its operating point by a DC servo of 1 Gohm into 1 F; differential gain over common-mode gain at 100 Hz |
| psrr | psrr_db, vcm_db | follower with its input on the vcm pin; 1 kHz ripple from vdd to out as rejection, and to the vcm pin |
| noise | vn_nv | follower, input-referred noise density at 50 kHz, a point of a sweep of 10 a decade from 5 Hz; ngspice's noise analysis refuses KLU, so this bench sets the default solver |

A loop that never crosses 0 dB prints a UGF of 0 and still prints a margin.
`tests/ota.test` runs the loop bench on a single-pole loop whose figures are
worked by hand (60 dB, 1 MHz, 89.7 degrees), and on one that never reaches
0 dB. It also runs the benches on ideal OTAs just either side of each limit
they judge: 65.9 and 66.1 dB, 1.98 and 2.02 MHz, 54.7 and 55.3 degrees,
39.9 and 40.1 uA, a running current of 9.9 and 10.1 uA, a surge before the
real start, and a current that leaves the band before the run ends. The
step bench reads 13.00 % and 0.420 us off a two-pole follower whose step
response is worked out in closed form in the test (12.99 % and 0.421 us),
and 1000 for both off an output that never moves.

The stretch benches run in `tests/ota.test` on stand-ins whose figures one
element sets:

- The slew stand-in clamps its output current at 4.9 and 5.1 V/us into 10 pF, and at 4 V/us on one edge and 6 V/us on the other, in both orders. The bench reads each to 0.01 V/us, and an output that never moves reads 0.
- The cmrr stand-in rejects the common mode by 69.9 and 70.1 dB, with either sign of common-mode gain. One whose common-mode gain is ten times its differential gain reads -20 dB.
- The psrr stand-in passes ripple 59.9 and 60.1 dB under the supply, or 60 dB through the vcm pin alone. One that passes twice the supply's ripple reads -6.02 dB.
- The noise stand-in has a resistor in series with its input whose 4kTR is 39.9 and 40.1 nV/rtHz.

The loop bench also writes its loop gain to bode.txt, the offset bench its
offset to offset.txt and the slew bench its step to step.txt, in each run's
folder, for the plots of the datasheet.

### Cost of a run

A run on the extracted ota cell, with the 14,500 wire resistors that it
held until commit 4274ce6, spent most of its time in the solver, so the
points of a sweep, the steps of a transient and the operating points set
its cost. The loop bench swept 40
points a decade from 0.1 Hz to 1 GHz, and the startup bench stepped by at
most 20 ns. A loop run at tt took 6.8 s against 4.2 s with the sweep of
now, and a start-up run at sf_cold_slow 30.7 s against 8.0 s, each the best
of three runs of ngspice on one core of this machine, on the extracted cell
of commit defe2ce. Of the loop run, about 1.5 s is reading the netlist and
0.5 s each of its two operating points, and the spice option noopiter (in
`signoff/ota.toml`) takes 0.4 s off each operating point. It goes straight
to the gmin stepping that 566 of the 630 runs of a spec check fell back to
anyway, and every figure of a whole spec check on 8 cores moved by less
than 3 parts per million with it.

The sweep keeps its start at 0.1 Hz. On the extracted cell vcm follows the
output at about -105 dB, and the input's bias filter passes that at 0.1 Hz,
so the gain there reads 0.13 dB under the flat band from 1 Hz at tt. A
start at 1 Hz would have moved the gain row up by that much.

`tests/ota.test` (benches-before-after) runs each bench in its earlier form
with the earlier options (the loop and start-up benches as kept in
`tests/cases/`, without noopiter) beside its present form, on the ota cell
that `signoff extract` writes: the start-up at sf_cold, the others at tt. It
asks the gain to agree within 0.01 dB, the UGF within 0.1 %, the margin
within 0.1 degree, the start within 0.2 us, the supply current within
0.1 %, vcm within 0.1 mV and the offset within 0.01 mV. In the `make test`
of the two-core `.ci/run` of commit 45d4472 it printed:

| figure | before | now |
|---|---|---|
| gain at tt (dB) | 72.7051 | 72.7051 |
| UGF at tt (MHz) | 3.0150 | 3.0145 |
| margin at tt (deg) | 69.9825 | 69.9511 |
| start at sf_cold (us) | 16.21 | 16.25 |
| supply current at tt (uA) | 26.5326 | 26.5326 |
| vcm at tt (V) | 0.4660 | 0.4660 |
| offset at tt (mV) | -0.1176 | -0.1176 |

### Rails of the extracted cell

At commit ddd24b8 a loop run at tt on the extracted cell took 4.2 to 5.3 s
on one core of this machine, where the same deck with each rail joined into
one node took 1.7 to 2.1 s, each the best of five in batches an hour apart. signoff's extraction keeps every device terminal and the nodes that
carry capacitance, and folds the rest of each net's resistor network into
them. On vss that left 225 nodes joined by 8,168 resistors and on vdd 250
nodes by 4,899, near a full mesh, with a median of 361 kohm on vss and
125 kohm on vdd.

We changed one thing at a time in copies of the generators, drew the ota
cell, extracted it with `signoff extract` and ran the loop bench at tt. The
times are the best of five runs of ngspice on one core, interleaved in one
batch, since this machine's speed drifts by 20 % over an hour. The rails'
floor is the present netlist with vdd and vss each joined into one node.

| layout | wire resistors | loop run (s) | gain (dB) | UGF (MHz) | margin (deg) |
|---|---|---|---|---|---|
| as drawn at ddd24b8, contacts along every tap | 14,526 | 5.31 | 72.705 | 3.015 | 69.95 |
| ddd24b8 with vdd and vss each one node (the floor) | 1,459 | 2.08 | 72.903 | 3.062 | 70.55 |
| strips between rows with no contact, a probe and no design | 3,946 | 2.11 | 72.672 | 3.016 | 69.95 |
| ring contacts every 5 um, strips as drawn | 9,263 | 3.12 | 72.713 | 3.015 | 69.95 |
| mcon every 5 um on rings and strips, licon as drawn | 18,173 | 6.54 | 72.705 | 3.015 | 69.95 |
| strip contacts every 2 um | 9,617 | 3.53 | 72.692 | 3.015 | 69.95 |
| strip contacts every 3 um | 5,896 | 2.86 | 72.688 | 3.015 | 69.95 |
| strip contacts every 4 um | 6,441 | 2.56 | 72.686 | 3.015 | 69.95 |
| strip contacts every 5 um, as drawn now | 5,223 | 2.61 | 72.684 | 3.015 | 69.95 |
| strip contacts every 10 um | 4,520 | 2.29 | 72.681 | 3.016 | 69.95 |
| rings and strips every 5 um | 3,806 | 2.40 | 72.700 | 3.016 | 69.95 |
| rings and strips every 10 um | 2,429 | 1.99 | 72.699 | 3.016 | 69.95 |

The licon cuts of the tap strips set the count. A strip with a cut every
0.34 um is a ladder of tap diffusion, local interconnect and metal1. In
Magic's network the bulk terminals of the rows around it join its tap
diffusion, so the terminals of a whole block end up meshed together. The metal above does not: fewer mcon cuts
over full rows of licon made the mesh denser still. The rings count for
less, and a guard ring collects the carriers that a latch-up would inject,
so we keep its contacts at the least pitch. A strip only ties the well or
the substrate under the rows beside it, and carries their leakage. With a
cut every 5 um no point of its 0.41 um wide tap lies more than 2.5 um from
a contact. The count does not fall evenly with the pitch, since how far
signoff can fold a network depends on its shape. We tried one more lever,
an n-tap strip every four rows of the PMOS mirror in place of every two,
which would have shortened ota_pmos, but it breaks rule LU.3 at 36 places.

With strips at 5 um a loop run takes 1.25 to 1.42 times the floor, and
2.3 to 2.6 s on this machine:

| batch | runs of each deck | ddd24b8 (s) | floor (s) | strips at 5 um (s) | times the floor |
|---|---|---|---|---|---|
| the table above | 5 | 5.31 | 2.08 | 2.61 | 1.25 |
| idle machine | 8 | 5.62 | 1.73 | 2.46 | 1.42 |
| idle machine, again | 8 | | 1.78 | 2.51 | 1.41 |
| while the layouts were tried | 5 | 4.92 | 1.75 | 2.44 | 1.39 |
| while the layouts were tried | 8 | 5.14 | 1.70 | 2.30 | 1.35 |

Each figure is the best of the batch's runs on one core. The earlier cell
reads 2.6 to 3.3 times the floor in the same batches. The architecture's
aim is 1.5 times the floor. The spec check of the two-core `.ci/run` of
commit 6dbabeb took 721 s, where that of 89f3daa took 1520 s (README.md,
CI).

The rails keep their real resistance. Every device's source still reaches
its rail through its own contacts and the rail's metal, and only the strips'
ties to the well and substrate changed. `tests/ota.test`
(layout-before-after) draws the ota cell from a copy of the sources with the
earlier strips (`tests/cases/tapstrip_before.patch`), extracts both cells
and runs every bench on both at tt. Each figure must agree within 0.1 dB,
0.3 degree, 0.1 point of a percentage, 25 uV of offset or 1 %. In the `make
test` of the two-core `.ci/run` of commit 6dbabeb it printed:

| bench | figure | earlier strips | strips at 5 um |
|---|---|---|---|
| loop | gain (dB) | 72.705 | 72.684 |
| loop | UGF (MHz) | 3.0145 | 3.0154 |
| loop | margin (deg) | 69.951 | 69.948 |
| supply | idd (uA) | 26.533 | 26.540 |
| supply | vcm (V) | 0.46604 | 0.46606 |
| supply | drain voltage of M5 and M1 (V) | 0.36208, 0.33543 | 0.36205, 0.33538 |
| offset | offset (mV) | -0.1176 | -0.1178 |
| startup | start (us) | 11.45 | 11.45 |
| slew | rising, falling (V/us) | 1.1147, 1.3071 | 1.1150, 1.3075 |
| cmrr | differential, common-mode gain (dB) | 72.753, -6.274 | 72.753, -6.270 |
| cmrr | CMRR (dB) | 79.026 | 79.023 |
| psrr | PSRR, rejection on the vcm pin (dB) | 34.600, 34.575 | 34.593, 34.568 |
| noise | density at 50 kHz (nV/rtHz) | 37.425 | 37.420 |
| step | overshoot (%), settling (us) | 0.0214, 0.18384 | 0.0211, 0.18384 |

No figure moved by 0.1 dB, 1 % or 0.3 degree. The same holds at every
corner. Against `design/ota/simulated.csv`, which is the earlier layout's,
the spec check of the same `.ci/run` moved the gain by at most 0.029 dB
(fs_hot_1v32), the UGF by 0.03 % (sf_cold), the margin by 0.004 degree and
the supply current by 0.033 %. A `make` of the same sources on 8 cores gave
the same figures, and its spec check took 202 s, where the 8-core run of
commit 7a5151b took 328 s.

## Results

Every row after extraction at its worst corner, beside the same row on the
schematic. `make rows` writes this table from signoff's spec/table.md of
`make signoff`, which judges the extracted ota cell, and of `make
schematic`, which runs the same benches on `design/ota/ota.spice` with
`signoff sim --schematic`. `make datasheet` runs it outside CI, since the
table gates nothing. The figures below are from `doc/rows.py` on the
spec/table.md of the two-core `.ci/run` of commit e038724 and of `make
schematic` on the same commit's netlist and benches.

<!-- rows: written by doc/rows.py from signoff's spec/table.md of both runs; do not edit -->
| row | limit | schematic | where | extracted | where | status |
|---|---|---|---|---|---|---|
| open-loop gain | at least 66 dB | 69.681 dB | sf_hot_slow cload=10p | 69.425 dB | sf_hot_slow cload=10p | met |
| unity-gain frequency into 10 pF | at least 2 MHz | 2.4142 MHz | sf_cold_slow cload=10p | 2.2649 MHz | sf_cold_slow cload=10p | met |
| phase margin, loop-gain probe | at least 55 deg | 65.576 deg | fs_hot_1v32 cload=10p | 60.888 deg | fs_hot_1v32 cload=10p | met |
| supply current, bias included | at most 40 uA | 36.685 uA | fs_hot_1v32 cload=10p | 36.41 uA | fs_hot_1v32 cload=10p | met |
| input offset sigma over Monte Carlo | at most 2.5 mV | 1.6399 mV | tt cload=10p, sigma of 40 samples | 1.7389 mV | tt cload=10p, sigma of 40 samples | met |
| share of 40 mismatch samples meeting gain, UGF and phase margin at 1.08 V | at least 0.95 | 1 | tt cload=10p vdd=1.08, mean of 40 samples | 1 | tt cload=10p vdd=1.08, mean of 40 samples | met |
| bias start-up after a 10 us supply ramp | at most 20 us | 16.35 us | sf_cold_slow cload=10p | 16.75 us | sf_cold_slow cload=10p | met |
| share of 40 mismatch samples with supply current at most 40 uA | at least 0.95 | 1 | ff_hot_1v32 cload=10p, mean of 40 samples | 1 | ff_hot_1v32 cload=10p, mean of 40 samples | met |
| phase margin of every one of 40 mismatch samples at 1.32 V and 85 C | at least 55 deg | 64.984 deg | fs_hot_1v32 cload=10p sample 2 | 60.303 deg | fs_hot_1v32 cload=10p sample 29 | met |
| open-loop gain, stretch | at least 74 dB | 69.681 dB | sf_hot_slow cload=10p | 69.425 dB | sf_hot_slow cload=10p | missed (stretch) |
| slew rate, slower edge | at least 5 V/us | 0.84487 V/us | sf_cold_slow cload=10p | 0.82252 V/us | sf_cold_slow cload=10p | missed (stretch) |
| common-mode rejection | at least 70 dB | 58.911 dB | ss_cold cload=10p | 58.266 dB | ss_cold cload=10p | missed (stretch) |
| supply rejection at 1 kHz | at least 60 dB | 6.7402 dB | ss_cold cload=10p | 6.756 dB | ss_cold cload=10p | missed (stretch) |
| input noise density at 50 kHz | at most 40 nV/rtHz | 44.467 nV/rtHz | ff_hot cload=10p | 44.8 nV/rtHz | ff_hot cload=10p | missed (stretch) |
| OTA area (0.02 mm2) | at most 20000 um2 |  |  | 25106 um2 | the bounding box of ota | missed (stretch) |
<!-- end of rows -->

Every binding row is met after extraction. The extracted figures at each
corner, from signoff's spec/values.csv of the same run, with 10 pF load,
are the same as those of commit 45d4472, whose ota cell is the same:

| corner | gain (dB) | UGF (MHz) | margin (deg) | idd (uA) | start-up (us) |
|---|---|---|---|---|---|
| tt | 72.71 | 3.01 | 70.0 | 26.5 | 11.5 |
| ss_cold | 72.14 | 3.38 | 65.3 | 27.6 | 15.7 |
| ss_hot | 72.48 | 2.55 | 73.7 | 25.5 | 12.7 |
| ff_hot | 71.07 | 2.48 | 74.7 | 24.8 | 11.0 |
| ff_hot_1v32 | 72.12 | 3.74 | 61.5 | 34.8 | 9.4 |
| sf_cold | 70.14 | 2.73 | 71.7 | 22.6 | 16.3 |
| fs_hot | 71.92 | 3.04 | 68.1 | 29.4 | 11.2 |
| sf_cold_slow | 69.93 | 2.26 | 77.4 | 19.8 | 16.8 |
| fs_hot_1v32 | 73.83 | 3.90 | 60.9 | 36.4 | 9.6 |
| sf_hot_slow | 69.42 | 2.45 | 74.1 | 24.5 | 12.8 |

Over 40 mismatch samples at 1.08 V, the least figures are 68.40 dB at
sf_hot_slow, 2.04 MHz at sf_cold_slow and 60.5 degrees at fs_hot_1v32, and
every sample at every corner passes. Supply current over 40 samples runs
from 33.49 to 36.63 uA at ff_hot_1v32 and from 35.06 to 38.22 uA at
fs_hot_1v32. The phase margin over 40 samples at 1.32 V and 85 C runs from
60.9 to 62.5 degrees at ff_hot_1v32 and from 60.3 to 61.9 at fs_hot_1v32.
These ranges are read from the run folders of the same run.

Extraction takes 3.7 to 4.7 degrees of margin at every corner, the most at
fs_hot_1v32, where the review's estimate of the layout's parasitics had
taken about 3. The margin stays 5.3 degrees over the row for the worst
sample, so the compensation is unchanged. The UGF falls by 6 to 8 % and the
gain by 0.1 to 0.3 dB. These differences set the table's two columns side
by side, from the same two runs.

Summed net to net, signoff's extracted netlist in the `.ci/run` of commit
c3d3cb8 held 145 fF between nz and out, from the capacitor's metal4 buses,
which run over its own bottom plate. That adds 5.8 % to the 2.49 pF of Cc
and accounts for most of the fall of the UGF. The netlist also held 379 fF
from tail to vss, where the review had assumed 0.4 pF of well, and 14 to
26 fF from each of x1 and x2 to vss, tail and the inputs. The coupling from
the inputs is not balanced: 25.7 fF from inp to x2 against 20.1 fF from inn
to x1, and 5.7 fF from inn to x2 against 1.2 fF from inp to x1. out reaches
x2 through 3.5 fF and x1 through 0.1 fF. They were not summed again for
this run, in which only the replica cell, above the pair, had changed.

## Crossing study

The locked corners came from analysis and from full grids on the schematic
and on an earlier layout. `make crossings` runs the loop, supply and
startup benches on the extracted ota cell at every crossing of process (5),
supply (3), temperature (3) and passives (3), 135 points and 405 runs,
through `signoff sim signoff/crossings.toml`. That configuration adds 45
corners to signoff/ota.toml, one for each process, temperature and
passives, and the supply goes through `--at`. Then it runs 40 mismatch
samples of the loop and supply benches at the worst point of gain, of UGF
and of phase margin. `design/ota/study.py` writes every point, each figure
against its locked limit, into `doc/crossings.md`. The study runs outside
CI, and its figures here come from the `make crossings` named in that
report, on the layout with the sparser tap strips, which took 4 min 36 s on
the machine's eight cores. The run before them, on the layout of commit
4045d6d, took 6 min 15 s and found the same worst points and crossings,
with every figure of the two tables below within 0.03 dB, 0.001 MHz and
0.01 uA of today's and the margins the same.

| figure | limit | worst of 135 | where | locked corner there |
|---|---|---|---|---|
| gain | at least 66 dB | 69.41 dB | sf, 85 C, high, 1.08 V | sf_hot_slow |
| UGF | at least 2 MHz | 2.266 MHz | sf, -20 C, high, 1.08 V | sf_cold_slow |
| phase margin | at least 55 deg | 60.32 deg | ss, 85 C, low, 1.2 V | none |
| supply current | at most 40 uA | 36.42 uA | fs, 85 C, low, 1.32 V | fs_hot_1v32 |
| start-up | at most 20 us | 16.75 us | sf, -20 C, high, 1.08 V | sf_cold_slow |

Every point meets every row. Four of the five worst points are locked
corners, so the spec check already judges them. The least phase margin
lies at ss, 85 C, low passives, 1.2 V, where no corner is locked. It is
0.56 degree under fs_hot_1v32, which holds the least margin of the locked
corners. All the hot points with low passives lie between 60.3 and 61.5
degrees, and the supply moves each by less than 0.2 degree. At every
process the low Cc raises the UGF towards the output pole there. The lock
stays as it is, since this crossing meets its row by 5.3 degrees.

The three worst crossings over 40 mismatch samples each:

| crossing | least gain (dB) | least UGF (MHz) | least margin (deg) | samples passing gain, UGF and margin |
|---|---|---|---|---|
| sf, 85 C, high, 1.08 V | 68.39 | 2.270 | 73.12 | 40 of 40 |
| sf, -20 C, high, 1.08 V | 69.53 | 2.040 | 76.00 | 40 of 40 |
| ss, 85 C, low, 1.2 V | 72.86 | 3.568 | 59.70 | 40 of 40 |

The first two are the locked corners sf_hot_slow and sf_cold_slow, and
their least figures equal those of the yield row at 1.08 V there. At the
third, the worst sample keeps 4.7 degrees over the row.

## Long Monte Carlo

`make mc-long` runs 500 fixed-seed mismatch samples of the loop, offset and
supply benches on the extracted ota cell at tt and at the study's worst
crossing, through `signoff sim signoff/crossings.toml --samples 500`. The
worst crossing is sf, 85 C, high passives, 1.08 V, where the gain lies
3.41 dB over its row, 5.2 % of the limit, the least share of any row in the
study. It is the locked corner sf_hot_slow. The loop bench runs at 1.08 V,
the yield row's supply, and the offset and supply benches at each corner's
own supply. `design/ota/study.py` writes `doc/mc_long.md`, and the
datasheet's gnuplot scripts draw its histograms under `doc/plots/mc_long/`.
The run on the layout with the sparser tap strips took 12 min 20 s on the
machine's eight cores, outside CI, where the one on the layout of commit
4045d6d took 32 min 47 s on four.

| figure | tt | sf, 85 C, high, 1.08 V |
|---|---|---|
| samples passing gain, UGF and margin at 1.08 V | 500 of 500 | 500 of 500 |
| gain at 1.08 V (dB), least and sigma | 72.27, 0.073 | 68.15, 0.402 |
| UGF at 1.08 V (MHz), least and sigma | 2.558, 0.102 | 2.163, 0.088 |
| phase margin at 1.08 V (deg), least and sigma | 68.58, 0.47 | 72.81, 0.45 |
| offset sigma (mV) | 1.60 | 1.57 |
| supply current (uA), greatest | 28.72 | 26.50 |

Both corners meet the yield row with every sample. At the worst crossing
the mean gain lies 8.3 sigma over 66 dB and the mean UGF 5.1 sigma over
2 MHz. The offset sigma over 500 samples at tt, 1.60 mV, is 8 % under the
1.74 mV of the 40 samples that the spec check draws, within the 11 %
standard error of a sigma from 40 samples, and 3 % over the hand
analysis's Pelgrom figure of 1.55 mV (`doc/ota_hand.md`). signoff's own
summary of the same runs printed sigmas of 1.6 and 1.57 mV and a least
gain of 68.148 dB, as `design/ota/study.py` computed them from the run
folders.

## Stretch rows

The stretch rows gate nothing, but signoff measures each on the extracted
ota cell at every locked corner. The figures below are from signoff's
spec/values.csv and the run folders of the two-core `.ci/run` of commit
e038724:

| corner | slew up, down (V/us) | CMRR (dB) | PSRR (dB) | noise (nV/rtHz) |
|---|---|---|---|---|
| tt | 1.115, 1.307 | 78.86 | 34.60 | 37.43 |
| ss_cold | 1.248, 1.684 | 58.27 | 6.76 | 32.57 |
| ss_hot | 1.003, 1.035 | 74.23 | 26.45 | 43.60 |
| ff_hot | 0.969, 0.952 | 86.27 | 34.80 | 44.80 |
| ff_hot_1v32 | 1.455, 2.059 | 100.67 | 41.69 | 38.56 |
| sf_cold | 0.985, 1.190 | 73.80 | 24.83 | 34.91 |
| fs_hot | 1.200, 1.366 | 70.06 | 20.64 | 41.73 |
| sf_cold_slow | 0.823, 0.899 | 75.05 | 26.73 | 36.98 |
| fs_hot_1v32 | 1.522, 2.252 | 76.65 | 38.45 | 38.02 |
| sf_hot_slow | 0.964, 0.974 | 78.26 | 36.03 | 44.10 |
| row | at least 5 | at least 70 | at least 60 | at most 40 |

Every one of the four rows is missed at some corner, as are gain_74 and
area. Each stays on our list with its worst figure.

### Slew rate

A class-A Miller output slews at two rates. On a rising output M6 turns
off, and M7's fixed current charges the load and Cc, so the rate is
I7/(CL + Cc). On a falling output M6 sinks the load at will, and the first
stage's I5 charges Cc, so the rate is I5/Cc. At tt, with I5 of 5.36 uA and
I7 of 17.5 uA from the operating point, these are 1.40 and 2.15 V/us, and
with a 0.4 V step the bench reads 1.36 and 1.79 V/us (Cross-checks). The
bench's own 0.2 V step reads lower, 1.12 and 1.31 V/us after extraction,
because the pair is not fully switched for the whole of the edge.

The row is out of reach within the specified topology and budget. Even if
all 40 uA went into M7 and Cc were zero, the rising edge would reach only
40 uA/10 pF = 4 V/us. With the present split M7 takes two thirds of the
supply current, 17.5 of 26.5 uA at tt, and Cc can't go much below 0.22 CL
without losing the phase margin, so a supply current right at the 40 uA
row would give M7 about 27 uA and the edge about 27 uA/12.2 pF = 2.2 V/us.
5 V/us into 10 pF needs an output stage whose pull-up current
grows with the step, a class-AB stage, which the plan's topology doesn't
have. We make no sizing attempt, and the best figure is the present one,
0.82 V/us at sf_cold_slow.

Only the rising edge overshoots, by 6.3 to 20.5 % of the 0.2 V step after
extraction, the most at the two 1.32 V corners (the step plot under Plots),
while the 10 mV step of the step bench overshoots by 2.4 % at fs_hot_1v32
(Cross-checks). We have not traced the cause. M6 is cut off while the
output rises, and the output may run on under M7's current until x2 has
climbed back to turn it on.

### Open-loop gain at 74 dB

After extraction the gain misses 74 dB at every corner, by the most at
sf_hot_slow with 69.43 dB. On the schematic it misses at nine of the ten. We made three attempts within the
topology and the current budget, each on copies of the netlist by
`signoff sim signoff/ota.toml loop supply offset startup --schematic` at
every locked corner with every row's samples, outside CI. The copies are
not kept. All meet every binding row on the schematic:

| attempt | change | gain_74, worst (corners under 74 dB) | least of 40 at sf_hot_slow, 1.08 V (dB) | least margin of 40 at fs_hot_1v32 (deg) | least UGF of 40 at sf_cold_slow (MHz) | VSD of M5 at ss_cold (V) | offset sigma at tt (mV) |
|---|---|---|---|---|---|---|---|
| as drawn | | 69.68 dB (9) | 68.91 | 64.98 | 2.196 | 0.132 | 1.640 |
| 1 | M6 at L = 3 um, M3 and M4 at L = 3.75 um, Rz of 2.5 units, Cc of 18.5 um units | 71.66 dB (4) | 70.63 | 60.68 | 2.261 | 0.132 | 1.240 |
| 2 | pair at L = 3.5 um, Rz and Cc as in 1 | 72.31 dB (3) | 71.62 | 62.71 | 2.249 | 0.115 | 1.694 |
| 3 | pair at L = 3 um, M6 at 2.5 um, M3 and M4 at 3.125 um, mr1 of 15 um fingers, Rz and Cc as in 1 | 73.78 dB (1) | 73.09 | 60.84 | 2.220 | 0.110 | 1.433 |

- **Attempt 1.** The longer M6 lifts the second stage at sf_hot_slow from
  37.2 to 39.0 dB, but its gate grows from 461 to 719 fF and gm6 falls, which
  lowers the second pole and the pole of Rz. A larger Rz and Cc win back
  the margin only to 60.7 degrees, and M6 at L = 4 um fell to 49.7
  degrees before any retune. The first stage gains only 0.2 dB, because the higher
  VGS3 = VGS6 takes 12 mV more from M2's small drain voltage.
- **Attempt 2.** The longer pair raises |VGS1|, which gives M1 more drain
  voltage hot, 0.260 against 0.237 V at sf_hot_slow, but takes as much from
  M5. At ss_cold M5 keeps 0.115 V against a saturation voltage of about
  0.085 V.
- **Attempt 3.** Both levers together miss only at sf_hot_slow, by 0.2 dB
  nominal and 0.9 dB over mismatch, and spend both margins. M5 keeps
  0.110 V, less than the 0.113 V for which we refused mr1 at 18 um.

Each attempt's Rz is above the rule, so its zero sits a little under the
second pole, which buys back margin but widens the UGF's spread. Extraction
takes another 3.7 to 4.7 degrees and 0.1 to 0.3 dB (Results), so attempt 3
would keep 56 to 57 degrees for the worst sample at fs_hot_1v32 and would
still miss 74 dB. With M5 at 0.110 V it would also lower the common-mode
rejection at ss_cold, which M5's drain voltage sets (below). We keep the
design as drawn, whose best figure is 69.43 dB at sf_hot_slow after
extraction, and the row stays on our list. Within the two stages, each
further lever costs phase margin or drain voltage that the binding rows
need.

### Common-mode rejection

The rejection is least at ss_cold, 58.27 dB, where the common-mode gain is
+13.9 dB against -6.1 dB at tt. An operating point of the schematic there
gives M5 a gds of 3.5 uS against 0.40 uS at tt, since M5 keeps only 0.133 V
of drain voltage (Operating point). The first stage's node equations put
the common-mode gain at x2 in proportion to that gds, and they read within
0.01 dB of the bench at tt. fs_hot meets 70 dB by 0.06 dB. The lever is M5's
room at ss_cold, which the replica trades against M1's room at the hot sf
corners, where the gain is least. We made no attempt, and the row stays on
our list with 58.27 dB at ss_cold.

Until commit d39e2ad the bench's servo fed inn through its 1 Gohm
(`tests/cases/cmrr_before.sp`). The current that rshunt's 1 Tohm draws from
every piece of inn in the extracted cell, with the gates' leakage, then
flowed through that resistor and held out about 11 mV over inn at ff_hot,
so the table above reads the rejection at another operating point there.
The servo's filter is now buffered by ideal sources, so no DC current flows
through the 1 Gohm and the output sits at the follower's own operating
point. `tests/ota.test` (cmrr-bench-operating-point) asks for the output
within 10 uV of the offset bench's follower at ff_hot on the schematic,
which the earlier form misses by 0.52 mV. The spec check of the two-core
`.ci/run` of commit 6dbabeb read, with the new servo:

| corner | CMRR, earlier servo (dB) | CMRR, buffered servo (dB) |
|---|---|---|
| tt | 78.86 | 79.02 |
| ss_cold | 58.27 | 58.26 |
| ss_hot | 74.23 | 74.40 |
| ff_hot | 86.27 | 88.71 |
| ff_hot_1v32 | 100.67 | 94.33 |
| sf_cold | 73.80 | 73.83 |
| fs_hot | 70.06 | 70.24 |
| sf_cold_slow | 75.05 | 75.10 |
| fs_hot_1v32 | 76.65 | 76.95 |
| sf_hot_slow | 78.26 | 77.72 |

The least figure, at ss_cold, is unchanged. Where the rejection is high the
common-mode gain is a small difference of two paths, so the operating
point moves it most, as at ff_hot_1v32.

The noise bench reads its density at the sweep's 41st point. It now checks
that the point lies at 50 kHz to a part per million and otherwise ends the
run with an error and no figure, which signoff counts as a failed run
(`tests/ota.test`, noise-bench-off-shifted and noise-bench-off-short).

### Supply rejection

With its input on the vcm pin the follower passes the pin's ripple, and
the rejection on the pin is within 0.05 dB of the bench's at every corner.
With its input on a quiet DC the follower itself rejects 76 to 106 dB at
every corner but ss_cold, where it gives 59.4 dB (ngspice runs of a copy of
the bench on the schematic, outside CI). So vcm sets the row.

The cause is mra's drain conductance. The diodes mr3 and mro hold rb up
from vss, so mra's source-drain voltage, VDD less rb, takes nearly all of
the ripple, and the current it adds flows into the diodes, since mrs sinks
a fixed current from vcm. vcm is rb less |VGS| of mr1, and mr1's 1/gm takes
back only part of rb's ripple. mra has less room than M5 by design, 55 to
70 mV less, since mr1 runs at about 3 times the pair's density. Operating
points and 1 kHz AC runs of the supply bench's circuit on the schematic,
outside CI, give:

| corner | VSD of mra over its saturation voltage (mV) | gds of mra (uS) | ripple on vcm (mV/V) | of which through mra's gds (mV/V) |
|---|---|---|---|---|
| tt | 300 over 100 | 0.128 | 18.7 | 20.3 |
| ss_cold | 77 over 85 | 4.97 | 461 | 483 |
| ss_hot | 229 over 108 | 0.279 | 47.8 | 50.5 |
| ff_hot_1v32 | 533 over 132 | 0.064 | 8.2 | 9.4 |
| fs_hot | 204 over 130 | 0.609 | 93.2 | 97.8 |
| sf_cold_slow | 185 over 71 | 0.278 | 46.3 | 49.0 |

At ss_cold mra is out of saturation, with rb at 1.003 V on a 1.08 V supply.
It delivers 21 % less current than M8, and vcm follows VDD at 0.46 V/V,
which is the 6.7 dB of the row. The reference's own supply sensitivity
reaches vcm too, but since it drives both mra and mrs, most of it cancels,
leaving -1 to -4.6 mV/V (-22 mV/V at ss_cold). That sets a floor of 47 to
60 dB over the corners once mra is fixed.

We tried three changes on copies of the netlist, each at every locked
corner by `signoff sim signoff/ota.toml psrr noise cmrr supply --schematic`
and, for the binding rows, `signoff sim signoff/ota.toml loop supply offset
startup --schematic`, outside CI. The copies are not kept.

- **p1.** A cascode on mra, four fingers of 5.25 by 4 um from a new node to
  rb, its gate one weak PMOS diode under VDD, fed from vbn. It adds 0.7 uA.
- **p2.** mra longer, 4 fingers of 13 by 8 um, with W set to hold vcm.
- **p3.** Both.

| corner | as drawn (dB) | p1 (dB) | p2 (dB) | p3 (dB) |
|---|---|---|---|---|
| tt | 34.6 | 39.3 | 40.1 | 44.5 |
| ss_cold | 6.7 | 6.5 | 7.5 | 6.8 |
| ss_hot | 26.4 | 24.3 | 32.1 | 28.8 |
| ff_hot | 34.8 | 38.8 | 40.7 | 44.2 |
| ff_hot_1v32 | 41.7 | 54.0 | 45.1 | 54.6 |
| sf_cold | 24.8 | 23.8 | 31.5 | 29.8 |
| fs_hot | 20.6 | 17.3 | 26.0 | 20.7 |
| sf_cold_slow | 26.7 | 27.0 | 33.6 | 33.4 |
| fs_hot_1v32 | 38.4 | 45.0 | 42.9 | 48.3 |
| sf_hot_slow | 36.0 | 44.0 | 41.1 | 47.7 |

Every binding row stays met in all three, and the gain, UGF, margin and
offset barely move. p2 leaves M5 with 0.127 V at ss_cold. Headroom limits
them all. A cascode works only where VDD less rb exceeds about two
saturation voltages, which at the 1.08 V corners leaves 180 to 340 mV for
two devices, and at ss_cold 79 mV, in which no source from VDD can work.
Where the cascode does saturate, at ff_hot_1v32, the reference's residue
stops it at 54.6 dB. More room for mra means a lower |VGS| of mr1, so a
much lower density, with the diodes dropping as much to hold vcm. Probes of
such replicas, by operating points only, either raised vcm and left M5
0.045 to 0.11 V at ss_cold, or took M1 to 0.185 to 0.22 V at the hot
corners. 60 dB with the input on the vcm pin over these corners needs
another way to build vcm, not a resize, and we keep the replica as drawn.
The row stays on our list with 6.76 dB at ss_cold after extraction.

### Noise

Thermal noise of the pair and the load mirror sets the figure. Per-device
contributions of `.noise` at 50 kHz on a copy of the noise bench, on the
schematic outside CI, give these shares of the input noise power:

| corner | input noise (nV/rtHz) | load mirror, flicker and thermal | pair, flicker and thermal |
|---|---|---|---|
| tt | 37.1 | 3.7 % and 70.7 % | 0.8 % and 24.8 % |
| ff_hot | 44.5 | 2.7 % and 71.3 % | 0.5 % and 25.3 % |

The load's noise follows gm3 only weakly in the kit's models. A quarter of
M3's W/L at the same area cuts gm3 from 49.3 to 30.8 uS but the load's
noise power by only 28 %, so the input noise follows 1/I5 more than
gm3/gm1. We tried three changes in the same way as for the supply
rejection:

| attempt | change | worst noise (nV/rtHz) | binding rows | worst CMRR (dB) |
|---|---|---|---|---|
| as drawn | | 44.5 at ff_hot | met | 58.9 |
| n1 | M3 and M4 at 1.175 by 5 um, M6 at 6 by 4 um to keep VGS4 = VGS6 | 39.7 at ff_hot | gain 63.87 dB, UGF 1.981 MHz, margin 48.1 degrees, yield 0 | 41.6 |
| n2 | M3 and M4 at 2.35 by 5 um, M6 at 12 by 4 um | 42.7 at ff_hot | margin 46.0 degrees, yield 0 | 55.0 |
| n3 | M5 of 12 units, M3 and M4 fingers of 2.82 um | 41.1 at ff_hot | met, idd 38.16 uA | 57.6 |

n1 meets 40 nV/rtHz at every corner, but VGS3 rises by about 90 mV, which
takes M1 to 0.14 V of drain voltage at sf_hot_slow, and the longer M6
costs the margin. n3 comes within 1.1 nV/rtHz, but M5's higher density
leaves it 0.124 V at ss_cold, and 40 nV/rtHz at every corner would take
about 35 to 40 % more I5, which brings fs_hot_1v32 near the 40 uA row. We
keep the design as drawn, and the row stays on our list with 44.80 nV/rtHz
at ff_hot after extraction.

## Plots

`make plots` draws these with gnuplot from the curves that the loop, offset
and slew benches write into their run folders, gathered by
`doc/plots/collect.py`. The ones here come from the run folders of the
two-core `.ci/run` of commit e038724, by `make plots` with `SPEC` set to that
clone's `build/signoff/ota/spec`. CI draws them again into `build/plots`
from its own run.

![Loop gain of the OTA as a follower into 10 pF at the ten locked corners, magnitude over phase, from the loop bench's double-injection probe on the extracted ota cell, in the two-core .ci/run of commit e038724](plots/bode.png)

![The follower into 10 pF at every locked corner, for the slew bench's 0.2 V input step up and down, with time from each edge and the output less its level at the edge, extracted ota cell, two-core .ci/run of commit e038724](plots/step.png)

![Input offset of 40 mismatch samples at tt in 0.5 mV bins, extracted ota cell, two-core .ci/run of commit e038724. The dashed lines at 2.5 mV either side are one sigma at the row's limit, since the row judges sigma](plots/offset.png)

![Open-loop gain at 1.08 V of 40 mismatch samples at each of the ten corners, in 0.25 dB bins, with the 66 dB binding row solid and the 74 dB stretch row dashed, extracted ota cell, two-core .ci/run of commit e038724](plots/gain.png)

The layout picture is under Layout.

## Cross-checks

`tests/ota.test` runs these on the schematic, and the figures are those of
`make test` in the two-core `.ci/run` of commit 8b860fb:

| figure | bench | second simulation or hand figure |
|---|---|---|
| gain, tt | 72.93 dB, loop probe | 72.93 dB, open loop with a DC servo |
| UGF, tt | 3.238 MHz, loop probe | 3.356 MHz, open loop |
| phase margin, fs_hot_1v32 | 65.6 deg, loop probe | 68.4 deg from the step bench's 2.39 % overshoot, second order |
| supply current, tt | 26.71 uA | 25.70 uA, hand analysis |
| offset sigma, tt | 1.64 mV | 1.55 mV, Pelgrom with the hand analysis's A_VT |
| slew, tt, 0.4 V step | 1.360 V/us rising, 1.789 V/us falling | 1.402 V/us, I7/(CL + Cc), and 2.153 V/us, I5/Cc |
| CMRR, tt | 78.08 dB | 78.09 dB, node equations of the first stage |
| PSRR, tt | 34.59 dB | 34.57 dB of rejection on the vcm pin |
| noise at 50 kHz, tt | 37.09 nV/rtHz | 28.64 nV/rtHz, thermal noise of pair and load |

The step comparison runs at fs_hot_1v32, the corner with the least margin,
where the step overshoots enough to read; at tt the overshoot is 0.004 %.

The stretch benches' comparisons take I5, I7, gm and gds from an operating
point of the open loop held by its DC servo, each device's first finger
times its count of fingers:

- The slew comparison steps the input by 0.4 V rather than the bench's 0.2 V, since with 0.2 V the pair is not fully switched between the 10 % and 90 % points. M7's fixed current charges CL and Cc on the rising edge, and the first stage's I5 charges Cc on the falling one, while M6 sinks the load at will. The test asks each edge to lie within 25 % of its figure and the falling edge to be the faster, so a swapped edge fails.
- The CMRR comparison solves the first stage's three node equations, at tail, x1 and x2, for a common-mode and a differential drive, with M1 and M2 working into the diode M3, into M4 and their own gds, over M5's gds on the tail. The second stage multiplies both alike. The test asks for 3 dB.
- With its input on the vcm pin, the follower passes the pin's ripple at A/(1 + A), within 0.003 dB of unity at 72 dB, so the PSRR should equal the rejection on the pin. The test asks for 1 dB.
- The noise comparison is 16kT/(3 gm1) (1 + gm3/gm1), the thermal noise of pair and load mirror. The bench reads 30 % over it. Flicker noise adds only a few percent of the power at 50 kHz, since the same bench on the schematic at tt reads 36.5 nV/rtHz at 200 kHz (`signoff sim signoff/ota.toml noise --schematic --corner tt`, outside CI), and the kit's models use BSIM4's holistic thermal noise (tnoimod = 1), not the 2/3 of the long-channel formula. The test asks for a factor of 1.4 either way, which still fails a factor of 2.

`make hand` also predicts the gain, UGF, phase margin, supply current and
offset sigma of the netlist as built at every locked corner, and sets each
beside the extracted cell's figure from `design/ota/simulated.csv`
(`doc/ota_hand.md`, Against simulation). The predictions lie within 20 %
everywhere but three places, which the note explains: the gain at
sf_hot_slow, 2.9 dB high, where M2 and M6 sit at about 0.25 V, and the UGF
at ss_cold and sf_cold, 26 % and 20 % high, where the hand's reference
current and gm1 run high. The phase margin comes out 6 to 14 % high at
every corner. `tests/hand.test` compares the five figures at tt, within
1.5 dB for gain, 10 % for UGF, 15 % for margin, 12 % for supply current
and 20 % for offset sigma.

Without its start-up branch the reference stays dead at ss_cold and the
startup bench prints 1000 (`tests/ota.test`, on the schematic). Note that the
supply bench's operating point finds the running state even then, which is
why start-up is judged from the transient.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of
the project, rebuilds with its `build` line, and judges with the check it
must fail. The faults below patch the ota cell or what it is drawn from.

| fault | patch | build | must fail |
|---|---|---|---|
| miller_quarter | the Miller capacitor's units from 17.5 to 8.75 um, a quarter of the area, in `blocks.tcl`, `ota.spice` and `ota_cc.spice` | `make ota` | the pm row |
| miller_via_lvs | the 9 via2 and 9 via3 where nz's route meets the capacitor's metal4 spine left out of `ota.tcl` | `make ota` | lvs of the ota cell |
| miller_via_pm | the same patch | `make ota` | the pm row |
| startup_cut | the route of su left out of `ota.tcl`, and the weak PMOS's drain renamed in `ota.spice` to match | `make ota` | the startup row |

Each is caught in the faults check of the two-core `.ci/run` of commit
45d4472. The quarter capacitor takes the margin to 8.7 to 23.6 degrees over
the ten corners, against the review's estimate of 16.5 to 26.7. With the
via stack gone, lvs finds the top plates and Rz's end on two nets where the
schematic has nz, and the margin falls to -23.7 to -15.7 degrees. Without
the route of su the startup row fails at seven of the ten corners, with the
bias dead (1000 us) at tt, and the earliest start at the other three is
13.05 us. In the `.ci/run` of commit c3d3cb8 the three that still started
were fs_hot, fs_hot_1v32 and ff_hot_1v32.

The capacitor is drawn with the vias it needs in every build, and the via
fault removes all of them at the one junction, so the four top plates
float, tied to out only through the capacitor itself.

