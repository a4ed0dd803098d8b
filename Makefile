CONFIG := signoff/vinca.toml
SIGNOFF := signoff
PYTHON := python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TYPICAL := tt_027C_1v80
SLOW := ss_n40C_1v62
FAST := ff_085C_1v98

XSCHEM_CELLS := vinca_bias vinca_pd vinca_driver
NETLISTS := $(XSCHEM_CELLS:%=build/spice/%.spice)

.PHONY: all netlist array layout plot typ corners wake wake-supply converge test pytest signoff clean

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

# LAYOUT
# Magic exits 0 when a script stops on a Tcl error, so the log must hold the script's last line.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/vinca_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vinca_array.tcl </dev/null >build/layout/vinca_array.log 2>&1 \
		|| { cat build/layout/vinca_array.log; exit 1; }
	@grep '^vinca_array:' build/layout/vinca_array.log || true
	@grep -q '^vinca_array: done' build/layout/vinca_array.log || { tail -n 20 build/layout/vinca_array.log; exit 1; }

plot: layout
	klayout -zz -r scripts/plot_layout.py

# SIMULATIONS
typ: netlist
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(TYPICAL)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(TYPICAL)

corners: netlist
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(FAST)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(FAST)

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

signoff: netlist layout
	$(SIGNOFF) run signoff/vinca_array.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
