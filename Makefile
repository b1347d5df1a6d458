MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMS = $(wildcard prims/*.tcl)
SAMPLES = lp_pair_abba lp_pair_centroid lp_mirror_1to4 lp_mirror_rows3 lp_ring_ptap lp_ring_nwell lp_mim_1to3 lp_res_2and4

# make datasheet, which gates nothing, stays out of the build that CI runs
all: check hand signoff

# LAYOUTS AND SUBCIRCUITS
cells: build/cells.done

build/cells.done: cells/samples.tcl $(PRIMS)
	rm -rf build/mag build/gds build/spice build/ext build/records
	mkdir -p build
	$(MAGIC) cells/samples.tcl < /dev/null > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	touch $@

# The OTA's block cells, drawn after the samples because make cells clears build/
blocks: build/blocks.done

build/blocks.done: build/cells.done design/ota/blocks.tcl $(PRIMS)
	$(MAGIC) design/ota/blocks.tcl < /dev/null > build/blocks.log 2>&1 || { cat build/blocks.log; exit 1; }
	touch $@

# The ota cell placed and routed from the block cells
ota: build/ota.done

build/ota.done: build/blocks.done design/ota/ota.tcl
	$(MAGIC) design/ota/ota.tcl < /dev/null > build/ota.log 2>&1 || { cat build/ota.log; exit 1; }
	touch $@

# HAND ANALYSIS
hand:
	tclsh design/ota/hand.tcl -simulated design/ota/simulated.csv -out doc/ota_hand.md

# PLACEMENT CHECK
check: cells blocks
	tclsh check/placement.tcl build/records/*.rec

# SIGN-OFF
# The mux's follow bench drives the extracted ota cell
signoff: cells blocks ota
	signoff run signoff/ota.toml
	signoff run signoff/mux.toml

# The rows on the schematic, for the table in doc/ota.md that sets them
# beside the extracted figures of make signoff
SCHEMATIC = build/signoff/ota.sim.loop+supply+offset+startup+slew+cmrr+psrr+noise/spec/table.md

schematic:
	signoff sim signoff/ota.toml loop supply offset startup slew cmrr psrr noise --schematic > build/schematic.log 2>&1 || { cat build/schematic.log; exit 1; }
	test -f $(SCHEMATIC) || { echo "make schematic: signoff sim wrote no $(SCHEMATIC)"; exit 1; }

rows: signoff schematic
	python3 doc/rows.py $(SCHEMATIC) build/signoff/ota/spec/table.md doc/ota.md

# STUDIES
# Outside CI. The crossing study runs the loop, supply and startup benches on
# the extracted ota cell at 45 corners and three supplies, then 40 mismatch
# samples at its three worst crossings.
STUDY = build/crossings
LAYOUT = $$(git log -1 --format=%h -- prims design/ota/blocks.tcl design/ota/ota.tcl design/ota/ota.spice)
STUDY_COMMAND = Made by make crossings, which runs signoff sim signoff/crossings.toml on the ota cell drawn and extracted from the sources of commit $(LAYOUT).

crossings: ota
	rm -rf $(STUDY)
	mkdir -p $(STUDY)
	signoff sim signoff/crossings.toml loop supply startup --corner $$(python3 design/ota/study.py names) \
	    --at vdd=$$(python3 design/ota/study.py supplies) --samples 0 > $(STUDY)/grid.log 2>&1 \
	    || { cat $(STUDY)/grid.log; exit 1; }
	mv build/signoff/crossings.sim.loop+supply+startup/spec $(STUDY)/grid
	python3 design/ota/study.py worst $(STUDY) > $(STUDY)/worst.txt
	while read corner vdd; do \
	    signoff sim signoff/crossings.toml loop supply --corner $$corner --at vdd=$$vdd --samples 40 \
	        > $(STUDY)/mismatch_$${corner}_$$vdd.log 2>&1 || { cat $(STUDY)/mismatch_$${corner}_$$vdd.log; exit 1; }; \
	    mv build/signoff/crossings.sim.loop+supply/spec $(STUDY)/mismatch_$${corner}_$$vdd; \
	done < $(STUDY)/worst.txt
	python3 design/ota/study.py crossings $(STUDY) doc/crossings.md "$(STUDY_COMMAND)"

# 500 samples at tt and at the study's worst crossing, the loop bench at the
# yield row's 1.08 V and the offset and supply benches at each corner's supply.
# The crossing and its supply come from the line that study.py crossings
# writes into doc/crossings.md, and study.py mc-long refuses runs at another.
LONG = build/mc_long
LONG_COMMAND = Made by make mc-long, which runs signoff sim signoff/crossings.toml on the ota cell drawn and extracted from the sources of commit $(LAYOUT).

mc-long: ota
	rm -rf $(LONG)
	mkdir -p $(LONG)
	python3 design/ota/study.py crossing doc/crossings.md > $(LONG)/crossing.txt
	read crossing vdd < $(LONG)/crossing.txt && \
	signoff sim signoff/crossings.toml loop --corner tt,$$crossing --at vdd=1.08 --samples 500 \
	    > $(LONG)/loop.log 2>&1 || { cat $(LONG)/loop.log; exit 1; }
	mv build/signoff/crossings.sim.loop/spec $(LONG)/loop
	signoff sim signoff/crossings.toml offset supply --corner tt --samples 500 \
	    > $(LONG)/tt.log 2>&1 || { cat $(LONG)/tt.log; exit 1; }
	mv build/signoff/crossings.sim.offset+supply/spec $(LONG)/tt
	read crossing vdd < $(LONG)/crossing.txt && \
	{ signoff sim signoff/crossings.toml offset supply --corner $$crossing --at vdd=$$vdd --samples 500 \
	    > $(LONG)/$$crossing.log 2>&1 || { cat $(LONG)/$$crossing.log; exit 1; }; } && \
	mv build/signoff/crossings.sim.offset+supply/spec $(LONG)/$$crossing
	python3 design/ota/study.py mc-long doc/crossings.md $(LONG) doc/mc_long.md $(LONG)/plotdata "$(LONG_COMMAND)"
	read crossing vdd < $(LONG)/crossing.txt && \
	for corner in tt $$crossing; do \
	    mkdir -p doc/plots/mc_long/$$corner; \
	    for plot in offset gain; do \
	        gnuplot -e "data='$(LONG)/plotdata/$$corner'; out='doc/plots/mc_long/$$corner'" doc/plots/$$plot.gp || exit 1; \
	    done; \
	done

# The mux's stretch-row attempts of doc/mux.md, outside CI, each run as the
# mux in place of design/mux/mux.spice with the follow bench on the
# extracted ota cell
ATTEMPTS = plain size_wide size_long tswitch boost bound_positive bound_both

mux-attempts: ota
	rm -rf build/mux_attempts
	mkdir -p build/mux_attempts
	for attempt in $(ATTEMPTS); do \
	    signoff sim signoff/mux.toml route ron leak follow -D mux=design/mux/attempts/$$attempt.spice \
	        --out build/mux_attempts/$$attempt > build/mux_attempts/$$attempt.log 2>&1 \
	        || { cat build/mux_attempts/$$attempt.log; exit 1; }; \
	done

# DATASHEET
# The table of rows, the pictures and the plots, outside CI
datasheet: rows pictures plots

# The block cells side by side and the ota cell
pictures: blocks ota
	$(PYTHON_EXE) doc/plots/blocks.py build doc/plots/blocks.png
	$(PYTHON_EXE) doc/plots/ota.py build/gds/ota.gds doc/plots/ota.png

# Plots of the curves that the benches of a finished run wrote. CI draws
# them into build/plots to check that they can be drawn.
SPEC = build/signoff/ota/spec
PLOTS = doc/plots
PLOTDATA = build/plotdata

plots:
	rm -rf $(PLOTDATA)
	python3 doc/plots/collect.py signoff/ota.limits.toml $(SPEC) $(PLOTDATA)
	mkdir -p $(PLOTS)
	for plot in bode step offset gain; do \
	    gnuplot -e "data='$(PLOTDATA)'; out='$(PLOTS)'" doc/plots/$$plot.gp || exit 1; \
	done

# Copies the emitted subcircuits over the committed ones, for a change made on purpose
views: cells
	cp $(SAMPLES:%=build/spice/%.spice) cells/

# TESTS
# The value tests simulate the samples as signoff extracts them
test: cells blocks ota
	$(MAGIC) tests/all.tcl < /dev/null

clean:
	rm -rf build

.PHONY: all cells blocks ota pictures plots check hand signoff schematic rows datasheet crossings mc-long mux-attempts views test clean
