Design notes
============

Each design failure met while the blocks were drawn and simulated, with its cause and its fix. Notes that name no run give figures of block-bench runs on the schematic netlists, made while the block was drawn and not kept; the figures that Recorded runs holds name their runs there.

Bias and power-down
-------------------

- **Pins joined by labels.** iin and vbc_m were joined by two labels on one point. xschem exited with code 10 and kept them as separate nets, so the cascode gates floated. They are now joined through R2, a res_high_po of about 2 kohm that carries no DC current and filters the vbc line.
- **Junction areas dropped.** With ``lvs_netlist 1`` the kit's MOS symbols leave out as, ad, ps and pd. Every device of vinca_bias, vinca_pd and vinca_driver repeats the LVS format with them.
- **NMOS isolation switches cannot conduct.** At ss_n40C_1v62 an nfet_01v8 measured 22 Mohm um on the 0.92 V vbc line and is off on vbc at 1.31 V. The isolation switches are PMOS (pfet_01v8_lvt on vbn). That model has no bin at L=0.15, so it is drawn at L=0.35.
- **Leaking iref switch.** A standard-Vt pfet W=8 L=0.15 in the iref path leaked 0.134 uA into the pin at ff_085C_1v98, because in power-down its gate sits at the pin voltage. An hvt device W=12 leaks 0.06 nA.
- **Undersized dummy switch.** A half-size dummy on vbn left +0.06 mV of held error and a -0.13 mV step at reconnection at ff_085C_1v98. At 0.7 of the switch width these are +0.007 mV and -0.084 mV.
- **Force-off during reconnection.** With off = pd AND iso, a pd that arrives while the lines are still being reconnected (hold high, ready low) forced the cells off and opened the iref path. off is now (pd AND ready) AND iso.
- **Power-down current that depends on the state.** The wake bench read 0.43 uA into vddd in power-down at ss_n40C_1v62 against 0.003 uA at tt_027C_1v80, and 0.60 uA after the supplies rose under pd. A bench that lists every device current of the macro in power-down (``make branches``) found the cause: the 24 keepers of the drivers, pfet_01v8_hvt W=0.42 L=0.5, each leak 18 nA at Vgs = 0 at the ss corner only, from the model bin that covers L=0.25 to 0.5. They are now L=0.6, in the next bin. The rest after the supply ramp was the node of the bias-ready timer creeping up through R2 while its inverter sat half on. M9, a weak pfet from vddd fed back from the inverter's output, now lifts that node to vddd once the inverter has tripped, which also gives the timer hysteresis. ipd_vddd_ua of the wake bench went from 0.0028, 0.4334 and 0.0208 uA to 0.0046, 0.0043 and 0.0212 uA at tt, ss and ff, and after the supply ramp from 0.145, 0.602 and 0.138 uA to 0.0017, 0.0016 and 0.0181 uA (schematic array, commits 7d01f0e and 9d8610a; Recorded runs, Power-down current).
- **Slave latches between the rails after the operating point.** With the longer keepers the operating point leaves the slave latches near 0.59 V at ss_n40C_1v62 until the first clock edge. Every bench that reads a current clocks the drivers before it reads.
- **Lines isolated before they settle at the passive crossings.** With slow transistors and low res and cap (ss_n40C_1v62_rclow, ss_n40C_1v98_rclow), the first wake after a supply-up under pd took 359 ns and 684 ns, with vbn held 2.37 mV and 9.54 mV low (``make crossings`` on 983011a, schematic array). The ready timer (R2, L=1650, with C2) runs 37% shorter at low res and cap, while vbn charges through the isolation switch M3 (W=2) with slow transistors, so bias-ready rose before vbn had settled, and the lines were isolated there. R2 is now L=2500 (about 2.3 Mohm), M3 is W=4 and its dummy M4 W=2.8, keeping 0.7 of the switch width. The same bench on the design of b1d338b, with the extracted array, gives a hold error of -0.0026 mV and a first wake of 1.83 ns at ss_n40C_1v98_rclow. The first bias-ready comes about half as late again (3.66 us at ss_n40C_1v62 and 4.39 us at ff_085C_1v98_rchigh in pd_first_wake), so the pd events of wake_sequence, pd_sequence and bias_pd were moved later to keep their order.
- **Source margin at the fast corner with the low supply.** The crossing ff_085C_1v62 left the unit source of the MSB cell with less than 0.1 V above Vdsat, because the cascode gate sat too low. R1 of vinca_bias went from L=11 to L=11.6 (about 10.5 kohm), which lifts vbc_m by about 0.39 V, and the margin is now 0.109 V there (array_headroom on the schematic array in ``make crossings`` on b1d338b).

