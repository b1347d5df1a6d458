Design review
=============

lieprim is a library of Magic Tcl layout primitives for SKY130 and the first
block built from them, a two-stage Miller OTA with a PMOS input pair for a MEMS
sensor front end at 1.2 V. The primitives paint shared-diffusion rows, pairs,
mirrors, capacitor and resistor arrays and guard rings, and each one emits its
layout, its SPICE subcircuit and a placement record read back from the finished
cell.

This note is our table of the findings in the plan's reviews and how the
project covers each one. The transistor primitives with the multi-row mirror,
the guard rings, the MiM and resistor arrays, the placement records, the
placement checker, the hand analysis, the OTA's netlist with its four
binding benches and the step bench, and the OTA's six block cells exist, with
the pair_aabb, ring_gap, load_aabb and startup_cut faults. The ota cell is
placed and routed from its blocks, and every binding row is judged on its
R-C extracted netlist at the ten locked corners by ``signoff run
signoff/ota.toml``, with the miller_quarter, miller_via_lvs and
miller_via_pm faults. The slew, cmrr, psrr and noise benches measure the
stretch rows in the same run. Outside CI, ``make crossings`` runs the
crossing study on the extracted ota cell at 135 crossings, and ``make
mc-long`` the long Monte Carlo of 500 samples. The mux and its fault are not
built yet, and neither are the next release's analog pad and instrumentation
amplifier. For those, the coverage entry names the test or run that will
cover the finding once its part lands.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by (test or run)
   * - 1
     - The pair's common-mode window is about 0.35 V wide but follows the PMOS
       threshold. At 1.08 V its top falls to about 0.27 V (slow PMOS, -20 C)
       and its bottom rises to about 0.36 V (fast PMOS, slow NMOS, 85 C), so a
       fixed 0.30 V input leaves the first stage without gain.
     - high
     - The OTA drives a vcm pin from a replica of the window's top edge less a
       fixed drop, and every bench biases its inputs from it. Corners sf_cold
       and fs_hot are locked.
     - ``make hand`` (``doc/ota_hand.md``) checks the window and the M6
       headroom at sf_cold before it sizes anything, and prints both edges
       and vcm at the locked corners. The gain and yield_1v08 rows run at
       sf_cold and fs_hot (and at sf_cold_slow, fs_hot_1v32 and sf_hot_slow) on the R-C
       extracted ota cell in ``signoff run signoff/ota.toml``, and the supply bench
       prints vcm and the drops across M5 and M1 at every corner. ``make
       crossings`` (``doc/crossings.md``), outside CI, prints the same three
       figures at all 135 crossings of the extracted ota cell
   * - 2
     - The constant-gm reference draws current as T/R, so supply current peaks
       at 85 C with low resistors. At 1.32 V that is about 42 uA from 30 uA at
       tt, and no locked corner was hot with low R.
     - high
     - The budget is set at 85 C, low R, 1.32 V (about 1.4 times tt), which
       holds tt near 27 uA. Corner ff_hot_1v32 is locked.
     - ``make hand`` predicts idd at ff_hot_1v32 with currents scaled as T/R.
       The idd row runs at every corner and idd_yield over 40 samples at
       ff_hot_1v32 and fs_hot_1v32, on the extracted ota cell. ``tests/ota.test``
       (idd-against-hand) compares the prediction with the simulated figure
       at tt only. ``doc/ota_hand.md`` (Against simulation) sets the
       prediction beside the extracted cell's figure at every locked corner,
       from one ``signoff sim`` run outside CI
   * - 3
     - Mirroring I6 from M4 at gm/ID 14 (gm3/gm1 = 0.7) gives I6 near 32 uA,
       which takes the total to 40 uA at tt.
     - high
     - M4 and M6 share one current density at gm/ID 20 to 24, so gm3 is near
       gm1 and I6 near 19 uA. Offset is restored with a pair of at least
       150 um2 and loads of at least 60 um2 each.
     - ``tests/hand.test`` (i6-mirror, i6-gm6): the hand analysis prints I6
       both ways and keeps the greater. The idd and offset_sigma rows run on
       the extracted ota cell, and ``tests/ota.test`` (idd-against-hand,
       offset-against-pelgrom) compares both with the hand figures at tt
   * - 4
     - In a shared-diffusion ABBA row the end dummy shares the tail or a drain,
       so a dummy rule asking for gate, source and drain on one supply fails
       the clean pair.
     - high
     - A dummy's gate holds it off, and its source and drain sit on one net,
       either a supply or the row's common source.
     - ``tests/placement.test``: the records of clean pairs and a mirror from
       the generators pass (clean-cells), a row without its right dummy fails
       (dummies-right-missing), and a dummy whose gate is on a signal net
       fails (dummies-gate-signal)
   * - 5
     - Every verdict line printed "centroid" or "ring", and one cell name held
       "ring", so a fault's ``says`` text matched any failure, even a generator
       crash that left no record.
     - medium
     - Each rule prints its own failure text (centroid mismatch, dummy
       missing, ring open) and only when it fails. No cell name holds those
       words.
     - ``tests/placement.test``: a missing record fails, exits non-zero and
       prints none of the three texts (record-missing); the pair_aabb and
       ring_gap faults of ``signoff run signoff/ota.toml`` are caught with
       their own texts
   * - 6
     - With every via to the Miller capacitor's top plate removed, that plate
       connects only through capacitors. The operating point is singular and
       the run crashes, which signoff does not count as a catch.
     - high
     - ``rshunt=1e12`` in the spice options, and the loop bench prints a phase
       margin from the continuous phase even without a clean crossing.
     - ``rshunt=1e12`` is in the spice options of ``signoff/ota.toml``, and
       the loop bench prints a margin from the continuous phase without a
       crossing (``tests/ota.test``, loop-bench-no-crossing). The
       miller_via_pm fault removes the via stack on the extracted ota cell,
       and the faults check of ``signoff run signoff/ota.toml`` finds the pm
       row failed there
   * - 7
     - A reference that never starts still passed the start-up bench, because
       90 % of its own dead final current is reached during the ramp.
     - medium
     - start_us is measured against the same corner's operating-point current
       and is 1000 when that level is never reached. Removing the start-up
       branch must fail the row.
     - startup row at every corner on the extracted ota cell, and the
       startup_cut fault in ``signoff run signoff/ota.toml``, which leaves
       out the route of su in the layout and the netlist (1000 us with the
       branch cut); ``tests/ota.test`` (startup-cut) at ss_cold on the
       schematic
   * - 8
     - R and C extraction was asked for on the passive sample cells and the
       mux, where Magic's resistance extraction can fail, and one failed
       extraction would fail every landing.
     - medium
     - "c" on the passive sample cells, which have no bench. The mux tries
       "rc" and falls back to "c" with a 'tool:' row if Magic fails.
     - signoff pex items: the transistor sample cells take "rc", and the ring
       samples and the passive arrays lp_mim_1to3 and lp_res_2and4 take "c"
       and pass, as does the multi-row mirror sample lp_mirror_rows3 with
       "rc", and the ota cell with "rc". The mux is not built yet
   * - 9
     - Gain had no budget and closed with less than 2 dB to spare at 85 C,
       where gm/ID drops by about 15 %.
     - medium
     - A per-stage gain budget with 3 dB margin at the hot 1.08 V corners,
       with L = 2 um for M5, M7 and M8 and 2 to 4 um for M3, M4 and M6.
     - ``make hand`` predicts the gain at every locked corner, and the gain
       row runs at ss_hot, ff_hot and fs_hot on the extracted ota cell
   * - 10
     - A plain transmission gate misses both mux stretch rows at 1.08 V.
       VTN + \|VTP\| exceeds the mid-rail drive at ss and -20 C, and an off
       switch wide enough for 2 kohm leaks about 1 nA at ff and 85 C.
     - medium
     - The plain gate carries the route row and the planted fault. A T-switch
       and a boosted gate drive within the 1.8 V oxide limit are then studied,
       and the best figures are recorded with their analysis.
     - not built yet; ron and leak stretch rows, and the mux study report

