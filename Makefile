CONFIG := signoff/vinca.toml
SIGNOFF := signoff
PYTHON := python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TYPICAL := tt_027C_1v80
SLOW := ss_n40C_1v62
FAST := ff_085C_1v98
JOBS := 3
SEED := 7
MISMATCH := sweeps/vinca_mismatch.toml
CROSSINGS := sweeps/vinca_crossings.toml
CROSSING_CORNERS := ss_n40C_1v98,ff_085C_1v62,ss_n40C_1v62_rclow,ff_085C_1v98_rchigh

XSCHEM_CELLS := vinca_bias vinca_pd vinca_driver
SEQUENCER := build/spice/vinca_testseq.spice
DWA := build/spice/vinca_dwa.spice
ROUTED_BLOCKS := $(SEQUENCER) $(DWA)
NETLISTS := $(XSCHEM_CELLS:%=build/spice/%.spice)

.PHONY: all netlist array layout plot typ corners mismatch crossings wake wake-supply converge retention branches spectrum tone test pytest signoff clean
.PHONY: testmode flow testmode-ramp input-window coupling gradient sfdr-seeds dwa dwa-cells dwa-figures
.DELETE_ON_ERROR:

all: netlist

# NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder, so make it first.
netlist: $(NETLISTS) build/generated/vinca_array.spice

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set undo_type memory' \
		-o build/spice -N $*.spice $<
	@test -s $@

# The array netlist is committed, and the build types it out again for signoff to compare.
build/generated/vinca_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@ >/dev/null

array: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

# LAYOUT
# Magic exits 0 when a script stops on a Tcl error, so the log must hold the script's last line. The
# array's script checks the netlist against its tables, runs the antenna check and bounds the vss drop.
# The driver row is drawn from the driver's netlist; the bias mirror from its own tables.
layout: build/spice/vinca_driver.spice
	@mkdir -p build/layout
	@rm -f build/layout/vinca_array.gds build/layout/vinca_driver_row.gds build/layout/vinca_bias.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vinca_array.tcl </dev/null >build/layout/vinca_array.log 2>&1 \
		|| { cat build/layout/vinca_array.log; exit 1; }
	@grep '^vinca_array:' build/layout/vinca_array.log || true
	@grep -q '^vinca_array: done' build/layout/vinca_array.log || { tail -n 20 build/layout/vinca_array.log; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vinca_driver_row.tcl </dev/null >build/layout/vinca_driver_row.log 2>&1 \
		|| { cat build/layout/vinca_driver_row.log; exit 1; }
	@grep '^vinca_driver_row:' build/layout/vinca_driver_row.log || true
	@grep -q '^vinca_driver_row: done' build/layout/vinca_driver_row.log || { tail -n 20 build/layout/vinca_driver_row.log; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vinca_bias.tcl </dev/null >build/layout/vinca_bias.log 2>&1 \
		|| { cat build/layout/vinca_bias.log; exit 1; }
	@grep '^vinca_bias:' build/layout/vinca_bias.log || true
	@grep -q '^vinca_bias: done' build/layout/vinca_bias.log || { tail -n 20 build/layout/vinca_bias.log; exit 1; }

plot: layout
	klayout -zz -rd cell=vinca_array -rd size=1100 -r scripts/plot_layout.py
	klayout -zz -rd cell=vinca_driver_row -rd size=1600 -r scripts/plot_layout.py
	klayout -zz -rd cell=vinca_bias -rd size=900 -r scripts/plot_layout.py

# Capacitance from every class of net into vbn and vbc in the extracted array.
coupling: layout
	$(SIGNOFF) extract signoff/vinca_array.toml vinca_array
	$(PYTHON) -m measure.coupling build/extracted/vinca_array.spice

# DNL and INL under linear and quadratic threshold gradients across the array, at the typical corner.
gradient: netlist
	$(SIGNOFF) sim $(CONFIG) array_gradient --corner $(TYPICAL) --out build/signoff/gradient

# SIMULATIONS
typ: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(TYPICAL)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(TYPICAL)

corners: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(SLOW)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(FAST)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(FAST)

# The ramp and the major carry, two samples of draw SEED at each corner, the fewest that signoff draws.
# About 8 CPU-minutes a ramp and 3 a major carry on the extracted array.
mismatch: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(MISMATCH) ramp_mismatch settle_mismatch --corner $(SLOW),$(FAST) --seed $(SEED) -j $(JOBS) \
		--out build/signoff/mismatch_seed$(SEED)

# Each group runs to the end even when a row is missed, and the target fails afterwards.
# array_headroom reads device operating points, which the extracted array renumbers, and bias_unit a node
# inside the mirror, which the extracted mirror does not name, so both take the schematic.
crossings: netlist layout $(ROUTED_BLOCKS)
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) array_load linearity \
		--corner $(CROSSING_CORNERS),ff_085C_1v62_rchigh -j $(JOBS) --out build/signoff/crossings_static || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) array_headroom bias_unit --schematic \
		--corner $(CROSSING_CORNERS),ff_085C_1v62_rchigh -j $(JOBS) --out build/signoff/crossings_headroom || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) decoder_truth driver_setup driver_msb dwa_cells testmode_cells \
		--corner $(CROSSING_CORNERS) -j $(JOBS) --out build/signoff/crossings_driver || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) pd_sequence pd_first_wake \
		--corner $(CROSSING_CORNERS),ss_n40C_1v98_rclow -j $(JOBS) --out build/signoff/crossings_pd || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) bias_pd \
		--corner ss_n40C_1v62_rclow,ff_085C_1v98_rchigh -j $(JOBS) --out build/signoff/crossings_bias_pd || status=1; \
	exit $$status

