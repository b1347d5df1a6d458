MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMS = $(wildcard prims/*.tcl)
SAMPLES = lp_pair_abba lp_pair_centroid lp_mirror_1to4 lp_mirror_rows3 lp_ring_ptap lp_ring_nwell lp_mim_1to3 lp_res_2and4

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

# The block cells side by side, for the datasheet
pictures: blocks
	$(PYTHON_EXE) doc/blocks.py build doc/blocks.png

# HAND ANALYSIS
hand:
	tclsh design/ota/hand.tcl -out doc/ota_hand.md

# PLACEMENT CHECK
check: cells blocks
	tclsh check/placement.tcl build/records/*.rec

# SIGN-OFF
signoff: cells blocks
	signoff run signoff/ota.toml

# Copies the emitted subcircuits over the committed ones, for a change made on purpose
views: cells
	cp $(SAMPLES:%=build/spice/%.spice) cells/

# TESTS
# The value tests simulate the samples as signoff extracts them
test: cells blocks
	$(MAGIC) tests/all.tcl < /dev/null

clean:
	rm -rf build

.PHONY: all cells blocks pictures check hand signoff views test clean
