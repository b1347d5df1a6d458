# lieprim

lieprim is a library of analog layout primitives for SKY130, written as Magic
Tcl, and the blocks we build from them. The primitives paint their own layers
(shared-diffusion transistor rows, differential pairs, ratioed mirrors, guard
rings, and MiM capacitor and poly-resistor arrays) and each instance writes
its layout, its SPICE subcircuit and a placement record read back from the
finished cell. The first block is a two-stage Miller OTA
for a MEMS sensor front end at 1.2 V, then a 4:1 protected input mux.

## Commands

| command | does |
|---|---|
| `make` | builds every sample cell, the OTA's block cells and the ota cell from source in Magic, runs the placement check and the hand analysis, then `signoff run signoff/ota.toml` and `signoff run signoff/mux.toml` |
| `make blocks` | draws the OTA's block cells from `design/ota/blocks.tcl` |
| `make ota` | places and routes the ota cell from its blocks with `design/ota/ota.tcl` |
| `make schematic` | runs the OTA's benches on the schematic with `signoff sim`, for the table of rows |
| `make rows` | writes the table of every row on the schematic and after extraction into `doc/ota.md` (`doc/rows.py`) |
| `make datasheet` | `make rows`, `make pictures` and `make plots`, outside CI, since they gate nothing |
| `make pictures` | draws `doc/plots/blocks.png`, the block cells side by side, and `doc/plots/ota.png`, the ota cell, with KLayout's Python module |
| `make plots` | draws the Bode plot, the step response and the histograms of offset and gain into `doc/plots/` with gnuplot, from the curves that the benches of the last `make signoff` wrote; `SPEC=` names another run's `spec` folder and `PLOTS=` another output folder |
| `make crossings` | the crossing study outside CI: the loop, supply and startup benches on the extracted ota cell at all 135 crossings of process, supply, temperature and passives, then 40 mismatch samples at the three worst, written to `doc/crossings.md` by `design/ota/study.py` |
| `make mc-long` | 500 mismatch samples of the loop, offset and supply benches at tt and at the study's worst crossing, outside CI, written to `doc/mc_long.md` with histograms under `doc/plots/mc_long/`. It reads the crossing from the line that `design/ota/study.py crossings` writes into `doc/crossings.md`, and refuses runs at any other |
| `make check` | the placement checker on the record of every built cell |
| `make hand` | the OTA hand analysis from ngspice sweeps, written to `doc/ota_hand.md`: the procedure's sizes, then the netlist as built at every locked corner beside the simulated figures of `design/ota/simulated.csv` |
| `make test` | builds the sample cells, then runs the project's own tests (tcltest inside Magic), ending in a line `N passed, M failed` |
| `make views` | copies the emitted subcircuits over the committed ones in `cells/`, after a change made on purpose |
| `make clean` | removes `build/` |
| `.ci/run` | installs make, Tcl, Python and gnuplot where they are missing, checks the other tools, runs `make test` and `make`, draws the plots into `build/plots` from the sign-off run, and prints `signoff/pending` |

## Tools

We need Magic, Netgen, ngspice and KLayout on PATH, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. signoff judges
what we build and builds nothing. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints.

## CI

`.ci/run` must end within 60 minutes on a two-core machine. We time it on a
clean clone with the shared folder beside it as `../shared` and an empty
HOME, run as `taskset -c 0,1 bash .ci/run`.

| commit | wall time | builds, `make test`, placement check and hand analysis | spec check | faults check | verdict |
|---|---|---|---|---|---|
| a00428b | 28 min 07 s | 4 min 56 s | 1278 s | 113 s | exit 0, SIGNOFF OPEN |
| 45d4472 | 24 min 50 s | 3 min 22 s | 1198 s | 90 s | exit 0, SIGNOFF OPEN |
| e038724 | 25 min 42 s | 3 min 48 s | 1206 s | 108 s | exit 0, SIGNOFF OPEN |
| 006e618 | 25 min 52 s | 3 min 44 s | 1221 s | 107 s | exit 0, SIGNOFF OPEN |
| 8b860fb | 30 min 04 s | 4 min 37 s | 1251 s | 274 s | exit 0, SIGNOFF OPEN |
| 89f3daa | 35 min 30 s | 4 min 58 s | 1520 s | 311 s | exit 0, SIGNOFF OPEN |
| 6dbabeb | 24 min 59 s | 8 min 35 s | 721 s | 261 s | exit 0, SIGNOFF OPEN |
| 607a080 | 29 min 31 s | 9 min 04 s | 848 s | 256 s | exit 0, SIGNOFF PASS for ota, SIGNOFF OPEN for mux |

