# 4:1 protected input mux

The mux brings one of four sensor electrodes to the OTA. Each channel is a
transmission gate of nfet_01v8_lvt and pfet_01v8_lvt with its own inverter,
and each input has a clamp diode to each rail, to be drawn inside its own
guard ring. The netlist is `design/mux/mux.spice`, written by hand. Its
layout is not drawn yet, so signoff judges its rows on this schematic, and
the follow bench drives the extracted ota cell.

## Ports

| port | direction | function |
|---|---|---|
| in0 to in3 | in | sensor inputs |
| sel0 to sel3 | in | one-hot selects, high selects the channel |
| out | out | the selected input, to the OTA's inp |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground, also the substrate |

## Channel

| device | model | W/L (um) | role |
|---|---|---|---|
| xswitchnK | nfet_01v8_lvt | 0.42 / 0.35 | switch, gate on selK, bulk on vss |
| xswitchpK | pfet_01v8_lvt | 0.42 / 2 | switch, gate on selbK, bulk on vdd |
| xinverterpK, xinverternK | pfet_01v8_lvt, nfet_01v8_lvt | 0.84 / 0.35, 0.42 / 0.15 | local inverter, selK to selbK |
| xclampvssK | diode_pw2nd_05v5 | 6 by 6 | clamp from vss to inK, in a p-tap ring |
| xclampvddK | diode_pd2nw_05v5 | 6 by 6 | clamp from inK to vdd, in an n-well ring |

We built the plain gate first, NMOS 2 / 0.15 and PMOS 4 / 0.35 um, now
`design/mux/attempts/plain.spice`. It carries the binding route row, but
its off PMOS switches leak up to 4 uA at 85 C. The kept gate is the first
of the three attempts on the stretch rows, the least widths with a long
PMOS, which cuts the worst leakage 840 times and meets route with less
error than the plain gate. It gives up on-resistance, which peaks near
mid-rail at 0.29 to 22 Mohm, and the follower, with its input at vcm,
still settles within 2.4 us. The section on the stretch rows gives the
reasons and the figures.

## Protection diodes

Each input has one diode_pw2nd_05v5 to vss and one diode_pd2nw_05v5 to vdd,
6 by 6 um each, 36 um2 and 24 um of perimeter. They are the secondary clamp
behind the pad of the next release, and on their own they hold an input
that a faulty sensor drives past a rail.

We size them for 5 mA of clamp current, the order of the injected current
that a sensor input is usually rated for. The kit's models give the diodes
almost no series resistance, so the plan takes 600 ohm um2 over the drawn
area as the spreading resistance of a real junction. At 36 um2 that is
16.7 ohm, which adds 83 mV at 5 mA. A 2 by 2 um diode would add 0.75 V, and
we keep the added drop under 0.1 V. Larger diodes cost leakage and
capacitance on the sensor node, and nothing in the rows rewards them.

| figure | pw2nd, vss to in | pd2nw, in to vdd |
|---|---|---|
| forward voltage at 1 mA, -20 / 27 / 85 C | 0.83 / 0.78 / 0.70 V | 0.99 / 0.88 / 0.74 V |
| forward voltage at 5 mA, -20 / 27 / 85 C | 0.88 / 0.83 / 0.76 V | 1.03 / 0.94 / 0.81 V |
| reverse current at 0.5 V, 85 C | 25 pA | 23 pA |
| capacitance at 0.5 V reverse, 85 C | 41 fF | 25 fF |

The figures are single ngspice runs of one diode of each kind with the
models that signoff loads at tt, outside CI, and were not kept. The reverse currents include
0.5 pA of ngspice's default gmin. `tests/values.test` compares the reverse
current of both ring samples at 1 V and 85 C with a hand figure from the
model's saturation current (doc/primitives.md).

The two ring samples of the primitives, lp_ring_ptap and lp_ring_nwell, are
these diodes inside their rings, so both rings pass signoff's drc, lvs and
pex with a device in them.

## Benches

The benches are under `benches/mux/`. Each drives the mux's inputs and
selects from stiff sources (see the hazard below).

