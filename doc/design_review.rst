Design review
=============

lieprim is a library of Magic Tcl layout primitives for SKY130 and the first
block built from them, a two-stage Miller OTA with a PMOS input pair for a MEMS
sensor front end at 1.2 V. The primitives paint shared-diffusion rows, pairs,
mirrors, capacitor and resistor arrays and guard rings, and each one emits its
layout, its SPICE subcircuit and a placement record read back from the finished
cell.

This note is our table of the findings in the plan's review and how the project
covers each one. The transistor primitives, the guard rings, the MiM and
resistor arrays, the placement records, the placement checker, the hand
analysis, and the OTA's netlist and four binding benches exist, with the
pair_aabb, ring_gap and startup_cut faults. The OTA layout, the other benches,
the mux and the other faults are not built yet. For those, the
coverage entry names the test or run that will cover the finding once its part
lands.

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
       and vcm at the seven locked corners. Not built yet: the gain and
       yield_1v08 rows at sf_cold and fs_hot, and the crossing study
   * - 2
     - The constant-gm reference draws current as T/R, so supply current peaks
       at 85 C with low resistors. At 1.32 V that is about 42 uA from 30 uA at
       tt, and no locked corner was hot with low R.
     - high
     - The budget is set at 85 C, low R, 1.32 V (about 1.4 times tt), which
       holds tt near 27 uA. Corner ff_hot_1v32 is locked.
     - ``make hand`` predicts idd at ff_hot_1v32 with currents scaled as T/R.
       Not built yet: the idd row and the test that compares the prediction
       with the simulated figure
   * - 3
     - Mirroring I6 from M4 at gm/ID 14 (gm3/gm1 = 0.7) gives I6 near 32 uA,
       which takes the total to 40 uA at tt.
     - high
     - M4 and M6 share one current density at gm/ID 20 to 24, so gm3 is near
       gm1 and I6 near 19 uA. Offset is restored with a pair of at least
       150 um2 and loads of at least 60 um2 each.
     - ``tests/hand.test`` (i6-mirror, i6-gm6): the hand analysis prints I6
       both ways and keeps the greater. Not built yet: the idd and
       offset_sigma rows and the hand against simulation comparison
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
       crossing (``tests/ota.test``, loop-bench-no-crossing). Not built yet:
       the miller_via_pm fault, which needs the layout
   * - 7
     - A reference that never starts still passed the start-up bench, because
       90 % of its own dead final current is reached during the ramp.
     - medium
     - start_us is measured against the same corner's operating-point current
       and is 1000 when that level is never reached. Removing the start-up
       branch must fail the row.
     - startup row at every corner on the schematic, and the startup_cut
       fault in ``signoff run signoff/ota.toml`` (1000 us with the branch
       cut); ``tests/ota.test`` (startup-cut) at ss_cold
   * - 8
     - R and C extraction was asked for on the passive sample cells and the
       mux, where Magic's resistance extraction can fail, and one failed
       extraction would fail every landing.
     - medium
     - "c" on the passive sample cells, which have no bench. The mux tries
       "rc" and falls back to "c" with a 'tool:' row if Magic fails.
     - signoff pex items: the transistor sample cells take "rc", and the ring
       samples and the passive arrays lp_mim_1to3 and lp_res_2and4 take "c"
       and pass. The mux is not built yet
   * - 9
     - Gain had no budget and closed with less than 2 dB to spare at 85 C,
       where gm/ID drops by about 15 %.
     - medium
     - A per-stage gain budget with 3 dB margin at the hot 1.08 V corners,
       with L = 2 um for M5, M7 and M8 and 2 to 4 um for M3, M4 and M6.
     - ``make hand`` predicts the gain at every locked corner. Not built
       yet: the gain row at ss_hot, ff_hot and fs_hot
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
sf_cold covers. Neither exists yet.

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
     - fixed in ``benches/startup.sp``; the startup_cut fault is caught with
       1000 us, and with the branch cut the operating point still finds the
       running state (22.9 uA at ss_cold), as the case feared
   * - S2
     - The crossing study runs only the shortest OTA bench (supply or offset).
       A crossing such as sf, 1.08 V, -20 C with high R and C, where UGF and
       gain are lowest, would pass without notice.
     - The study runs the loop, supply and startup benches at all 135 OTA
       crossings and compares each figure with its locked limit.
     - not built yet, kept on signoff/pending under lieprim:study:crossings
   * - S3
     - Supply current is checked once per corner against a 37.8 uA budget,
       about 6 % under the 40 uA limit, while its mismatch sigma is near 4 %.
     - The supply bench prints pass = 1 at or below 40 uA. A binding row of
       our own runs it at ff_hot_1v32 with 40 mismatch samples and needs a mean
       of at least 0.95.
     - the supply bench prints pass, and the row idd_yield of
       ``signoff/ota.toml`` takes 40 samples at ff_hot_1v32: mean 1, with
       33.7 to 38.3 uA. It stands as a stretch row until the layout exists,
       because the lock lets signoff/pending hold no new signoff row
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
       copy), with at least 0.1 V to each edge and 0.218 V over VSS at
       sf_cold on the schematic. The psrr bench is not written yet
       (lieprim:stretch:psrr)