wake: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) wake --corner $(TYPICAL)

wake-supply: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) wake_sequence --corner $(TYPICAL),$(SLOW),$(FAST) -j $(JOBS)

# The plan's settings against the looser truncation allowances of CI, at the slow corner, and at the fast
# corner for the power-down current.
converge: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) settle --corner $(SLOW) -D tolerance=1e-5 -D trtol=7 --out build/signoff/converge_settle
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SLOW) -D ramp_trtol=7 --out build/signoff/converge_ramp
	$(SIGNOFF) sim $(CONFIG) wake --corner $(SLOW),$(FAST) -D wake_trtol=7 -j $(JOBS) --out build/signoff/converge_wake
	$(SIGNOFF) sim $(CONFIG) wake_sequence --corner $(SLOW) -D wake_trtol=7 --out build/signoff/converge_wake_sequence

# Held lines at the fast corner: the droop rate, the wake after holds around the 200 ns limit, and the wake
# once they have drifted to the end state.
retention: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) retention --corner $(FAST) --at hold=1m,3m,5m,10m,30m,10,100 -j $(JOBS) --out build/signoff/retention

# Every device current of the macro in power-down, largest first, in the run log.
branches: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) vddd_branches --corner $(TYPICAL),$(SLOW),$(FAST) -j $(JOBS) --out build/signoff/branches

# The tone through the whole macro at the two other corners, and at 10 MHz at the typical corner.
tone: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) tone --corner $(SLOW),$(FAST) -j $(JOBS) --out build/signoff/tone
	$(SIGNOFF) sim $(CONFIG) tone_10mhz --corner $(TYPICAL) --out build/signoff/tone_10mhz

# MODEL
# The sfdr row's two samples at the seeds that signoff run draws for it (1 and 2), then the plot, which
# needs matplotlib.
spectrum: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) spectrum --corner $(TYPICAL) --samples 2 --out build/signoff/spectrum
	$(PYTHON) scripts/plot_spectrum.py

# Static model SFDR of the spectrum bench's tone for every linearity sample of a signoff run folder, with
# dem_en low and high, through the model and its RTL rotation in Icarus. About 7 s a sample.
SFDR_RUN := build/signoff/vinca
SFDR_OUT := build/sfdr_seeds

sfdr-seeds:
	$(PYTHON) -m measure.sfdr_seeds $(SFDR_RUN) --out $(SFDR_OUT)