Fixing finding 1 adds one constraint. In the follower the output sits at vcm,
which at sf_cold must stay below the 0.27 V top edge and about 0.2 V above VSS
to keep M6 saturated. The plan answers with a deep weak-inversion pair and a
low-saturation tail, which the hand analysis checks first and the gain row at
sf_cold covers.

The slew stretch row is out of reach for a class-A output stage within 40 uA
into 10 pF, by the plan's own analysis. It stays printed as unmet with its best
figure.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan and the specification found four more cases.
Nothing was simulated for them when they were found. The rules below went
into the benches and the netlist as those were written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 40 22

   * - #
     - case
     - rule taken into the plan
     - state
   * - S1
     - The start-up bench can still pass a dead reference. The .op may settle
       in the zero-current state, 90 % of a leakage current is then reached
       during the ramp, and a short surge counts as the first crossing.
     - start_us is 1000 unless the .op supply current is above 10 uA. The
       time taken is the last entry into a 10 % band around that current, and
       the current must stay inside the band until the run ends.
     - fixed in ``benches/ota/startup.sp``; the startup_cut fault is caught with
       1000 us, and with the branch cut the operating point still finds the
       running state (22.9 uA at ss_cold), as the case feared
   * - S2
     - The crossing study runs only the shortest OTA bench (supply or offset).
       A crossing such as sf, 1.08 V, -20 C with high R and C, where UGF and
       gain are lowest, would pass without notice.
     - The study runs the loop, supply and startup benches at all 135 OTA
       crossings and compares each figure with its locked limit.
     - ``make crossings``, outside CI, runs the loop, supply and startup
       benches on the extracted ota cell at all 135 crossings, and
       ``doc/crossings.md`` sets each figure against its locked limit. Every
       point meets every row
   * - S3
     - Supply current is checked once per corner against a 37.8 uA budget,
       about 6 % under the 40 uA limit, while its mismatch sigma is near 4 %.
     - The supply bench prints pass = 1 at or below 40 uA. A binding row of
       our own runs it at ff_hot_1v32 with 40 mismatch samples and needs a mean
       of at least 0.95.
     - the supply bench prints pass, and the locked binding row idd_yield
       takes 40 samples at ff_hot_1v32 and fs_hot_1v32: mean 1 at both on
       the extracted ota cell, with 33.53 to 36.67 uA and 35.11 to 38.27 uA
       in the ``.ci/run`` of commit c3d3cb8
   * - S4
     - A vcm taken as VDD - VSD5 - \|VGS1\| less 130 mV tracks VDD one for one.
       Supply ripple then reaches the sensor and the follower output, and psrr
       is near 0 dB.
     - vcm is derived from the window's bottom edge, VGS3 + VSD1,sat -
       \|VGS1\| plus about 0.25 V, referred to VSS. The psrr bench keeps its
       input on the vcm pin. With the plan's window (0.35 V wide, top edge
       about 0.27 V at sf_cold, bottom edge about 0.36 V at fs_hot) this vcm
       sits about 0.1 V under the top edge at both corners. At sf_cold it is
       then near 0.17 V, under the 0.2 V that M6 needs in the follower.
       ``make hand`` gives 0.170 V there, 0.03 V short of that headroom, so
       the netlist has to settle the offset of 0.25 V by simulation at
       sf_cold and fs_hot.
     - the vcm replica of ``design/ota/ota.spice`` refers vcm to VSS from
       the bottom edge (VGS3 plus an NMOS diode, less the \|VGS\| of a pair
       copy), and stays 0.22 V over VSS at sf_cold and sf_cold_slow on the
       schematic. It does not track VDD one for one, but its replica current
       comes from the PMOS mirror, so 1 kHz ripple on VDD still reaches vcm
       and the follower's output at -35.0 dB at tt (``tests/ota.test``,
       vcm-ripple). The psrr bench keeps the input on the vcm pin and misses
       the stretch row on the extracted ota cell, 6.75 dB at ss_cold, with
       nearly all of the ripple coming in through that pin
       (lieprim:stretch:psrr, and P5 below)