Array and linearity bench
-------------------------

- **Vectors lost between operating points.** In the linearity deck, the vectors of the first ``op`` no longer existed after the next one, because each ``op`` opens a new plot. The gate level is now kept as a shell variable, and the all-off current is read as ``op1.zero``.
- **Figures cut to six digits.** ``echo`` and ``set x = $&v`` print about six significant digits, which is too coarse for unit currents of 3.9 uA read against a 1 mA total. The deck writes the cell currents with ``print`` after ``set numdgt=12``, and the Python subtracts the all-off current.
- **AC sweep of two points failed.** ``ac lin 2`` gave "indexing a scalar", so the output capacitance bench uses two single-point AC runs.
- **Cascode gate too low in a first stand-in bias.** It left 0.085 V of saturation margin on the unit source at ss_n40C_1v62, where Vdsat is 0.25 V at -40 C. The real vinca_bias gives 0.186 V there.
- **Bench mirror out of saturation.** The first bench PMOS mirror (w=4 l=2) delivered only 29.7 uA at tt and 27.1 uA at ss_n40C_1v62 into the iref pin at 1.24 V (first-cut circuit of 850c84e, schematic mirror). It is now w=16 l=2, with a smaller Vdsat. With the drawn mirror (R1 at L=11.6) and the iref switch of vinca_pd, the pin now sits at 1.345 V at ss_n40C_1v62, so the w=16 mirror has only 0.275 V and keeps 17 mV above its Vdsat, and it delivers 29.84 uA there (rejection bench on a7b4698, extracted mirror, schematic vinca_pd; Recorded runs, The iref pin and pd before bias-ready). We have not widened it again, since that would move every recorded figure at ss_n40C_1v62; the datasheet states the pin voltage and this margin.

Driver and decoder
------------------

- **Force-off too slow in the block bench.** At ss_n40C_1v62 the gates were still at 1.5 V when the off check ran, because the bench's buf_2 took about 1 ns to raise off across twelve drivers (about 65 um of gate). The driver was not at fault. The bench drives off from a buf_4 and waits 2.5 ns, and vinca_pd buffers off with a buf_2 and an estimated 100 fF of wire.
- **Floating falling gate.** The first output stage released its pull-up at once, so the falling gate floated and was coupled back to 1.75 to 1.80 V at ss_n40C_1v62 through the overlap of the output PMOS. The pull-up is now an OAI gate that keeps that side driven until the other side trips its release inverter.
- **Slow release and false crossings.** A first OAI with a four-inverter sense chain released slowly through the series PMOS and fought the pull-down, and both gates sat at vddd long enough to give spurious zero crossings. The sense chain is now two inverters, and the block benches take the last crossing in each window.
- **Power-down leakage of the standard PMOS.** pfet_01v8 at L=0.15 leaks about 52 nA/um at ff_085C_1v98, so the first driver drew 3.4 uA (41 uA for twelve). Every PMOS is now pfet_01v8_hvt (0.074 nA/um), with the output PMOS widened from 32 to 48 um and the clock, slave and sense stages upsized to keep the speed. One driver now leaks 3.6 nA there.
- **First clock edge lost at ss_n40C_1v62.** The operating point left the master latch against d, and its 0.42 um keepers at L=0.15 beat the 0.5 um pass gates. The keepers are now at L=0.5 and the master pass gates 1 um wide.
- **Skew of 21 ps with a 16 um output PMOS.** Most of it was the output resistance times the difference between the MSB and LSB gate loads. The 48 um output PMOS brings it to 7.8 ps at ss_n40C_1v62.
- **A falling d written against the keeper.** The master latch is written on both sides through its pass gates while its keepers stay on. A rising d pulls master_b low through the input inverter's nfet, against the keeper's weak hvt pfet. A falling d must pull master_b high through the inverter's pfet_01v8_hvt, W=1, while the keeper's nfet, with master_a still high, holds it low, and data_p, which writes master_a, falls only after data_n has risen. At ss_n40C_1v62 the keeper sank 53 uA against the pull-up's 57 uA, so data_n crept up for 1.7 ns, and a falling d needed 1.53 ns of setup against 0.43 ns for a rising one on the schematic driver (0.40 and 0.33 ns at tt_027C_1v80 and ff_085C_1v98, against 0.24 and 0.18 ns). No bench saw it: driver_setup stepped only a rising d, testmode_ramp reads the decoder outputs without vinca_dwa and the drivers, and the functional benches change d 2 ns after the edge. The new testmode_cells bench (extracted driver row), with the tester's longest allowed high phase (5.19 ns at 100 MHz), read 63, 63 and 32 at the steps 255 to 31, 32 to 31 and 224 to 0 at ss_n40C_1v62, t1 one update late each time. At 50% duty the same capture of 255 to 31 resolved 56 ps before the clock edge. Both input inverters are now W=3 and 1.5 um, as the clock inverters, so the pull-up gives about 180 uA against the keeper's 53 uA, and the setup of a falling d is 0.22 ns against 0.18 ns for a rising one at ss_n40C_1v62. The driver's input is 9 fF with its lane in the extracted row, so vinca_dwa's outputs are timed into 25 fF in place of 20 fF (Recorded runs, Falling code at the driver).