# ROUTED LOGIC
# Each flow runs in a folder of its own under build, and the routed netlist is typed out as kit-cell
# transistors beside the other netlists, then compared with the Verilog cell by cell and net by net.
ROUTED := build/flow/results/sky130hd/vinca_testseq/base/6_final.v
SEQUENCER_PORTS := clk rst_n seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done
DWA_ROUTED := build/flow_dwa/results/sky130hd/vinca_dwa/base/6_final.v
DWA_PORTS := clk off dem_en test_select thermometer1 thermometer2 thermometer3 thermometer4 thermometer5 \
	thermometer6 thermometer7 cells1 cells2 cells3 cells4 cells5 cells6 cells7

testmode:
	$(SIGNOFF) sim $(CONFIG) testmode --corner $(TYPICAL) --out build/signoff/testmode

flow:
	rm -f $(ROUTED_BLOCKS)
	$(MAKE) $(ROUTED_BLOCKS)

$(SEQUENCER): rtl/vinca_testseq.sv flow/vinca_testseq.mk flow/vinca_testseq.sdc flow/run.sh flow/sta.tcl \
		scripts/routed_to_spice.py scripts/check_routed_spice.py
	rm -rf build/flow
	flow/run.sh vinca_testseq build/flow
	$(PYTHON) scripts/routed_to_spice.py $(ROUTED) $@ --ports "$(SEQUENCER_PORTS)"
	$(PYTHON) scripts/check_routed_spice.py $(ROUTED) $@

$(DWA): rtl/vinca_dwa.sv flow/vinca_dwa.mk flow/vinca_dwa.sdc flow/vinca_dwa_test.sdc flow/run.sh flow/sta.tcl \
		scripts/routed_to_spice.py scripts/check_routed_spice.py
	rm -rf build/flow_dwa
	flow/run.sh vinca_dwa build/flow_dwa
	$(PYTHON) scripts/routed_to_spice.py $(DWA_ROUTED) $@ --top vinca_dwa --ports "$(DWA_PORTS)"
	$(PYTHON) scripts/check_routed_spice.py $(DWA_ROUTED) $@ --top vinca_dwa

# DATA-WEIGHTED AVERAGING
# The RTL's self-checking testbench in Icarus, and the rotation through the routed block, decoder and
# drawn driver row at the typical corner.
dwa:
	$(SIGNOFF) sim $(CONFIG) dwa_logic --corner $(TYPICAL) --out build/signoff/dwa_logic

dwa-cells: netlist layout $(DWA)
	$(SIGNOFF) sim $(CONFIG) dwa_cells --corner $(TYPICAL) --out build/signoff/dwa_cells

# The tone under two mismatch draws with dem_en low and high, on the same netlist, so that each draw is the
# same realisation in both, then the busy supply current at 10 and 100 MHz in both modes. About 45 CPU-min for
# the tones and 25 for the currents, at two runs at once.
dwa-figures: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) tone_fixed --corner $(TYPICAL) --seed 1 --samples 2 --out build/signoff/tone_dem_low
	$(SIGNOFF) sim $(CONFIG) tone_dem --corner $(TYPICAL) --seed 1 --samples 2 --out build/signoff/tone_dem_high
	$(SIGNOFF) sim $(CONFIG) rate_dem_low rate_dem_high --corner $(TYPICAL) -j $(JOBS) --out build/signoff/rate_dem

# The ramp and the first dwell of the test mode through the routed sequencer, mux and decoder as
# transistors, at the typical corner of the project's row and at the slow one for the seq path's setup.
testmode-ramp: netlist $(SEQUENCER)
	$(SIGNOFF) sim $(CONFIG) testmode_ramp --corner $(TYPICAL),$(SLOW) -j $(JOBS) --out build/signoff/testmode_ramp

# d changed on the pins 1 and 5 ns after the rising edge of clk, with dem_en low, then high, then low again,
# through the clock gates, decoder, routed vinca_dwa and drawn driver row, at the three corners.
input-window: netlist layout $(DWA)
	$(SIGNOFF) sim $(CONFIG) input_window_early input_window_late --corner $(TYPICAL),$(SLOW),$(FAST) -j $(JOBS) \
		--out build/signoff/input_window

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) run signoff/vinca_array.toml
	$(SIGNOFF) run signoff/vinca_driver_row.toml
	$(SIGNOFF) run signoff/vinca_bias.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# DATASHEET