Second round: the OTA layout and the mux
----------------------------------------

The plan's second review (rows L1 to L5 of its design review) read the layout
section, the mux section and the study paragraphs, with ngspice runs and an
estimate of the layout's parasitics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by (test or run)
   * - L1
     - The PMOS mirror in one row breaks the area row. One row with at most
       one odd group needs 56 to 96 fingers at a 4.28 um pitch, 240 to
       420 um long, and signoff's area figure is the bounding box.
     - medium
     - ``lp::mirror -rows N`` folds the units into N rows in 2-D common
       centroid. The netlist's PMOS mirror is 48 units of two fingers for
       eight rows of six, 66 um wide in a trial build, no wider than the
       Miller capacitor's block.
     - the sample lp_mirror_rows3 and the block ota_pmos in ``signoff run
       signoff/ota.toml`` (drc, lvs and pex with "rc") and ``make check``;
       ``tests/mirror.test`` (rows-clean, rows-swapped, rows-dummy-removed
       and the input cases). ota_pmos is 68.83 um wide against 79.10 um for
       ota_cc, with an n-tap strip after every second mirror row for the
       latch-up rule LU.3 (``tests/drc.test``, drc-block-unstrapped shows
       the rule broken without them). The area row is measured on the ota
       cell, 25,106 um2, missed, and stays listed as lieprim:stretch:area
       with the lever that would close it (``doc/ota.md``, Area)
   * - L2
     - Phase margin after layout is thin: the review's estimate of the
       parasitics takes 61.1 degrees on the schematic to 57.5 to 58.4 at
       85 C, 1.32 V with low passives, and 55.6 for the worst of 40 samples.
     - medium
     - Size for at least 60 degrees after extraction. The compensation is
       redesigned by the procedure (zero on the second pole, a smaller M6,
       I5 raised against I7), and the schematic holds 65.6 degrees nominal
       and 65.0 over 40 samples at fs_hot_1v32. The layout keeps x2 and nz
       short (nz 25 um from Rz to the capacitor, x2 60 um to the load mirror
       and 45 um on to Rz) and routes x1 and x2 as a matched pair.
     - the pm and pm_mismatch rows on the R-C extracted ota cell in
       ``signoff run signoff/ota.toml`` (``.ci/run``): 60.9 degrees nominal
       and 60.3 for the worst of 40 samples, both at fs_hot_1v32, beside the
       schematic's figures in the table of ``doc/ota.md``. The crossing
       study on the extracted ota cell (``doc/crossings.md``) puts the least
       margin, 60.32 degrees, at ss, 85 C, low passives, 1.2 V, where no
       corner is locked, and 59.70 for the worst of 40 samples there
   * - L3
     - A fault that patches a generator never reaches the GDS, because
       signoff builds nothing.
     - medium
     - Every fault that patches Tcl has a ``build`` line.
     - pair_aabb and ring_gap carry ``build = "make cells"``, load_aabb
       ``build = "make blocks"``, and miller_quarter, miller_via_lvs,
       miller_via_pm and startup_cut ``build = "make ota"``, which redraws
       the blocks and the ota cell, in ``signoff/ota.toml``; the faults
       check of ``signoff run signoff/ota.toml`` in ``.ci/run`` catches
       each. Not built yet: mux_gate_short, with the mux layout
   * - L4
     - A single-capacitor MiM array joins its top plates in metal4 with no
       via, so removing the capacitor's vias removes nothing.
     - medium
     - The via fault removes the via stack where the capacitor's metal4 bus
       meets nz's route. ``design/ota/ota.tcl`` draws that junction as 3 by
       3 via2 and 3 by 3 via3 at the foot of the capacitor's nz spine, the
       one path to the top plates, and ``tests/faults/miller_via.patch``
       removes all 18.
     - miller_via_lvs (the lvs check fails on the ota cell) and
       miller_via_pm (the pm row fails on the extracted ota cell), in the
       faults check of ``signoff run signoff/ota.toml`` in ``.ci/run``
   * - L5
     - The placement checker fails a clean single-capacitor MiM array with
       dummies, with a blank net name, because the common net of a one-group
       array is empty. The OTA's Miller capacitor is such an array.
     - high
     - The checker takes the bottom plate as the common net of capacitors in
       parallel, and the terminal on the bulk for MOS devices in parallel.
     - ``tests/cases/lp_mim_single.rec`` and ``tests/placement.test``
       (single-passes, single-dummy-on-top, single-end-dropped,
       parallel-source and the other parallel cases), and ``make check`` on
       the OTA's capacitor block ota_cc