| bench | figure | method |
|---|---|---|
| route | route.misroutes | each channel selected in turn, with the four inputs at 0.1 V, VDD - 0.1 V and two levels between, rotated so that each channel is tried at every level; a channel misroutes when the output lies more than 10 mV from its input; error_mv is the largest offset |
| ron | ron.ron_kohm | the selected input swept from 0.1 V to VDD - 0.1 V in 10 mV steps with the output 1 mV above and below it; the resistance is 2 mV over the difference of the two currents in the selected input's source, the worst point of all four channels; at_v is its level |
| leak | leak.ioff_pa | the output and the selected input at one rail, the off inputs at the other, the current into the output, every channel selected in turn and both polarities, the worst magnitude |
| follow | follow.settle_us | the mux feeding the extracted OTA as a follower with 10 pF, in0 stepping 0.1 V across vcm at 1 us, the time to settle within 1 % of the output's step; 1000 when the output moves less than 50 mV, or still leaves its band in the run's last microsecond |

The rows take ron at 1.08 V and leak at 85 C, at each of the seven locked
corners.

## Results

From `signoff run signoff/mux.toml` in the two-core `.ci/run` of a clean
clone of commit 607a080, with the mux on its schematic and the OTA
extracted.

| corner | misroutes | route error (mV) | ron (kohm) | at (V) | leak (pA) | follow (us) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.003 | 1,041 | 0.60 | 194.4 | 0.693 |
| ss_cold | 0 | 0.037 | 22,291 | 0.60 | 30.2 | 1.058 |
| ss_hot | 0 | 0.006 | 1,181 | 0.61 | 30.2 | 2.413 |
| ff_hot | 0 | 0.016 | 292.9 | 0.67 | 1,780 | 1.550 |
| ff_hot_1v32 | 0 | 0.011 | 292.9 | 0.67 | 1,864 | 0.463 |
| sf_cold | 0 | 0.072 | 10,232 | 0.68 | 102.8 | 0.319 |
| fs_hot | 0 | 0.049 | 390.2 | 0.58 | 4,751 | 2.217 |

- Route is met at every corner, 0 misroutes, with at most 0.072 mV of
  error.
- ron peaks near mid-rail, where at 1.08 V both devices sit near or under
  their thresholds. It misses 2 kohm at every corner.
- Leakage is nearly all the off PMOS switches. Where an off input sits at
  vdd, the switch's gate and source are both at vdd, and at 85 C the low
  threshold of pfet_01v8_lvt lets it conduct. It meets 100 pA at ss_cold
  and ss_hot, which the row runs at 85 C, and misses at the other five
  corners.
- The follower settles within 0.32 to 2.41 us. The switch's resistance
  and the OTA's input capacitance lower the follower's phase margin under
  the OTA's 55 degree row, so a channel's step rings before it settles.

## A hazard of the diode models

The kit's diode models put a series resistance under 1e-9 ohm in each
diode. A node that holds a clamp and is fed through a resistor then solves
with a spurious current of up to a microampere: the follow bench's first
form biased the inputs from vcm through 1 Mohm, and the input sat 0.47 V
off. The current read through a source on such a node is lost in rounding
in the same way. Every mux bench therefore drives the inputs from stiff
sources, the follow bench through a buffer, and the ron bench reads its
current only as the difference of two solves at the same input voltage.
The pad's zap bench adds the plan's spreading resistance in series with
each diode, which also keeps its solves clear of this.

## Stretch rows

The rows ask for at most 2 kohm from 0.1 V to VDD - 0.1 V at 1.08 V, and at
most 100 pA of off leakage at 85 C, at every corner. A transmission gate of
our two transistors cannot give both.

- At 1.08 V and mid-rail the NMOS has about 0.54 V of gate drive against a
  threshold near 0.6 V with its body effect, and the PMOS the same against
  0.42 to 0.62 V. At ss and -20 C both devices are under threshold there,
  so the resistance falls only as 1/W.
- The leakage is the off PMOS with its gate and source at vdd. Single
  pfet_01v8_lvt devices at 85 C leak, for each um of width, 253 nA at
  L 0.35 um, 4.75 nA at L 1 um and 0.90 nA at L 2 um at ff, and 539 nA,
  14.6 nA and 3.0 nA at fs. nfet_01v8_lvt leaks 144 pA at L 0.15 um and
  32.5 pA at L 0.35 um at ff. The row allows 33 pA to each of the three off
  channels.

These device figures are single-device operating points with the kit's
models at 85 C and 1.08 V, run outside CI and not kept.

We made three attempts, each a complete netlist under
`design/mux/attempts/`. The regular ones, the two extra sizes and the two
bounds, are typed out by `typeout.py` beside them, and the others are
written by hand. `make mux-attempts` runs each in place of the mux
with `signoff sim signoff/mux.toml route ron leak follow -D mux=...`,
outside CI, the follow bench on the extracted OTA. The figures below are
from that run on the sources of commit 98104fb. Every attempt routes
without a misroute at all seven corners.