# Output noise from .noise at the three corners, and the curves of the datasheet as PNGs in doc/plots. The
# plots take signoff output folders, by default those of signoff run, make noise, make tone and the
# datasheet figures below.
.PHONY: noise datasheet-plots datasheet-figures datasheet-static datasheet-dynamics datasheet-rate
DATASHEET_RUN := build/signoff/vinca
LINEARITY_RUNS := $(DATASHEET_RUN)
SETTLE_RUNS := $(DATASHEET_RUN)
WAKE_RUNS := $(DATASHEET_RUN)
POWERDOWN_RUNS := $(WAKE_RUNS)
NOISE_RUNS := build/signoff/noise
STATIC_RUNS := build/signoff/datasheet_static
MODEL_SFDR_RUNS := build/signoff/datasheet_model_sfdr
TONE_RUNS := $(DATASHEET_RUN) build/signoff/tone_10mhz build/signoff/datasheet_rate
RATE_RUNS := build/signoff/datasheet_rate

noise: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) noise --corner $(TYPICAL),$(SLOW),$(FAST) -j $(JOBS) --out build/signoff/noise

datasheet-plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py --linearity $(LINEARITY_RUNS) --settle $(SETTLE_RUNS) \
		--wake $(WAKE_RUNS) --powerdown $(POWERDOWN_RUNS) --noise $(NOISE_RUNS) --static $(STATIC_RUNS) \
		--model-sfdr $(MODEL_SFDR_RUNS) --tone $(TONE_RUNS) --rate $(RATE_RUNS)

# DATASHEET FIGURES
# Recorded, not judged. Two runs at once at most, one ngspice thread each.
DATASHEET_JOBS := 2
DRIFT_RUNS := build/signoff/datasheet_drift/spec/full_scale/$(TYPICAL)_temp_

datasheet-figures: datasheet-static datasheet-dynamics datasheet-rate

# Full scale, offset, compliance, output impedance and supply rejection at the three corners, the drift of
# full scale from -40 to 85 C at the typical process and supply, and the model's SFDR against frequency at
# the sfdr row's two samples.
datasheet-static: netlist layout
	$(SIGNOFF) sim $(CONFIG) full_scale compliance impedance rejection --corner $(TYPICAL),$(SLOW),$(FAST) \
		-j $(DATASHEET_JOBS) --out build/signoff/datasheet_static
	$(SIGNOFF) sim $(CONFIG) full_scale --corner $(TYPICAL) --at temp=-40,27,85 -j $(DATASHEET_JOBS) \
		--out build/signoff/datasheet_drift
	$(PYTHON) -m measure.transfer --drift $(DRIFT_RUNS)-40.0 $(DRIFT_RUNS)27.0 $(DRIFT_RUNS)85.0 \
		>build/signoff/datasheet_drift/drift.txt
	@cat build/signoff/datasheet_drift/drift.txt
	$(SIGNOFF) sim $(CONFIG) model_sfdr --corner $(TYPICAL) --samples 2 -j $(DATASHEET_JOBS) \
		--out build/signoff/datasheet_model_sfdr

# Full-scale steps, every major carry and the clock feedthrough through the whole macro, about 5.5 CPU-min a corner.
datasheet-dynamics: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) dynamics --corner $(TYPICAL),$(SLOW) -j $(DATASHEET_JOBS) --out build/signoff/datasheet_dynamics

# Supply current against update rate and in test mode, and the tone at 24.61 MHz, whole macro at the typical
# corner. About 20 min at two runs at once, 32 CPU-min.
datasheet-rate: netlist layout $(ROUTED_BLOCKS)
	$(SIGNOFF) sim $(CONFIG) rate_busy rate_held tone_25mhz --corner $(TYPICAL) -j $(DATASHEET_JOBS) --out build/signoff/datasheet_rate