Third round: the analog pad and the instrumentation amplifier
-------------------------------------------------------------

The plan's third review (rows N1 to N8 of the design review of the plan) read
the next release's section, with the OTA's extracted figures beside it. It
worked by hand and with single-device ngspice probes of the kit's models, for
the off and on current of nfet_01v8_lvt, gate capacitance, the output
conductance of M5, M6 and M7, and both protection diodes up to 13.3 A.

The pad and the instrumentation amplifier (IA) are not built yet. Every
coverage entry below except N5 is planned and has not run. It names the row,
bench test or fault that will cover the finding once its block lands. N5,
the cost of CI, is covered by the OTA's own measurement now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by (test or run)
   * - N1
     - At 100 V/V many parts put the IA's output at a rail. The input OTAs'
       offsets of 1.74 mV sigma each give an output sigma of 247 mV, while
       the third OTA is linear only from about 0.15 to 0.88 V at 1.08 V.
       That leaves 1.48 sigma of room each side, so about one part in seven
       clips. The 3.5 mV offset row cannot see this, and a clipped sample
       reads its cmrr and offset at a dead operating point.
     - high
     - The gain drops to 40 V/V, for an output sigma near 100 mV and more
       than 3.5 sigma of room. ref sits in the middle of the output range.
       A gain_mismatch row holds the gain of every sample at its own
       operating point, at tt and sf_hot_slow.
     - Planned and not run, since the IA is not built yet. The gain_mismatch
       row, 40 samples at tt and 40 at sf_hot_slow
   * - N2
     - The step row cannot fail. A 10 mV differential step at 100 V/V asks
       for a 1 V output step in a 0.73 V range, so the output runs flat into
       the rail and reads about 0 % overshoot whatever the margin. The IA has
       no other stability check.
     - high
     - A 1 mV step around the output's own level, on both edges. The run
       fails when the settled step leaves the gain row's range. A loop-gain
       probe of the third OTA's loop at tt is the bench's second simulation.
     - Planned and not run, since the IA is not built yet. The step row with
       its bench test, and the comparison with the loop-gain probe
   * - N3
     - A human-body-model source with no rise time fails every clamp. At
       1.33 A into a rail of 2 to 50 pF, vdd passes 3.6 V within 5 to
       135 ps, far sooner than three inverters can turn on a big FET with
       about 5 pF of gate. esd_rail and esd_core would fail on any design,
       and clamp_cap_open would prove nothing.
     - high
     - The stress bench models the tester network of the standard
       (JS-001) with its series inductance and stray capacitance. A test
       checks that network's short-circuit waveform against the standard
       before any cell is judged with it.
     - Planned and not run, since the pad is not built yet. A bench test of
       the waveform into a short, then the esd_rail row and the
       clamp_cap_open fault
   * - N4
     - The kit's protection diodes carry 1.33 A at 1.18 V when drawn 2 by
       2 um and at 1.04 V at 400 um2. Their series resistance is divided by
       the instance area and leaves about 1e-12 ohm, so no row keeps the
       diodes large, while leakage and capacitance reward small ones.
     - high
     - The ESD bench puts 600 ohm um2 divided by the drawn area in series
       with each diode, as a stated assumption. Each primary diode gets at
       least 150 um of perimeter, which the placement checker reads from the
       pad's record. The pad_diode_quarter fault draws the diode to vss at a
       quarter of that perimeter.
     - Planned and not run, since the pad is not built yet. The perimeter
       rule of the placement check, and the pad_diode_quarter fault, which
       that check must fail
   * - N5
     - CI no longer fits in 60 minutes on two cores. The OTA alone takes up
       to 104 core-minutes (13 minutes on eight cores), with 369 loop runs of
       about 8 s each. The IA, with three extracted OTAs, and the pad add at
       least 19 minutes more on two cores.
     - high
     - We measure CI on two cores before either block is designed, cut the
       OTA's cost first, and budget the new blocks from the measured run.
       The IA runs at five corners, with mismatch samples at two of them.
     - The two-core CI measurement, a clean clone run by ``taskset -c 0,1
       bash .ci/run`` with an empty HOME, recorded with its commit in the CI
       section of ``README.md``. The OTA's cost was cut first: the schematic
       runs left the build, and the loop and startup benches and the spice
       options each got cheaper with a before-and-after test
       (``tests/ota.test``, benches-before-after), and the tap strips'
       sparser contacts halved the spec check (P4). The plan gives the pad
       8 and the IA 15 of the 60 minutes, and each measures its share when
       it lands
   * - N6
     - Two stages with 30 dB of loop gain each take the IA's gain 6 % low,
       and at the slow corner the gain droops about 5 % at 50 kHz.
     - low
     - The resistors that load the OTAs are sized so that each stage keeps
       at least 32 dB. The datasheet gives the gain at 50 kHz beside the
       1 kHz row.
     - Planned and not run, since the IA is not built yet. The gain row at
       1 kHz and the 50 kHz gain in the IA's datasheet
   * - N7
     - Moving a single unit from R2 to R1 escapes once R1 has 32 or more
       units, because the CMRR stays above 70 dB.
     - low
     - The fault moves enough units for a 10 % ratio error on one side, and
       its patch says how many and why.
     - Planned and not run, since the IA is not built yet. The ia_r2_ratio
       fault, which the cmrr row must fail
   * - N8
     - pad_leak could fail at ff_hot_1v32 through an off mux switch on the
       pad's node, whose leakage belongs to the mux's own row.
     - low
     - pad_leak is taken on the pad cell alone.
     - Planned and not run, since the pad is not built yet. The pad_leak row
       on the pad cell alone