Drawn array
-----------

- **Fourteen thousand DRC errors on the first pass.** Magic reported 14,228 errors, nearly all enclosures of local-interconnect contacts and LU.2, since the ring of taps alone leaves the middle columns more than 15 um from a tap. Contacts now keep the kit's enclosures, and every column gap holds a substrate tap.
- **Layout saved under the wrong name.** ``save`` with a path renamed the cell to the path. The script changes to the build folder and saves the cell by its own name.
- **A stale layout after the planted fault.** The patched netlist leaves a switch pair with no units, the script stopped on it, and the previous GDS was judged. A pair with no units now gets its spine only, a unit whose drain has no pair is drawn open, and ``make layout`` deletes the old GDS before it draws, and fails unless the log ends on the script's last line.
- **Slow switch pairs.** The first switch geometry gave settle 3.499 ns at ss_n40C_1v62 on the extracted array (settle by ``signoff sim`` during the layout work, before ea7daa5). Strips of minimum contacted width bring it to 3.021 ns (ea7daa5), against 3.006 ns on the schematic.
- **A row without a layout.** A cell listed with an empty layout key failed the analog row. vinca_bias, which the row needs, enters through the configuration's SPICE include as its schematic, as it did before it was drawn.
- **A tap column through a switch pair.** When the switch pairs moved from 7.2 um to the driver row's 9.1 um pitch, DRC and LVS failed at the first try: outn was shorted to vss and diff/tap.3 was broken near pair t4. The ring's tap columns ran at the matrix's sides all the way down through the switch band, where the wider pairs now sit under them. The ring columns now stop at the top of the switch band, and the band has its own tap columns at the block's left and right edges.

Simulation time
---------------

- **CI past its time limit on two cores.** A clean-clone CI run of the first circuit, timed at its review, took 321 CPU-minutes. The wake benches spent most of their steps on a clock that ran through 10 us of static power-down, and the whole-macro transients were held to the default truncation allowance at reltol 1e-4. The clock now rests low where nothing is sampled, the power-down benches take a 100 ns step limit, and the truncation allowance comes from the configuration, backed by the convergence runs of ``make converge``. Two other levers moved the figures and were dropped: ``bypass=1`` moved the ramp's INL by 0.44 to 0.50 LSB, and a looser ``chgtol`` moved wake_ns by about 1 ns.
- **A control variable that ngspice already owns.** ``set trtol`` in a deck is read by the simulator itself, so the configuration's value is now passed as ``transient_trtol``.
- **Long holds in the retention bench.** The step limit is a fiftieth of the hold, and ngspice's smallest step is 1e-11 of that limit, so at holds of seconds it could not take the steps of a few ps that the clock edges need after the release. The limit is capped at 20 ms. The time column is written to fifteen digits for the same holds.