### Attempt 1: sizing

Width trades one row for the other, and a longer PMOS cuts its leakage
faster than it raises the resistance. The worst figure of each row, for the
plain gate, two more sizes and the kept gate:

| netlist | NMOS W/L | PMOS W/L | worst ron (kohm) | worst leak (pA) | follow (us) |
|---|---|---|---|---|---|
| plain.spice | 2 / 0.15 | 4 / 0.35 | 657.3 at ss_cold | 4,001,500 at fs_hot | 0.23 to 1.07 |
| size_wide.spice | 20 / 0.15 | 40 / 0.35 | 51.79 at ss_cold | 31,813,000 at fs_hot | 0.22 to 0.34 |
| size_long.spice | 2 / 0.15 | 4 / 1 | 5,503 at ss_cold | 58,515 at fs_hot | 0.23 to 1.17 |
| mux.spice, kept | 0.42 / 0.35 | 0.42 / 2 | 22,291 at ss_cold | 4,751 at fs_hot | 0.32 to 2.41 |

The plain gate, corner by corner:

| corner | ron (kohm) | leak (pA) | follow (us) |
|---|---|---|---|
| tt | 26.76 | 325,150 | 0.281 |
| ss_cold | 657.3 | 35,441 | 1.071 |
| ss_hot | 28.77 | 35,441 | 0.433 |
| ff_hot | 6.170 | 1,907,000 | 0.293 |
| ff_hot_1v32 | 6.170 | 2,241,000 | 0.225 |
| sf_cold | 277.0 | 13,530 | 0.305 |
| fs_hot | 8.530 | 4,001,500 | 0.271 |

Ten times the width takes the resistance from 657 to 52 kohm and the
leakage from 4.0 to 31.8 uA. The kept gate, the least widths with a 2 um
PMOS, still misses leak by 48 times at fs_hot and ron by 11,000 times at
ss_cold.

### Attempt 2: T-switch

`tswitch.spice` puts two plain gates in series in each channel, and while
the channel is off a third gate ties the middle node to a mid-rail level
from two res_high_po strips of about 50 kohm each.

| corner | ron (kohm) | leak (pA) | follow (us) |
|---|---|---|---|
| tt | 53.60 | 214,000 | 0.377 |
| ss_cold | 1,318 | 24,017 | 1.194 |
| ss_hot | 57.63 | 24,012 | 0.605 |
| ff_hot | 12.35 | 1,230,200 | 0.315 |
| ff_hot_1v32 | 12.35 | 1,427,300 | 0.225 |
| sf_cold | 555.4 | 8,259 | 0.307 |
| fs_hot | 17.07 | 2,610,700 | 0.275 |

The leakage falls only to 0.61 to 0.68 times the plain gate's, and the
resistance doubles. The leak row holds the output at a rail, so the gate
next to the output still has one device with its gate and source on one
rail, and the middle level only halves its drain voltage, which in weak
inversion moves the current little. A T-switch cuts the feedthrough from an
off input, which neither row measures, not the leakage into a driven
output.

### Attempt 3: boosted gate drive

A gate above vdd both turns the NMOS on harder and holds the PMOS off
harder. We first ran two bounds in which ideal sources, switched by the
selects, set the gate levels. They are studies, not designs.

| corner | positive rail: ron (kohm) | leak (pA) | both rails: ron (kohm) | leak (pA) |
|---|---|---|---|---|
| tt | 3.079 | 46.1 | 1.324 | 14.7 |
| ss_cold | 4.102 | 25.4 | 1.592 | 13.0 |
| ss_hot | 4.115 | 25.4 | 1.643 | 13.0 |
| ff_hot | 2.671 | 85.9 | 1.199 | 13.2 |
| ff_hot_1v32 | 2.671 | 139.8 | 1.199 | 43.4 |
| sf_cold | 3.478 | 112.4 | 1.218 | 13.0 |
| fs_hot | 3.049 | 22.9 | 1.474 | 13.5 |

- `bound_positive.spice` drives the gates between vss and 1.75 V, an
  NMOS 0.75 / 0.35 and a PMOS 20 / 0.5. The NMOS, whose gate rests at vss
  while off, still leaks about 40 pA a um at sf and 85 C, which keeps it
  narrow. Both rows miss, ron by 2 times and leak by 1.4 times.