The review also checked, and found sound, the clamp's leakage at
L = 0.35 um (about 91 nA at ff, 85 C and 1.32 V), the IA's noise (about
48 nV/rtHz), its bandwidth at the slowest corner, its supply current, the
CMRR that resistor mismatch allows, and the 10 us power-up ramp, where the
timer lags vdd by 0.13 V and nothing triggers falsely.

It did not check the inverter chain's trip points at low supply during the
ramp, nor latch-up from substrate injection. Neither is covered by a row of
the plan, so we do not count them as closed.

Fourth round: the cost repair, the stretch rows, the pad and the IA
-------------------------------------------------------------------

The plan's fourth review (rows P1 to P5 of the design review of the plan)
read the issues for the repair of a run's cost, the stretch rows, the pad
and the first step of the IA before they were filed, with the locked
limits, the OTA's extracted figures and probes of its window, load limit
and vcm pin. It worked by hand and with single-device ngspice probes. The
IA's corners went from ten to six.

The pad and the IA are not built yet, so the coverage entries of P1 to P3
are planned and have not run. Each names the row, bench test or fault that
will cover the finding once its block lands. P4 is covered by the tap
strips' sparser contacts, their test and the CI table of ``README.md``.
P5's record is carried by issue 27 and is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by (test or run)
   * - P1
     - With 32 dB of loop gain a stage, the IA's gain has no room for
       mismatch. At sf_hot_slow the nominal gain comes to 40 x
       (39.8/40.8)^2 = 38.06 V/V, just over the 38 V/V floor, and the
       res_high_po units spread it by about 1 % sigma, so about a third of
       the 40 samples there fall under the floor.
     - high
     - The IA's hand analysis prints the gain's spread. Each stage's loop
       gain and the resistor ratios are set so that the nominal gain stays
       at least 4 sigma inside 38 to 42 V/V at every corner, which takes
       about 40 dB a stage, or ratios set for the slow corner.
     - Planned and not run, since the IA is not built yet. The
       gain_mismatch row of ``signoff/ia.limits.toml``, 40 samples at tt
       and 40 at sf_hot_slow, and the spread in the IA's hand analysis
   * - P2
     - A plain zap deck cannot put series resistance on the protection
       diodes. signoff drops a deck's own copies of cells, so the deck never
       reaches the diodes inside padframe. On the kit's models alone a 2 by
       2 um diode carries 1.33 A at 1.08 to 1.18 V, so esd_core could not
       tell a small diode from a large one.
     - high
     - zap is a ``command`` bench that writes the resistors into its own
       copy of the netlist that signoff hands it, and a test counts one
       resistor for each diode.
     - Planned and not run, since the pad is not built yet. The zap bench's
       test that counts the resistors, and the pad_diode_quarter fault
   * - P3
     - A clamp sized for esd_rail alone fails esd_core. In a positive zap
       into the pad against vss the current runs through the primary diode
       into vdd and down the clamp, and the mux's own diode holds core 0.75
       to 1.1 V over vdd. A clamp of about 1,860 um that holds vdd at 3.3 V
       at the 1.33 A peak lets core reach 4.05 to 4.4 V, over the 3.6 V row.
     - medium
     - The clamp is sized for vdd near 2.5 V at 1.33 A, about 2,700 um at
       L = 0.35 um, which leaks about 100 nA at ff, 85 C and 1.32 V against
       the 500 nA row.
     - Planned and not run, since the pad is not built yet. The esd_core
       and clamp_leak rows of ``signoff/pad.limits.toml``
   * - P4
     - CI has no room left for the pad and the IA. The OTA alone took
       32 min 46 s on two cores at ddd24b8. The IA at ten corners would add
       about 150 runs of 10.5 s, 13 minutes, which leaves 14 for the mux,
       the pad and every new extraction and fault.
     - high
     - The extracted OTA's networks on vdd and vss are repaired in the
       layout until a loop run takes at most 2.5 s on one core, about 1.4
       times the 1.75 s that the same run takes at tt with each rail
       collapsed to one node. No row, corner or sample count is eased, and
       the rails' real resistance stays in the extracted netlist.
       The IA runs at six corners, and the plan gives each block a share of
       the 60 minutes.
     - The tap strips between rows carry one contact every 5 um, which
       takes the extracted ota cell from 14,526 to 5,223 wire resistors and
       a loop run to 1.25 to 1.42 times the rails' floor (``doc/ota.md``,
       Rails of the extracted cell). ``tests/ota.test``
       (layout-before-after) runs every bench at tt on the cell with the
       earlier strips and the present one. The CI table of ``README.md``
       records the two-core time of a clean-clone ``.ci/run`` at each
       landing
   * - P5
     - The vcm filter proposed for the psrr row can be neither judged nor
       met. Its pseudo-resistor of two pfet_01v8_lvt reads 0.35 Gohm at fs,
       85 C and 5.9 Tohm at ss, -20 C, against the 1e12 ohm rshunt of the
       spice options, and it would take seconds per pF to settle cold. Even
       with a perfectly quiet input the follower rejects only 58.5 dB at
       ss_cold, under the 60 dB row.
     - medium
     - The filter attempt is dropped. The PSRR record gains the bound that a
       quiet input sets.
     - The record of lieprim:stretch:psrr with the quiet-input bound, which
       issue 27 carries and which is not written yet. ``doc/ota.md``
       (Supply rejection) gives the follower's rejection with a quiet input
       from schematic runs outside CI, 59.4 dB at ss_cold

The review also raised three smaller points. The slew bench's 0.2 V
follower step reads the bandwidth, about 1 V/us at 2.27 MHz, rather than
the slew rate, so the slew figures of ``doc/ota.md`` and
lieprim:stretch:slew come from that step. The issue for the stretch rows is
to mend the bench, and that is not done yet. N1 and the plan's cost section
named sf_cold_slow for the IA's mismatch runs, where the lock has
sf_hot_slow. The plan was fixed, and N1 above now names sf_hot_slow. The
ia_r2_ratio fault at 10 % takes the CMRR near 54 dB rather than 60 dB, which
the plan now states.