- **The sequencer in every whole-macro run.** The routed sequencer adds 859 transistors to vinca_dac. It is static in the functional benches, but ngspice evaluates every device at every iteration, so the settle bench took 238 s against 165 s at tt_027C_1v80 with a synthesised first cut of 1036 transistors, at the same 22,400 iterations, and the wake bench 864 s against 655 s at ff_085C_1v98 with the routed one. ``bypass=1`` brought that settle run to 191 s but moved settle_ns from 2.241 to 2.313 ns, so it stays off. With the sequencer in every whole-macro bench, a clean-clone CI run of 78a4e06 took 138.6 CPU-minutes against the budget of 120 (Recorded runs, Sign-off run in CI). vinca_dac is now the sequencer beside vinca_core, the rest of the macro. The ramp, settle and wake_sequence benches, in which test_en stays low and the sequencer's gated clock never moves, take vinca_core with seq and done on kit tie cells (macro_without_sequencer in the bench fixture), as the specification asks only for the logic that acts during the run. The wake bench, which the power-down row reads, the retention bench and make branches took vinca_dac with the routed sequencer; the retention bench and make branches still do.
- **Drawn blocks in every transient.** With the driver row and the bias mirror extracted beside the array, a whole-macro run costs more per iteration (the ramp 9 min 10 s at tt_027C_1v80, against 6 min 40 s with every block a schematic, at about the same number of iterations), and with the tone bench and the two phase benches the CI run was estimated at 127 CPU-minutes. Two levers were tried and dropped. wake_trtol 100 took 11 min 9 s against 12 min 31 s for the wake at tt_027C_1v80, but ipd_ua read -0.021 uA there and 0.031 against 0.0087 uA in wake_sequence at ss_n40C_1v62, since steps too coarse at the clock edges leave charge error in the integral of i(vddd). Sources with 1 ns ramps in place of 100 ps throughout the wake bench took 10 min 19 s, with ipd_ua 0.072 uA for the same reason. What was kept: the ramp's sources and the wake benches' clock after the release ramp over 1 ns, which the bench's pin buffers sharpen to their own edge, so ngspice takes fewer steps after each breakpoint; the reading of ipd keeps 100 ps ramps (Recorded runs, The drawn analog path). With these alone a clean-clone CI run still took 123.1 CPU-minutes, since eight runs at once each take 10 to 20% longer than one alone. The sequencer, which since R13 sits in reset with its clock gated whenever test_en is low, then left the wake bench: the bench runs the macro without it, as the other functional benches do, and adds the leakage of the routed sequencer in that state from a short run of its own at the same corner. testmode_ramp went to a truncation allowance of 50 (its codes and setup margin hold at tt_027C_1v80 and ss_n40C_1v62), the ramp's step limit to 2 ns, and the tone record from 302 to 256 updates. A first try at 201 updates and 2 cycles (0.995 MHz) was refused by the measurement, whose spectrum needs a record of even length; with an even record the cycle count must be odd to stay coprime, so the tone moved to 1.172 MHz. wake_trtol 70 was tried too and moved ipd_ua to 0.037 uA at tt_027C_1v80.
- **The rotation in every whole-macro run.** vinca_dwa adds 1388 transistors to vinca_core, and it sits in the unary path even with dem_en low, where it passes the thermometer through its bypass term. The settle bench took 327 CPU-s at tt_027C_1v80 with it against 181 s before, at the same figures within 0.02 ns, and a mismatch sample of the tone bench 1135 to 1306 CPU-s against 614 s for the nominal run before (Recorded runs, Data-weighted averaging). With it in every bench that takes the macro, CI was estimated at 165 to 185 CPU-minutes against the 120 of the budget. The fix follows the sequencer's: the benches that hold dem_en low and read only settled levels, the wake or the power-down current (ramp, wake, wake_sequence and the tone row) take macro_without_rotation of the bench fixture, whose core is vinca_core less its xdwa line with the drivers on the thermometer, and a pytest case holds the two equal line by line. The wake bench adds the leakage of vinca_dwa as power-down holds it (clk_cells low, off high, thermometer low) from the same short run as the sequencer's (benches/logic_leakage.sp), 1.3 nA at tt_027C_1v80. settle keeps vinca_dwa in place at tt_027C_1v80, because supply_active is judged there and must count the current of its bypass gates and clock, and so do the dwa_cells row and the benches run with dem_en high. The first clean-clone CI run with this split, which kept vinca_dwa in settle at every corner, passed every row but took 122.5 CPU-minutes (Recorded runs, Sign-off run in CI), so settle now wires it past at ss_n40C_1v62 and ff_085C_1v98, where only the settling is judged: settle_ns 3.0695 ns at ss_n40C_1v62 against 3.0685 ns with vinca_dwa, in 142 CPU-s against 353 s, and idd_ma there leaves out its 0.06 mA. The wake bench at tt_027C_1v80 gave the same wake_ns, 16.817 ns, in 531 CPU-s. With settle wired past vinca_dwa at ss and ff a clean-clone CI run of 1546815 took 107.9 CPU-minutes, but a repeat of the same tree on 83c993b took 125.6, every bench slower on the host, so the budget holds with no margin for that spread; no further lever has been tried.

