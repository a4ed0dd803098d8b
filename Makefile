CONFIG := signoff/vinca.toml
SIGNOFF := signoff
PYTHON := python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
TYPICAL := tt_027C_1v80
SLOW := ss_n40C_1v62
FAST := ff_085C_1v98
SEED := 7
MISMATCH := signoff/records/vinca_mismatch.toml
CROSSINGS := signoff/records/vinca_crossings.toml
CROSSING_CORNERS := ss_n40C_1v98,ff_085C_1v62,ss_n40C_1v62_rclow,ff_085C_1v98_rchigh

XSCHEM_CELLS := vinca_bias vinca_pd vinca_driver
NETLISTS := $(XSCHEM_CELLS:%=build/spice/%.spice)

.PHONY: all netlist array typ corners mismatch crossings wake wake-supply converge test pytest signoff clean

all: netlist

# NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder, so make it first.
netlist: $(NETLISTS) build/generated/vinca_array.spice build/generated/vinca_driver.sch

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set undo_type memory' \
		-o build/spice -N $*.spice $<
	@test -s $@

# The array netlist is committed, and the build types it out again for signoff to compare.
build/generated/vinca_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@ >/dev/null

build/generated/vinca_driver.sch: scripts/gen_driver_schematic.py
	$(PYTHON) scripts/gen_driver_schematic.py $@

array: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

# SIMULATIONS
typ: netlist
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(TYPICAL)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(TYPICAL)

corners: netlist
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(FAST)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(FAST)

# Two samples of draw SEED at each corner, the fewest that signoff draws. About 30 CPU-minutes a ramp.
mismatch: netlist
	$(SIGNOFF) sim $(MISMATCH) ramp_mismatch --corner $(SLOW),$(FAST) --seed $(SEED) -j 2 \
		--out build/signoff/mismatch_seed$(SEED)

# Each group runs to the end even when a row is missed, and the target fails afterwards.
crossings: netlist
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) bias_unit array_headroom array_load linearity \
		--corner $(CROSSING_CORNERS),ff_085C_1v62_rchigh -j 2 --out build/signoff/crossings_static || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) decoder_truth driver_setup driver_msb \
		--corner $(CROSSING_CORNERS) -j 2 --out build/signoff/crossings_driver || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) pd_sequence pd_first_wake \
		--corner $(CROSSING_CORNERS),ss_n40C_1v98_rclow -j 2 --out build/signoff/crossings_pd || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) bias_pd \
		--corner ss_n40C_1v62_rclow,ff_085C_1v98_rchigh -j 2 --out build/signoff/crossings_bias_pd || status=1; \
	exit $$status

wake: netlist
	$(SIGNOFF) sim $(CONFIG) wake --corner $(TYPICAL)

wake-supply: netlist
	$(SIGNOFF) sim $(CONFIG) wake_sequence --corner $(TYPICAL),$(SLOW),$(FAST)

converge: netlist
	$(SIGNOFF) sim $(CONFIG) settle --corner $(SLOW) -D tolerance=1e-5 --out build/signoff/converge_settle
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SLOW) -D tolerance=1e-5 --out build/signoff/converge_ramp

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
