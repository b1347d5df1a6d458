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
signoff: cells blocks ota
	signoff run signoff/ota.toml

# The rows on the schematic, for the table in doc/ota.md that sets them
# beside the extracted figures of make signoff
SCHEMATIC = build/signoff/ota.sim.loop+supply+offset+startup+slew+cmrr+psrr+noise/spec/table.md

schematic:
	signoff sim signoff/ota.toml loop supply offset startup slew cmrr psrr noise --schematic > build/schematic.log 2>&1 || { cat build/schematic.log; exit 1; }
	test -f $(SCHEMATIC) || { echo "make schematic: signoff sim wrote no $(SCHEMATIC)"; exit 1; }

rows: signoff schematic
	python3 doc/rows.py $(SCHEMATIC) build/signoff/ota/spec/table.md doc/ota.md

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

.PHONY: all cells blocks ota pictures plots check hand signoff schematic rows datasheet views test clean