Benches
-------

- **Ramp timed out.** The first ramp ran past its 20 minutes at every corner. The whole macro has about 1700 BSIM4 devices and costs about 30 ms a time point, and a settle run that forced 20 ps steps needed 14,000 points for 255 ns. A short run of 80 ns at ss_n40C_1v62 took 79 s with SPARSE and a 50 ps step limit, 143 s with no step limit (which left ngspice at the 10 ps print step) and 44 to 52 s with KLU and a limit of 50 ps to 1 ns. The configuration now adds ``klu`` to the options, ramp limits its step to 1 ns and settle to 50 ps, and ramp and wake have 90 minutes.
- **Compatibility mode in hand runs.** A deck copied out of a run folder and run by hand stopped with a fatal BSIM4 parameter check on the hvt keepers at ss_n40C_1v62. signoff runs ngspice with ``set ngbehavior=hsa``, and the kit needs it. Hand runs now use the same .spiceinit lines.
- **A setup search that took a failed measure.** At ss_n40C_1v62_rclow the driver_setup bench printed a setup of 253.8 ps with a delay of -15.3 ns (``make crossings`` on b1d338b). Near the setup edge sp had passed half the supply at the end of the window while sn was still high, so the pair had not crossed, the crossing measure failed, and the deck took its zero as the crossing time. The deck now accepts a step only when the crossing falls after the clock edge.
- **Operating point of the rejection deck.** With KLU the operating point of the static macro with its loads on vdda failed gmin and source stepping and fell back to a transient one, which ngspice reports with an exit status of 0. With the Sparse solver it converges directly and gives the same levels, so that deck takes Sparse like the noise deck, and the posts of the static datasheet benches fail on any such fallback in the run log.
- **Supply current that depends on the truncation allowance.** The first runs of the supply-current bench at the ramp's trtol of 1000 read vddd 4.7% lower at 100 MHz than at the settle bench's trtol of 20, because steps too coarse at the clock edges lose charge in the integral of i(vddd). The rate benches take the settle bench's allowance; trtol 7 was not tried.
- **A mean window past the last time point.** rate_held stopped at its test-mode run on 7435506, since the simulator's final time point fell just short of the end of the window over which the mean is taken. The rate decks now run 1 ns past the last edge (RUN_ON_S), and rate_held passed on 4605a28.
- **Clock feedthrough read through the trapezoidal rule.** The first reading of the ripple at 100 MHz integrated v(t) e^(-j w t) by the trapezoidal rule on the simulator's uneven steps. The output's DC level, about 1.6 V against a ripple of microvolts, then leaked into the result and gave 15 uV at code 128 at tt_027C_1v80, where the exact integral of the piecewise-linear output gives 0.3 uV. The slow settling of the bias lines adds 2k/w for a drift of k V/s as well, so a line through the period means is taken off first, and the peak to peak is taken within each period.
- **A capture run that ended before its last read.** The first testmode_cells run at ss_n40C_1v62 stopped in its measurement: the run ended at the last nominal clock edge plus a period, but clk_cells lags the pin's edge by about 0.6 ns there, and the read 1 ns before the next edge fell 0.1 ns past the end. The run now goes 2 ns further.
- **Layouts drawn again under a running bench.** ``make input-window`` started beside ``signoff sim`` runs of testmode_cells and testmode_ramp, which began while its ``make layout`` had deleted the GDS files, and stopped on a missing vinca_bias.gds. Every target that simulates the drawn blocks depends on ``layout``, so such runs are started after the layouts are drawn or through make.