- `bound_both.spice` adds a rail at -0.4 V, which turns the NMOS off hard
  and the PMOS on hard, so both switches can be 4 um wide. It meets both
  rows at every corner, the only netlist that does. No gate sees more than
  1.75 V to a channel at 0 V, or 1.72 V at ff_hot_1v32.

`boost.spice` builds the positive rail from our devices: a five-stage ring
oscillator, a cross-coupled doubler with 7 by 7 um MiM flying capacitors and
a 30 by 30 um reservoir, a PMOS clamp that holds the rail near
vdd + |VTP|, and a level shifter a channel. The benches are DC analyses, and
their solution holds the ring at its balance point, so there the pump never
runs, and their figures are those of a stalled pump:

| corner | ron (kohm) | leak (pA) | follow (us) |
|---|---|---|---|
| tt | 44.01 | 105,350 | 0.285 |
| ss_cold | 55,300 | 16,452 | 1000 |
| ss_hot | 44.17 | 16,452 | 0.351 |
| ff_hot | 8.681 | 703,340 | 0.277 |
| ff_hot_1v32 | 8.681 | 845,480 | 0.227 |
| sf_cold | 35,020 | 1,320,500 | 1.893 |
| fs_hot | 10.30 | 2,149,800 | 0.267 |

The follow bench is a transient, but at ss_cold the output has moved only
79 mV of its 100 mV step when the run ends, 5 us after the step, and the
bench prints 1000. We have not traced why.

With the pump running, in transient study decks that start the ring with
a short current pulse, at the kit's typical passives, run outside CI and not
kept, the rail sits between 1.13 V (fs_hot) and 1.66 V (sf_cold). The pump
draws 0.8 to 5.7 uA, with 26 to 60 mV of ripple on the rail and 24 to
44 uV at the output. ron at eight levels reads 4.59 kohm at best
(sf_cold) and 7.68 kohm at worst (fs_hot), and leak 33 pA at ss, 85 C but
524,500 pA at fs_hot. The clamp is what limits it: one PMOS threshold above
vdd is 1.56 to 1.66 V cold but only 0.05 to 0.17 V above vdd at fs and ff,
85 C, where the PMOS then leaks as before. A weaker clamp took the rail to
1.79 V at fs_hot but past 1.8 V at ss_cold, tt and ff_hot_1v32. The rows
need the rail held between about 1.6 and 1.8 V at every corner, which takes
a regulator, and a second, negative pump built of PMOS alone with stacked
drivers to close both rows as the bound does.

### Best figures

| row | best attempt | worst corner | figure |
|---|---|---|---|
| ron | plain gates ten times wider (size_wide.spice) | ss_cold | 51.79 kohm |
| ron | pumped gate drive, transient study | fs_hot | 7.68 kohm |
| leak | the kept gate (mux.spice) | fs_hot | 4,751 pA |

Both rows stay on `signoff/pending` with these figures. We keep the least
gate because leakage into a driven sensor input is what a front end cannot
correct: the sensor is biased through a high resistance, and the plain
gate's 4 uA at fs_hot would pull it to a rail, where the kept gate's 4.8 nA
moves it by millivolts. A pumped drive with a regulator and a negative rail
is the design that could meet both rows, at about twice the pump's 1,123
um2 of MiM and a few uA of supply current, with a clock inside the OTA's
band that the sensor node would see.

## Cross-checks

| figure | by the bench | by hand or a second simulation | test |
|---|---|---|---|
| ron at tt, 1.08 V, worst level 0.60 V | 1,041 kohm | 1,042.5 kohm from 1/(gds_n + gds_p) at Vds = 0 | mux-ron-against-hand |
| ron at tt, 1.08 V, 0.3 V | 19.42 kohm | 18.99 kohm from 1/(gds_n + gds_p) | mux-ron-against-hand |
| leak at ff_hot | 1,780 pA | 1,788 pA from the off devices of three channels | mux-leak-against-hand |
| diode reverse current at 1 V, 85 C | 24.81 and 22.14 pA | 24.81 and 22.15 pA from js and jsw | diode-reverse |

The figures are from `make test` in the same run of 607a080. The windows are 10 % for the mux and 2 %
for the diodes. `tests/mux.test` also runs each bench on stand-in muxes
built of ideal elements, with cases just either side of each limit and the
worst case first and last.

## Open items

- The layout inside guard rings, with signoff's drc, lvs and pex after
  extraction and the mux_gate_short fault, is not drawn yet. Until then the
  route row's item on the layout fails and stands on `signoff/pending`.
- ron and leak stay missed, with the best figures above.
- The mux's crossing study is not run.
