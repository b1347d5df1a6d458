MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMS = $(wildcard prims/*.tcl)
SAMPLES = lp_pair_abba lp_pair_centroid lp_mirror_1to4

all: signoff

# LAYOUTS AND SUBCIRCUITS
cells: build/cells.done

build/cells.done: cells/samples.tcl $(PRIMS)
	mkdir -p build
	$(MAGIC) cells/samples.tcl < /dev/null > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	touch $@

# SIGN-OFF
signoff: cells
	signoff run signoff/ota.toml

# Copies the emitted subcircuits over the committed ones, for a change made on purpose
views: cells
	cp $(SAMPLES:%=build/spice/%.spice) cells/

# TESTS
test:
	$(MAGIC) tests/all.tcl < /dev/null

clean:
	rm -rf build

.PHONY: all cells signoff views test clean