Model
-----

- **Stale levels after a failed operating point.** When an ``op`` of the code sweep fails, ngspice keeps the previous plot current, so ``print v(outp)`` would give the last code's level again and the comparison would pass on copied numbers. ngspice prints each vector with its plot, and the sweep reader checks that code n comes from plot op(n+1). The command also fails on a fallback to a transient operating point, which ngspice reports with an exit status of 0.
- **Two time constants.** In the step through the drivers, the output that the cells turn onto falls with 0.434 ns and the one that they leave rises with 0.512 ns at tt_027C_1v80 (0.490 and 0.530 ns through the drawn driver row). The model first had one time constant, the mean of the two. It now keeps both: current that arrives on an output decays in with the first and current that leaves it with the second, after a delay fitted so that the model crosses 50% where the step does (0.685 ns from the driver row's clock pin). The settle bench's tau_ns is the falling outp alone.
- **Load resistance.** The nominal 400 ohm is 0.04% below the kit's res_high_po at tt_027C_1v80, which alone would leave the model 0.09 LSB off at the end codes. The load is fitted from its own DC run at the mid-scale drop, after which the largest difference is 0.0023 LSB at code 255. That rest holds the output resistance of the cells and the voltage coefficient of the load together, so the model has no terms for them.
- **Reference current through vinca_pd.** The model fitted from the DC decks stood 0.34 LSB off the ramp's settled levels at code 0 on outn at tt_027C_1v80, and 0.30 LSB at code 255 on outp. The bench source gives 30.810 uA straight into vinca_bias but 30.777 uA through the iref switch of vinca_pd, whose 24 mV drop moves the source along its output resistance, and the full scale follows. The model now takes iref as an input, the cell-current deck prints the current it was taken at, and the ramp's post drives the model with the current of a DC deck of the iref path through vinca_pd (benches/model/reference.sp). What is left, 0.072 LSB at code 0 on outn, is the settling of the first codes after the first clock edge (Known behaviour). From code 32 on the largest difference is 0.025, 0.031 and 0.029 LSB at tt_027C_1v80, ss_n40C_1v62 and ff_085C_1v98.
- **No header file in a deck bench's post.** signoff sets SIGNOFF_HEADER for the post of a deck bench but writes header.spice only for command benches, so the ramp's post cannot include it. The post takes the lines ahead of ``.include cells.spice`` in the deck that signoff ran (run.sp), which hold the same models, options and corner, and fails if it does not find them.
- **First capture after a release is not rotated.** vinca_dwa runs on clk_cells, whose gate is closed while off is high, and off clears its registered dem_en. dem_en is therefore taken again only at the first falling edge of clk_cells after the release, and the first code after every release is steered as the thermometer gives it, with the pointer left at 0. The model keeps this, since it instantiates the RTL, and the code-file testbench clocks twice before its first code.
- **Held bias in the model.** The model keeps the two statements of the datasheet: a wake within 200 ns after up to 3 ms of power-down, and 823 ns once the held lines have drifted to their end state. Up to retention_time (3 ms) it wakes from the held lines through the clock gate as the macro does after 10 us (16.35 ns against the wake bench's 16.82 ns at tt_027C_1v80), and after a longer power-down it holds the cells off for 806 ns and then wakes the same way (816 ns). In between the macro's wake grows with the hold (113, 183, 238, 313 and 433 ns after 1, 3, 5, 10 and 30 ms at ff_085C_1v98), so the model is early below 3 ms and late from 3 ms until the lines reach their end state. The slow corner's longer retention was never run, so the model takes the fast corner's figures at every corner.

Test sequencer
--------------

- **Flip-flops that miscount at loose tolerances.** The first testmode_ramp runs read wrong codes although the logic is correct. At the ramp's truncation allowance (trtol 1000) a synthesised first cut of the sequencer went 0, 1, 2, 3, 1, 3 at tt_027C_1v80, where the same deck at trtol 7 counted 0 to 12. With the routed netlist, ngspice's default reltol of 1e-3 and the settle bench's trtol 20 skipped code 12 at ss_n40C_1v62 (seq0 failed to toggle) and missed 168 of the 288 codes. At reltol 1e-4, with trtol 20 or 7, and at reltol 1e-3 with trtol 7, the first 15 codes were right. The deck now keeps the configuration's reltol of 1e-4 and the settle bench's trtol 20, and gives 0 errors at tt_027C_1v80 and ss_n40C_1v62 (``make testmode-ramp`` on 6a789f1, Recorded runs, Test sequencer). The whole-macro benches use the same or tighter settings except the ramp, where test_en is low and the sequencer's clock is at rest.
- **Drivers in the test-mode ramp.** A first deck with the twelve vinca_driver cells behind the decoder took 162 s for 150 ns at tt_027C_1v80, against 44 s with the drivers left out. The deck now loads each decoder output and clk_cells with the input capacitance of the drivers, and times the capture by the margin from the last decoder edge to clk_cells.
- **Sequencer clock driven by the wrong cell in the constraints.** The first SDC drove clk from a buf_4, while in the macro clk_seq leaves the clkbuf_2 of the test_en gate in vinca_pd. With the clkbuf_2 the seq setup slack at ss_n40C_1v60 fell from 0.214 to 0.195 ns, and the routed netlist stayed the same (``flow/run.sh`` by hand on f6aa54e's constraints, then the CI run of bcf8ea7).
- **Tester clock taken from constants.** measure/flow.py computed the allowed tester rate from a 10 ns period and a 5 ns high phase typed into the script, which would have gone wrong silently with another SDC. The timing script now prints the clock's period and falling edge, and the reader fails without them. OpenSTA has no waveform property on a clock, so the script asks the clock object itself.
- **A missing noise block read as zero.** The noise bench's shares took 0% for a block absent from the summary, so a renamed instance would have vanished from the figures. A missing block now fails the bench.
- **OpenSTA's counting functions.** The violation counters of OpenSTA stopped with a segmentation fault on the routed database, so the flow's timing script writes ``report_check_types -violators`` and measure/flow.py reads that report section by section.

Data-weighted averaging
-----------------------

- **An adder modulo 7 too slow for test mode.** The first cut of vinca_dwa added the count of cells to a three-bit pointer modulo 7. With every path timed against the thermometer's test-mode arrival of 7.9 ns the flow made the adder a chain of two full adders of about 1 ns each at ss_n40C_1v60, and the setup slack was -2.18 ns. The count modulo 7 is now decoded from the place of the thermometer's edge, so the next pointer is one AND-OR of seven terms.
- **Decoder outputs loaded by fifteen gates.** With the ports unbuffered, each thermometer input drove about fifteen gates (50 fF, a slew of 1.23 ns from a single-strength decoder gate) and the slack was -0.92 ns. The inputs are buffered now, which also keeps the decoder at the load at which its delay was measured.
- **Bypass behind the rotation.** The bypass took the thermometer through the same three gates as the rotation, so test mode, where the code arrives latest, set the slack for every path (-0.63 ns). The bypass is now a term of its own beside the rotated one. The flow closes functional mode with the thermometer at 6.1 ns, and the timing script times test mode again with test_select held high by case analysis and the thermometer at 7.9 ns (flow/vinca_dwa_test.sdc), where only the bypass term carries it.
- **A delay cell as port buffer.** buffer_ports chose clkdlybuf4s15_1, which took 0.98 ns at the slow corner and left test mode at -0.51 ns. The configuration names buf_4.
- **A pointer state that never left.** A one-hot pointer of seven registers closed timing with 0.23 ns to spare, but it has states with no bit set, which the rotation keeps. The tone bench with dem_en high, where pd stays low and off never clears the registers, started from an operating point in such a state and kept every unary cell off, so the output held the binary cells alone and the SFDR was -0.37 dBc. The pointer is three bits again, decoded one-hot after the clock edge, and state 7 acts as cell 1, so every state is legal. The testbench now writes each of the eight states into the register with the rotation on.
- **Bypass merged again.** With the binary pointer, synthesis folded the bypass into the rotation's last gates (an a222oi_1 and a nand2_1), and test mode missed by 0.24 ns. The bypass is a module of its own, which synthesis keeps apart (SYNTH_KEEP_MODULES), and test mode now has 0.39 ns of slack.

Known behaviour
---------------

- **Held lines while the cells are off.** In power-down vbn falls from 0.894 V to 0.783 V and vbc from 1.26 V to 0.81 V at tt_027C_1v80, because the sources and cascodes out of saturation hold more channel charge. The charge is conserved, so both lines come back when the cells restart (vbn within 0.10 mV 50 ns after the release). This is the intended behaviour of isolating while the cells conduct, and the wake bench reads the held lines after the restart for that reason.
- **Ramp INL from the first clock edge.** The ramp's INL error sits in the first 32 codes and reaches the rest only through the endpoint line. The operating point leaves the switches in a state other than code 0's, so the first clock edge steers much of the array at once, the common nodes settle to new levels, and vbn follows with a time constant of about 100 ns. On the first drawn array the common-node tracks added 147 fF of coupling into vbn, which made this kick about three times as large: with every driver started from the same latched code, the outn error at the first sample (59.5 ns) at ff_085C_1v98 was 0.246 LSB, 0.069 LSB with the common-to-bias capacitors removed from the extracted netlist, and 0.073 LSB on the schematic array. On the redrawn array it is 0.093 LSB, and 0.073 LSB with its 25 fF of common-to-bias coupling removed (Recorded runs, The drawn analog path). The rest, about 0.07 LSB, is the circuit's own and is the same on the schematic. The ramp leads in with four clock edges of code 0 (40 ns), so its figure includes this start-up, and we have not changed the bench.
- **Glitch impulse with the drawn path.** The settle bench's glitch impulse back from 128 to 127 at tt_027C_1v80 is 0.91 pV s with the drawn blocks extracted, 0.82 pV s with only the driver row as a schematic and 0.52 pV s with every block a schematic, against 0.11 pV s on the first drawn array with static clock gates (settle runs on f226bcc, CI of bcf8ea7); at ss_n40C_1v62 it is 1.91 pV s. The drivers' skew stays under 12 ps, so it is not the clock tree alone. We have not traced which timing moved it, and the period means of the tone bench, which hold it, carry about 3 dB more third harmonic than an exact staircase (signoff/pending).
- **Driver state after the operating point.** The operating point leaves the driver latches in whatever state the solver reaches, some of them metastable, and any change to the netlist, even the removal of a few capacitors, can move it. The start-up error of the ramp therefore depends on that state, and an earlier comparison that found the schematic's error a ninth of the extracted one was partly a comparison of two start states. The comparison of couplings above holds every driver at one latched code with ``.ic``.
- **Glitch impulse away from mid-scale.** At every major carry the differential glitch impulse has the same sign both ways and runs from 6.6 and 7.8 pV s at 31 to 32 and back to -7.1 and -6.2 pV s at 223 to 224 and back at tt_027C_1v80, against -0.26 and 0.90 pV s at 127 to 128 (dynamics bench, Recorded runs, Datasheet figures). Both outputs move together while the cells switch, and we take the trend to come from that common kick, which cancels in the difference only near mid-scale, where the two outputs sit at the same level with the same capacitance. We have not traced it further. The settle bench takes the major carry 127 to 128 alone, which is the smallest of the seven.
- **Model SFDR does not depend on the frequency.** The model is sampled at the end of each update, and a coherent tone of 8192 updates with an odd number of cycles takes the same codes in another order at every frequency (up to a few ties in the rounding), so its SFDR is the same 68.2 dBc from 1 to 49 MHz. Only the transistor tone bench shows a dependence on frequency.
