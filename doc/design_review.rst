Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added three cases (R1 to R3 below), a review of the first whole-macro circuit added four more (R4 to R7), and a review of the complete macro added R8 to R18. R8 to R13, on the drawn analog path and the clock gates, and R14 to R18, on the model and the datasheet, are answered below, and so are R19, from a bench of the test-mode capture, and R20 and R21, from a reading of the datasheet against the circuit. Each row gives the failing case, its severity, what the design does about it and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR 1
     - iref shunted to vss in power-down keeps 31.25 uA flowing, so the power-down current is about 34 uA against 5 uA
     - serious
     - A series switch in vinca_pd opens the iref path. The benches feed iref from a kit PMOS mirror on a bench supply and count the current into the pin
     - wake bench at ff_085C_1v98, ipd_ua with ipd_iref_ua beside it
   * - DR 2
     - A kit clock gate alone takes about 2.5 uA at 100 MHz and 1.98 V, and the plan's budget lines added to 7 uA
     - serious
     - A static gate stops the cells' clock after the drivers are forced off. Bench pin drivers sit on their own supply
     - wake bench at ff_085C_1v98, ipd_vdda_ua, ipd_vddd_ua and ipd_iref_ua
   * - DR 3
     - With pd high from supply-up the held lines were never charged, and the wake took 0.6 to 0.8 us
     - serious
     - Bias-ready starts low at supply-up (its timer capacitor starts discharged). While it is low the mirror runs with the lines connected and the cells conducting, whatever pd says
     - wake_sequence row of the project's own at ss_n40C_1v62 (supplies ramped under pd), and make wake-supply at all three corners (Recorded runs, Supplies rising under pd)
   * - DR 4
     - A sequencer on the raw clock draws about 40 uA in power-down
     - serious
     - clk_seq in vinca_pd is clk gated by test_en alone, so the sequencer's clock is still in functional mode and in power-down
     - vinca_dac holds the routed sequencer as kit-cell transistors (``make flow``). Until the drawn path, the wake bench took vinca_dac whole, so at ff_085C_1v98 it counted the sequencer's leakage in supply_powerdown: ipd_ua 0.0332 uA, of which 0.0311 uA into vddd, against 0.0232 and 0.0212 uA with the tie cells (CI of bcf8ea7). Since R13 the sequencer is held in reset with its clock gated whenever test_en is low, so the wake bench now runs the macro without it and adds the leakage of the routed sequencer in that state from a short run of its own at the same corner (ipd_sequencer_ua, Recorded runs, Sign-off run in CI)
   * - DR 5
     - Capacitance-only extraction cannot show the vss drop, and 1 mV between unary and binary sources gives 0.21 LSB of DNL
     - serious
     - The vss grid of the drawn array (a metal1 rail on every row, 1.6 um metal4 straps in the 17 column gaps, two metal4 bars as the pins) is sized from the sheet and via resistances of the kit's Magic technology file. The layout script solves its own resistor network at full scale
     - ``make layout`` prints the worst difference between unit sources: 0.025 mV at typical and 0.032 mV at the high-resistance corner, against 0.15 mV. Linearity without mismatch is the same on the schematic and the extracted array at all three corners (Recorded runs, First drawn array). Extraction stays capacitance only, so the extracted linearity itself does not include the drop
   * - DR 6
     - The default reltol of 1e-3 is coarser than the 0.87 mV settling band
     - serious
     - ``[spice] options = "reltol=1e-4"`` in signoff/vinca.toml, and a step limit in the settle and ramp decks
     - settle and ramp at ss_n40C_1v62 with reltol 1e-4 and 1e-5 (make converge of the first circuit, Recorded runs, History): settle_ns within 0.003 ns, inl_lsb within 0.000001 LSB
   * - DR 7
     - A crossing near mid-swing leaves both NMOS switches of the MSB cell off for about 120 ps at ss_n40C_1v62
     - minor
     - The driver's output stage crosses high, above the level where one switch of the pair still conducts
     - settle bench, common_min_v and common_dip_v of the cell that switches at 127 to 128
   * - DR 8
     - The output time constant is 0.61 ns at ss_n40C_1v62, over the old 0.55 ns budget
     - minor
     - Budget restated at 0.61 ns, with switch drains and wiring at most 0.25 pF a side
     - settle bench, tau_ns
   * - DR 9
     - Droop, step and vbc budgets added to 0.67 LSB at mid-scale
     - minor
     - Droop 0.15 mV, step 0.15 mV, vbc 10 mV
     - wake bench, vbn_droop_mv, vbn_held_mv, vbc_droop_mv and vbc_held_mv (the held lines 50 ns after the release, against their final values)
   * - DR 10
     - The settling row spoke of the differential output while the plan judged single-ended outputs
     - minor
     - settle_ns is the worse single-ended output, and settle_differential_ns is printed beside it
     - tests/test_settle.py, worse output in either order
   * - DR 11
     - In test mode the seq path had 0.7 ns of margin at 100 MHz and 50% duty
     - minor
     - The flow constrains seq against the next rising edge with 3 ns for the decoder path. seq has registers of its own that feed only the outputs
     - flow_setup row: 0.214 ns at ss_n40C_1v60 with the 5% derate, so the tester clock may run to 104 MHz at 50% duty. testmode_ramp at ss_n40C_1v62 (``make testmode-ramp``): every code of the ramp and the first dwell right, the decoder outputs settled 3.98 ns before the clock at the drivers
   * - DR 12
     - The wake run adds 1000 clocked power-down periods, 17 to 20 minutes a corner
     - minor
     - wake has ``minutes = 40`` and its CPU time is recorded
     - CPU times in Recorded runs (CPU time)
   * - R1
     - Lines charged while the cells are off hold the charge of devices with zero Vds. On release the sources saturate, vbn rises and the current goes towards twice nominal
     - serious
     - vinca_pd isolates vbn and vbc while the cells still conduct and forces the switches off only after that. A pd that comes before bias-ready keeps the cells conducting
     - wake bench at every corner, and the wake_sequence row at ss_n40C_1v62
   * - R2
     - No bench passes a test-mode code through the real mux, so a swapped seq bit meets every row
     - serious
     - A transistor run with test_en high and the routed sequencer supplying the codes through the real mux and decoder, every decoder output checked code by code through the whole ramp and the first dwell. The ramp row covers the analog path
     - testmode_ramp row of the project's own at tt_027C_1v80 (errors, limit 0), and ``make testmode-ramp`` at ss_n40C_1v62
   * - R3
     - After a long power-down a short wake lets half-charged lines be isolated again
     - serious
     - Bias-ready is cleared at every release and set again only once the reconnected lines have settled
     - wake_sequence row at ss_n40C_1v62 (a 200 ns wake, then pd again before bias-ready, then 10 us), and benches/blocks/pd_sequence.sp, which shows off and the iref switch held low until bias-ready returns. The retention bench (R7) holds pd for up to 100 s with the clock stopped, until the lines reach their end state, and the wake after it is recorded
   * - R4
     - A clean-clone CI run took 321 CPU-minutes and 76 minutes on eight cores, so it would not finish on a 2-core machine within CI's 120 minutes
     - serious
     - No bench lost a corner, sample, stimulus or measurement. The clock rests low through the static middle of each power-down and runs while ipd is read, the power-down benches take a 100 ns step limit and settle 200 ps, and the truncation allowance (ngspice's trtol) of the whole-macro transients is set in the configuration (20, and 1000 for the ramp, which reads only settled levels) while Newton keeps reltol 1e-4
     - CPU time of every bench before and after, and the convergence runs of each loosened bench (Recorded runs, CPU time and Convergence of the truncation allowance). The clean-clone ``.ci/run`` with the extracted array took 80.6 CPU-minutes and 18 minutes on eight cores (Recorded runs, Sign-off run in CI)
   * - R5
     - 0.43 uA into vddd in power-down at ss_n40C_1v62, 0.60 uA after the supply ramp, from an unknown node
     - serious
     - Read from every device current in power-down (``make branches``): the 24 driver keepers, pfet_01v8_hvt W=0.42 L=0.5, each leak 18 nA at Vgs = 0 at the ss corner alone, from one model bin. They are now L=0.6. The rest, after the supply ramp, was the bias-ready timer node creeping up through R2 with its inverter half on. A weak feedback pfet (M9) now lifts that node to vddd once the inverter trips
     - wake and wake_sequence print ipd_vddd_ua at every corner (Recorded runs, Power-down current)
   * - R6
     - The RC timers drive kit inverters from slow edges, so they could chatter and draw crowbar current
     - minor
     - The wake_sequence measurement counts the edges of ready and iso in each event and prints the ready and reconnection delays. Each changes exactly once per event at all three corners. M9 gives the ready timer hysteresis. The hold timer needed none
     - ``make wake-supply`` (Recorded runs, Supplies rising under pd)
   * - R7
     - Nothing stated how long a power-down may last and still wake within 200 ns
     - minor
     - Measured at ff_085C_1v98 with the clock stopped. Both held lines rise (vbn 0.34 mV/ms, vbc 1.20 mV/ms) towards an end state of 1.48 V and 1.54 V. The wake stays within 200 ns after up to 3 ms of power-down (183 ns), and is about 0.82 us after a power-down long enough to reach the end state
     - ``make retention`` (Recorded runs, Retention of the held bias)
   * - R8
     - The common-node tracks of the first drawn array ran over the vbn source gates: 147 fF from the common nodes into vbn, 31 fF into vbc and 260 fF between common nodes. The first clock edge of the ramp kicked vbn by 0.48 mV, and the ramp INL was 0.110, 0.050 and 0.196 LSB (tt, ss, ff) on the extracted array against 0.02 to 0.04 on the schematic
     - serious
     - The array is drawn again from fixed tables. A metal1 vss plate covers every row from the vss contacts to over the cascode gates, and each common track runs on metal2 between two vss shields, so every unit has the same metal above it. The common spines run in the column gaps. No decoupling was added, since the coupling that is left into the bias lines is a few femtofarads. Which extracted coupling carried the kick was traced on copies of the extracted netlist, with each class of capacitor removed in turn: on the first array the common-to-bias coupling, and not the coupling between common nodes (Recorded runs, The drawn analog path)
     - ``make coupling``: 6.6 fF from the common nodes into vbn and 18.5 fF into vbc, none from the switch gates or the outputs. Ramp INL extracted against schematic, one ``signoff sim ... ramp`` per corner with and without ``--schematic``: 0.034 against 0.027 LSB (tt), 0.031 against 0.004 (ss) and 0.091 against 0.049 (ff), so within 0.05 LSB at every corner at the first attempt. The tone bench prints the excursion of vbn and vbc (0.10 and 2.0 mV at tt)
   * - R9
     - The vss figure grounded both metal4 bars, but only a 2 um square of the top bar was a pin, and with that pin alone the worst difference between unit sources was 0.183 mV typical, over the 0.15 mV budget
     - serious
     - Both metal4 bars are drawn as vss pins along the whole of the left and right edges, and the bound holds exactly those shapes at 0 V. make layout prints the error that the drop leaves in each cell, in LSB
     - ``make layout``: 0.0074 mV typical and 0.0103 mV high resistance, worst cell error 3.5e-5 LSB
   * - R10
     - The placement balanced second moments in matrix indices, while the unit pitch is 2.4 by 6.8 um, so x2 and y2 were unbalanced in microns
     - minor
     - A placement in which every unary cell has the same first and second moments in microns (centroid 0, mean x2 122.40 um2 and y2 982.60 um2). make layout prints each cell's moments in microns from the drawn table
     - ``make gradient`` (array_gradient block bench, 2 mV of threshold at the array edge, schematic array): DNL 0.0008 and 0.0022 LSB for linear gradients in x and y, 0.019 LSB for quadratic ones, against 0.0003 LSB with none
   * - R11
     - The layout script held a solver, a network builder, a channel router and a netlist-driven placer, and drew a unit open when the netlist disagreed
     - serious
     - Tracks, spines, pins and placement are fixed tables of this core. The script checks the netlist against its tables and stops on any difference, and bounds the vss drop in closed form (a plate fed from both ends with its load spread along it). vinca_driver.sch is the driver's hand-drawn source, and its generator is retired
     - Planted fault array_transposed_drain, which the script's netlist check stops on; array_last_row_dropped and array_vbc_contact_height, caught by LVS (signoff/vinca_array.toml)
   * - R12
     - vbc's pin lay 1.2 um inside the top edge and the vss pin 2.4 um inside, and no antenna rule was run
     - minor
     - Every port on the boundary: outp and outn on metal2 at the right edge, vbn (metal2) and vbc (metal3) at the top edge, vss the two metal4 bars, and the gate pins on metal2 at the bottom edge under the driver row's outputs. make layout runs Magic's antenna check
     - ``make layout``: 0 antenna violations
   * - R13
     - pd is asynchronous, but the clock gates were static ANDs, so a release while clk was high gave clk_cells a rising edge in mid-phase, and test_en falling while clk was high gave the sequencer an early falling edge
     - serious
     - A falling-edge register of the enable ahead of each AND in vinca_pd, so each gate opens and closes only in the low phase. Each half of the register is a set-reset latch whose gates fire only while its data differs from the stored state, so nothing toggles in power-down. The registered test enable also selects the sequencer code and holds the sequencer in reset while it is low
     - release_phases and testmode_phases rows of the project's own at ss_n40C_1v62 (pd released, test_en raised and dropped, at five phases of clk): 0 errors, and 0 at tt and ff. supply_powerdown at ff_085C_1v98 counts the registers: 0.0523 uA against the specification's 5 uA (Recorded runs, Sign-off run in CI)
   * - R14
     - model_agreement compared the model with a DC sweep that shares its ideal switch-gate sources and its decoding, so neither the decoder nor the drivers were in it, and the spectrum bench took a written-in time constant of 0.43 ns against the fitted one
     - serious
     - The ramp bench's measurement fits the model from the DC decks of the fit in its own run folder, with the reference current that reaches the mirror through vinca_pd's iref switch, and compares it with the ramp's settled levels through the real decoder and drivers (ramp.model_error_lsb). The spectrum bench fits the delay and both time constants from the step deck for each sample. The locked model_agreement row is unchanged
     - model_ramp, a row of the project's own at tt_027C_1v80, 0.25 LSB at most: 0.072 LSB at code 0 on outn (Recorded runs, Model of the whole macro; the CI run repeats it). 0.076 and 0.202 LSB at ss and ff, not judged, from code 32 on at most 0.031 LSB; the rest is the first codes settling from the first clock edge
   * - R15
     - The model had 4 of the macro's 18 pins and one time constant, where the step shows a different one onto each output
     - minor
     - vinca_dac_model has every pin of the macro: d, clk, pd with the release toward vdda and the wake and retention of the datasheet, test_en with vinca_testseq inside, rst_n, done, dem_en with vinca_dwa inside, iref scaling the full scale, a clock-to-output delay and separate time constants onto and off each output, all fitted by measure/model.py from block runs at the same corner
     - model_bench, a row of the project's own: the self-checking Icarus bench drives pd, test mode with rst_n and done, dem_en and reset, and checks the delay, both time constants and the wake against the transistor figures that it names, 0 errors. A slipped copy of the rotation fails it in pytest
   * - R16
     - A converter two bits finer reads each carry's DNL within 0.25 LSB only with dither, which the datasheet never stated, nor rst_n on entry, the tie-offs in functional mode or done's drive
     - minor
     - The datasheet's test-mode protocol states one converter step of dither over each dwell, rst_n low on each entry, test_en and dem_en tied low (rst_n either way) in functional mode, and done as the Q of a kit flip-flop timed into 10 fF
     - ``make testmode``: with dither every carry reads within 0.02 LSB of the model, without it undithered_error_lsb 0.20 LSB (Recorded runs, Datasheet figures)
   * - R17
     - The datasheet cited runs that Recorded runs lacked, claimed the wake within 10 ns at every corner and 1 mA full scale, and lacked the figures that a DAC user designs with
     - minor
     - Every figure of the datasheet names a run that Recorded runs holds, each claim is bounded by its run (the wake after 10 us and after longer holds, full scale as measured at each corner), and the datasheet gained gain error and drift, offset, compliance, output impedance, supply rejection, full-scale settling, the glitch at every carry, clock feedthrough, SFDR against frequency, supply current against rate and a table of modes
     - ``make datasheet-static``, ``make datasheet-dynamics`` and ``make datasheet-rate`` (Recorded runs, Datasheet figures)
   * - R18
     - The static model SFDR over all 20 linearity seeds falls below the 68.2 dBc of the sfdr row's two seeds, so "not limited by mismatch" was false
     - minor
     - The datasheet states the spread over 20 seeds. Data-weighted averaging of the unary cells (dem_en) is the second mode aimed at it
     - ``make sfdr-seeds`` on the linearity samples of a CI run, through the model with the RTL rotation: with dem_en low the worst seed (14) reads 66.03, 64.48 and 67.16 dBc at tt, ss and ff, with dem_en high every seed stays within 0.1 dB of the 68.22 dBc staircase (Recorded runs, Model of the whole macro)
   * - R19
     - A falling d needed 1.53 ns of setup (schematic driver, ss_n40C_1v62), so test-mode steps turning a unary cell off were captured late
     - serious
     - Driver input inverters W=3 and 1.5 um
     - testmode_capture row; driver_setup, both edges; make input-window
   * - R20
     - The datasheet said that a pd before bias-ready leaves the cells off. vinca_pd acts on pd only once bias-ready is high (DR 3, R1), so the cells conduct and the macro draws its active current until then
     - minor
     - The datasheet's Power-down section, Modes table and pd pin, and the README's pd port, say that pd takes effect once bias-ready is high
     - pd_sequence block bench (schematic vinca_pd, extracted mirror) at tt_027C_1v80 and ss_n40C_1v62 on df0d5d8: with pd high from supply-up, after a 200 ns wake and during reconnection, off stays below 0.4 mV until bias-ready rises, 3.26 and 3.66 us after supply-up (Recorded runs, The iref pin and pd before bias-ready)
   * - R21
     - The datasheet gave the iref current but not the pin's voltage or the source its figures assume, so a user could not size the source's compliance
     - minor
     - The datasheet's iref pin and Static transfer give the pin voltage at each corner, the bench source (pfet_01v8 mirror, w=16 l=2, on the supply) and its margin, and that a source out of compliance lowers the full scale
     - rejection bench at the three corners and at ss_n40C_1v62 with vdd 1.98 V on a7b4698 (extracted array and mirror): pin 1.246 to 1.371 V, 29.84 uA at ss_n40C_1v62 with the bench source 17 mV above its Vdsat (Recorded runs, The iref pin and pd before bias-ready)
