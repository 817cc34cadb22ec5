ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV := .venv
PYTHON := $(VENV)/bin/python
OTAS := ota1 ota2 ota3
BLOCKS := comparator bias ota tiles quantizer
TILES := tile_diffpair tile_diffpair_small tile_ring_n tile_mirror tile_mirror_large tile_resarray tile_resarray_large tile_resarray_tie tile_caparray tile_caparray_small tile_moscap
CELLS := comparator bias $(OTAS) quantizer $(TILES)
RINGED := $(filter-out tile_resarray_tie,$(CELLS))
STRESSED := comparator bias $(OTAS) quantizer tile_diffpair tile_diffpair_small tile_ring_n tile_mirror tile_mirror_large
SCHEMATICS := blocks/comparator/comparator.spice blocks/bias/bias.spice blocks/quantizer/quantizer.spice $(OTAS:%=blocks/ota/%.spice) $(TILES:%=blocks/tiles/%.spice)
LIBRARY := $(wildcard lib/nevis/*.tcl) $(wildcard leaf/*.mag)

# one thread for every numerical run, as for ngspice, and two test workers, one a core
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all test venv leaves unit rings signoff tiles extract stress flips pictures coefficients study clean

all: build/spice/nevis.spice $(CELLS:%=build/gds/%.gds)
	$(PYTHON) blocks/summary.py build $(SCHEMATICS)

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-compile -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

build/.blocks: $(LIBRARY) $(foreach block,$(BLOCKS),$(wildcard blocks/$(block)/*)) blocks/build.tcl | venv
	rm -rf build/mag build/gds build/spice
	mkdir -p build
	$(MAGIC) blocks/build.tcl $(BLOCKS) > build/blocks.log 2>&1 || (tail -20 build/blocks.log; exit 1)
	touch $@

$(CELLS:%=build/gds/%.gds): build/.blocks

build/spice/nevis.spice: build/.blocks
	cat $(filter-out $@,$(wildcard build/spice/*.spice)) > $@

leaves:
	mkdir -p build
	$(MAGIC) leaf/make_leaves.tcl > build/leaves.log 2>&1

# the unit tests run beside the stress extraction, one magic a cell, and the tiles' sign-off
# after it; the cross-checks and the ctdsm3 sign-off then have both cores
test: all
	$(MAKE) -j2 --output-sync=target unit tiles
	$(MAKE) signoff
	cat signoff/pending

unit: venv
	$(MAGIC) tests/run.tcl > build/tcltest.log 2>&1; status=$$?; grep -E "FAILED|^tcltest:|^----|^====" build/tcltest.log; exit $$status
	$(PYTHON) -m pytest -q -n 2 --dist load -m "not sim" tests

pictures: all
	$(PYTHON) doc/pictures.py

coefficients: venv
	$(PYTHON) -m system.coefficients

study: venv
	mkdir -p build
	$(PYTHON) -m system.study all > build/study.txt; status=$$?; cat build/study.txt; exit $$status

rings: venv
	$(PYTHON) checks/ringcheck.py $(RINGED:%=build/gds/%.gds)

# sign-off simulates the matched cells with the stress distances of their own layout;
# build/.blocks stands beside the GDS, whose rule has no recipe, so a rebuild is seen
build/extracted/stress/%.spice: build/gds/%.gds build/.blocks blocks/stress.py | venv
	signoff extract -D extracted= $(if $(filter tile_%,$*),signoff/tiles.toml,signoff/ctdsm3.toml) $*
	$(PYTHON) blocks/stress.py $< build/extracted/$*.spice $@

stress: $(STRESSED:%=build/extracted/stress/%.spice)

# the quantizer's static flip points at tt, ss and ff, which its ramp and mismatch search start from
flips: all stress
	$(PYTHON) benches/quantizer_flips.py

extract: all stress
	signoff extract signoff/tiles.toml tile_resarray tile_caparray tile_moscap

signoff: all rings extract
	NEVIS_COMPARATOR_NETLIST=$(CURDIR)/build/extracted/stress/comparator.spice $(PYTHON) -m pytest -q -n 2 --dist loadfile -m sim tests
	signoff run signoff/ctdsm3.toml

# the tile structures must be signed off whole, with nothing left open
tiles: all stress
	signoff run signoff/tiles.toml > build/tiles.txt; status=$$?; cat build/tiles.txt; \
	test $$status = 0 && tail -n 1 build/tiles.txt | grep -q '^SIGNOFF PASS'

clean:
	rm -rf build