The spec check runs 670 simulations of the extracted ota cell: the loop
bench at ten corners, 40 mismatch samples at 1.08 V at every corner and 40 at
each of the two 1.32 V corners, the supply, offset and startup benches, and
from e038724 on the slew, cmrr, psrr and noise benches at ten corners.
006e618 adds the plots that CI draws from its own run, which take about a
second. 8b860fb adds no simulation to the spec check. Its tests of the
hand analysis and of the study's report writer, and the hand analysis's
longer mismatch deck, add about a minute before signoff starts.
The machine ran slower in the later runs. Eighteen runs of the loop, supply and
startup benches at two crossings (`signoff sim signoff/crossings.toml loop
supply startup --corner x_tt_room_typical,x_ss_hot_high --at
vdd=1.08,1.2,1.32 --samples 0`) took 1 min 23 s of processor time an hour
before the run of 8b860fb and 2 min 04 s just after the run of 89f3daa, and
the same spec check took 1520 s against 1251 s. The run of 89f3daa had the
machine to itself, while `make mc-long` ran on six other cores during most
of the run of 8b860fb. In both, the faults check started its faults two at
a time, where in the run of 006e618 five of them had started within 4 s
(the times of their run folders).
From 6dbabeb on, the tap strips between rows carry one contact every 5 um,
which takes the extracted ota cell from 14,526 to 5,223 wire resistors and
a loop run to about 1.4 times its floor with each rail joined into one node
(doc/ota.md, Rails of the extracted cell). The spec check makes the same 670
runs in half the time. Its `make test` adds the layout's before-and-after
test, which draws and extracts the earlier layout and runs nine benches on
each cell, and the tests of the placement check's groups, the study's worst
crossing and the cmrr and noise benches. Together they took the part before
signoff from 4 min 58 s to 8 min 35 s. Nothing but small scripts and edits
ran beside this run.
The design review timed commit defe2ce, with nine corners and the schematic
runs still in the build, at 35 min 55 s. By a00428b the schematic runs and
the table of rows had moved into `make datasheet`, and the loop and startup
benches had their cheaper sweep and steps (doc/ota.md, Cost of a run).
45d4472 added the spice option noopiter. While the run of a00428b went on,
single ngspice timings ran on two of the machine's other cores, and while
those of e038724 and 006e618 went on, other simulations ran on the other
six. The plan's
shares on two cores are 6 minutes for the builds, tests, placement check
and hand analysis and 22 for the OTA with its faults. At 6dbabeb these take
8 min 35 s and about 16 minutes, which leaves 35 minutes to the mux, the pad
and the instrumentation amplifier.
From 607a080 on, `make` runs `signoff run signoff/mux.toml` after the OTA's:
drc, lvs and pex of the ota cell once more, and 28 runs of the mux's
benches at seven corners, seven of them transients on the extracted ota
cell. It took 2 min 01 s, of which the spec check was 120 s, against the
mux's share of 4 minutes. The OTA's sign-off took 18 min 24 s, with the same
670 runs in its spec check as at 6dbabeb. `make test` adds the diode
primitive's tests, with the kit's KLayout deck on two diode cells, the
diodes' reverse current on the extracted ring samples, and the mux benches'
tests, and the part before signoff took 9 min 04 s. The times come from the
run folders of the clean clone. Nothing but this run used the machine's
other cores while it went on. The run leaves 30 minutes to the pad and the
instrumentation amplifier.

## Layout of the repository

| path | holds |
|---|---|
| `prims/` | the primitives, in namespace `lp::` (`load.tcl` sources them all) |
| `check/` | `placement.tcl`, the placement checker |
| `design/ota/` | `ota.spice`, the OTA's hand-written netlist, `hand.tcl`, its hand analysis, `simulated.csv`, the extracted cell's figures that the hand analysis is set against (a copy of signoff's spec/values.csv from one `signoff sim` run outside CI, named in `doc/ota_hand.md`), `study.py`, which writes the crossing study's and the long Monte Carlo's reports, `blocks.tcl`, which draws the block cells, `ota.tcl`, which places and routes them, and each block's schematic, the lines of `ota.spice` that it draws |
| `design/mux/` | `mux.spice`, the mux's hand-written netlist, and under `attempts/` the netlists of the stretch-row attempts of `doc/mux.md` |
| `benches/` | the ngspice benches that signoff runs, in a folder a block, `ota/` and `mux/` |
| `cells/` | `samples.tcl`, which draws the sample cells, and their emitted subcircuits |
| `signoff/` | `ota.toml`, `mux.toml`, `crossings.toml`, which adds the study's 45 corners to it (generated by `design/ota/study.py config`), the locked `*.limits.toml` and the open items in `pending` |
| `tests/` | tcltest files, their driver `all.tcl`, and the planted faults under `faults/` |
| `doc/` | the OTA's datasheet, its hand analysis, the mux's notes in `mux.md`, `rows.py`, which writes the datasheet's table of rows, notes on the primitives and the design review table, and under `plots/` the datasheet's pictures and plots, each beside the script that draws it, with `collect.py`, which gathers the benches' curves for gnuplot |

The limits files under `signoff/` are copies of the locked specification and
are never edited here.
