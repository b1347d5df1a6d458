# Sensor-input OTA

The OTA is an unbuffered two-stage Miller amplifier with a PMOS input pair, a
self-biased constant-gm reference and a vcm replica inside the cell, for a
MEMS sensor front end at 1.2 V. It follows the procedure of Design of an
Analog CMOS Interface for Resonant Microsensors (Chapter 4, sections 4.2.2 to
4.2.5). `make hand` sizes it from ngspice sweeps into `doc/ota_hand.md`, and
`design/ota/ota.spice` is the hand-written netlist, with every departure from
the hand sizes listed in that note. The layout is not drawn yet, so every row
below is measured on the schematic.

## Ports

| port | role |
|---|---|
| inp | non-inverting input |
| inn | inverting input |
| out | output, class A |
| vcm | input common-mode reference, an output of the cell |
| vdd | supply, 1.08 to 1.32 V |
| vss | ground |

## Devices

All devices take L = 2 um unless stated. Fingers appear one line each in the
netlist, and the end dummies that the primitives draw are in it too.

| device | role | size |
|---|---|---|
| M1, M2 | PMOS input pair on the tail, in its own well | 16 fingers of 25 um a side |
| M3, M4 | NMOS mirror load | 2 fingers of 8 um each |
| M5 | PMOS tail source | 4 fingers of 21 by 4 um |
| M6 | NMOS second stage | 8 fingers of 17.25 um |
| M7 | PMOS output source | 17 fingers of 21 by 4 um |
| M8 | PMOS diode of the reference, gate vbp | 1 finger of 21 by 4 um |
| Cc | Miller capacitor, cap_mim_m3_1, bottom plates on out | 6 units of 16.5 um, 3.33 pF |
| Rz | nulling resistor, res_high_po_0p35 | 2 units of 12.5 um, 26.8 kohm |
| MN1, MN2 | reference NMOS, 1 to 8 | 10 um fingers |
| Rref | reference resistor, res_high_po_0p35 | 5 units of 12.5 um, 67 kohm |
| msu1, msu2, msu3 | start-up branch | 0.42 by 20 um, 4 by 1 um, 4 by 1 um |
| mr3, mro, mr1, mra, mrs | vcm replica | see the netlist |

The reference sets 1.1 uA in M8 at tt, so I5 is 4.4 uA and I7 18.7 uA. Rz
and Rref are units of one resistor, so Rz gm6 holds over process.

## Operating point

The input window of the pair runs from VGS3 + VSD1,sat - |VGS1| to
VDD - VSD5,sat - |VGS1|. It is about 0.4 V wide and moves with the PMOS
threshold, so no fixed common mode fits every corner. The replica builds vcm
from VSS as VGS3 plus the drop of an NMOS diode, less |VGS| of a PMOS copy of
the pair run at a higher density. vcm therefore follows the window's bottom
edge and carries no supply ripple. The loop and offset benches bias inp
from the vcm pin through 1 Mohm with 1 uF to ground, as a sensor biased from
vcm would see it, because the vcm pin is too weak to hold the input against
the pair's gate capacitance at the loop's UGF. The supply and startup benches
tie inp to vcm directly, so the input follows vcm as the supply ramps.

The drops across M5 and M1 at vcm, printed by the supply bench in
`signoff sim signoff/ota.toml supply --schematic`:

| corner | vcm (V) | VSD of M5 (V) | VSD of M1 (V) | supply current (uA) |
|---|---|---|---|---|
| tt | 0.432 | 0.408 | 0.341 | 26.4 |
| ss_cold | 0.358 | 0.176 | 0.400 | 27.2 |
| ss_hot | 0.407 | 0.347 | 0.299 | 25.7 |
| ff_hot | 0.479 | 0.445 | 0.243 | 25.0 |
| ff_hot_1v32 | 0.492 | 0.653 | 0.258 | 35.2 |
| sf_cold | 0.218 | 0.269 | 0.363 | 22.4 |
| fs_hot | 0.645 | 0.331 | 0.300 | 29.6 |

## Benches

| bench | prints | method |
|---|---|---|
| loop | gain_db, ugf_mhz, pm_deg, pass | follower, loop broken at the output by Tian's double injection, two AC runs; UGF and margin at the first fall through 0 dB from the continuous phase; pass when all three meet their rows |
| supply | idd_ua, pass, vcm_v, vsd5_v, vsd1_v | follower operating point; pass when idd is at most 40 uA |
| offset | vos_mv | follower, out less inp |
| startup | start_us | supply ramp from 0 in 10 us; 1000 unless the operating-point current exceeds 10 uA, else the last entry into a 10 % band around it that holds to 60 us |

A loop that never crosses 0 dB prints a UGF of 0 and still prints a margin.
`tests/ota.test` runs the loop bench on a single-pole loop whose figures are
worked by hand (60 dB, 1 MHz, 89.7 degrees), and on one that never reaches
0 dB. It also runs the benches on ideal OTAs just either side of each limit
they judge: 65.9 and 66.1 dB, 1.98 and 2.02 MHz, 54.7 and 55.3 degrees,
39.9 and 40.1 uA, a running current of 9.9 and 10.1 uA, a surge before the
real start, and a current that leaves the band before the run ends.

## Results

`signoff run signoff/ota.toml` on the commit that added this note, on the
schematic at the seven locked corners with 10 pF load:

| row | limit | worst | where |
|---|---|---|---|
| gain | at least 66 dB | 68.27 dB | sf_cold |
| ugf | at least 2 MHz | 2.98 MHz | sf_cold |
| pm | at least 55 deg | 61.1 deg | ff_hot_1v32 |
| idd | at most 40 uA | 35.2 uA | ff_hot_1v32 |
| offset_sigma | at most 2.5 mV | 1.47 mV | tt, 40 samples |
| yield_1v08 | at least 0.95 | 1 | every corner, 40 samples at 1.08 V |
| startup | at most 20 us | 15.8 us | sf_cold |
| idd_yield (own row) | at least 0.95 | 1 | ff_hot_1v32, 40 samples |
| gain_74 (stretch) | at least 74 dB | 68.27 dB, missed | sf_cold |

Over mismatch at 1.08 V the loop bench's least figures are 67.9 dB and
2.62 MHz at sf_cold and 56.9 degrees at ff_hot_1v32
(`signoff sim signoff/ota.toml loop --schematic`). Supply current over
40 samples at ff_hot_1v32 runs from 33.7 to 38.3 uA.

The other stretch rows (slew, cmrr, psrr, noise, area) have no bench or
layout yet.

## Cross-checks

`tests/ota.test`, at tt:

| figure | bench | second simulation or hand figure |
|---|---|---|
| gain | 70.95 dB, loop probe | 70.95 dB, open loop with a DC servo |
| UGF | 3.87 MHz, loop probe | 4.19 MHz, open loop |
| phase margin | 74.3 deg, loop probe | 75.4 deg from a 0.001 % step overshoot, second order |
| supply current | 26.35 uA | 25.7 uA, hand analysis |
| offset sigma | 1.47 mV | 1.36 mV, Pelgrom with the hand analysis's A_VT |

At tt the margin is so large that the step barely overshoots, so the
second-order estimate there is weak evidence; the test still holds it to
5 degrees.

Without its start-up branch the reference stays dead at ss_cold and the
startup bench prints 1000 (`tests/ota.test`, and the startup_cut fault in
`signoff run`). Note that the supply bench's operating point finds the
running state even then, at 22.9 uA, which is why start-up is judged from
the transient.
