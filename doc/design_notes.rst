Design notes
============

Each design failure met while the blocks were drawn and simulated, with its cause and its fix.

Bias and power-down
-------------------

- **Pins joined by labels.** iin and vbc_m were joined by two labels on one point. xschem exited with code 10 and kept them as separate nets, so the cascode gates floated. They are now joined through R2, a res_high_po of about 2 kohm that carries no DC current and filters the vbc line.
- **Junction areas dropped.** With ``lvs_netlist 1`` the kit's MOS symbols leave out as, ad, ps and pd. Every device of vinca_bias, vinca_pd and vinca_driver repeats the LVS format with them.
- **NMOS isolation switches cannot conduct.** At ss_n40C_1v62 an nfet_01v8 measured 22 Mohm um on the 0.92 V vbc line and is off on vbc at 1.31 V. The isolation switches are PMOS (pfet_01v8_lvt on vbn). That model has no bin at L=0.15, so it is drawn at L=0.35.
- **Leaking iref switch.** A standard-Vt pfet W=8 L=0.15 in the iref path leaked 0.134 uA into the pin at ff_085C_1v98, because in power-down its gate sits at the pin voltage. An hvt device W=12 leaks 0.06 nA.
- **Undersized dummy switch.** A half-size dummy on vbn left +0.06 mV of held error and a -0.13 mV step at reconnection at ff_085C_1v98. At 0.7 of the switch width these are +0.007 mV and -0.084 mV.
- **Force-off during reconnection.** With off = pd AND iso, a pd that arrives while the lines are still being reconnected (hold high, ready low) forced the cells off and opened the iref path. off is now (pd AND ready) AND iso.

Array and linearity bench
-------------------------

- **Vectors lost between operating points.** In the linearity deck, the vectors of the first ``op`` no longer existed after the next one, because each ``op`` opens a new plot. The gate level is now kept as a shell variable, and the all-off current is read as ``op1.zero``.
- **Figures cut to six digits.** ``echo`` and ``set x = $&v`` print about six significant digits, which is too coarse for unit currents of 3.9 uA read against a 1 mA total. The deck writes the cell currents with ``print`` after ``set numdgt=12``, and the Python subtracts the all-off current.
- **AC sweep of two points failed.** ``ac lin 2`` gave "indexing a scalar", so the output capacitance bench uses two single-point AC runs.
- **Cascode gate too low in a first stand-in bias.** It left 0.085 V of saturation margin on the unit source at ss_n40C_1v62, where Vdsat is 0.25 V at -40 C. The real vinca_bias gives 0.186 V there.
- **Bench mirror out of saturation.** The first bench PMOS mirror (w=4 l=2) delivered only 29.7 uA at tt and 27.1 uA at ss_n40C_1v62 into the iref pin at 1.24 V. It is now w=16 l=2, which keeps its Vdsat small against the 0.4 V left across it at ss_n40C_1v62.

Driver and decoder
------------------

- **Force-off too slow in the block bench.** At ss_n40C_1v62 the gates were still at 1.5 V when the off check ran, because the bench's buf_2 took about 1 ns to raise off across twelve drivers (about 65 um of gate). The driver was not at fault. The bench drives off from a buf_4 and waits 2.5 ns, and vinca_pd buffers off with a buf_2 and an estimated 100 fF of wire.
- **Floating falling gate.** The first output stage released its pull-up at once, so the falling gate floated and was coupled back to 1.75 to 1.80 V at ss_n40C_1v62 through the overlap of the output PMOS. The pull-up is now an OAI gate that keeps that side driven until the other side trips its release inverter.
- **Slow release and false crossings.** A first OAI with a four-inverter sense chain released slowly through the series PMOS and fought the pull-down, and both gates sat at vddd long enough to give spurious zero crossings. The sense chain is now two inverters, and the block benches take the last crossing in each window.
- **Power-down leakage of the standard PMOS.** pfet_01v8 at L=0.15 leaks about 52 nA/um at ff_085C_1v98, so the first driver drew 3.4 uA (41 uA for twelve). Every PMOS is now pfet_01v8_hvt (0.074 nA/um), with the output PMOS widened from 32 to 48 um and the clock, slave and sense stages upsized to keep the speed. One driver now leaks 3.6 nA there.
- **First clock edge lost at ss_n40C_1v62.** The operating point left the master latch against d, and its 0.42 um keepers at L=0.15 beat the 0.5 um pass gates. The keepers are now at L=0.5 and the master pass gates 1 um wide.
- **Skew of 21 ps with a 16 um output PMOS.** Most of it was the output resistance times the difference between the MSB and LSB gate loads. The 48 um output PMOS brings it to 7.8 ps at ss_n40C_1v62.

Benches
-------

- **Ramp timed out.** The first ramp ran past its 20 minutes at every corner. The whole macro has about 1700 BSIM4 devices and costs about 30 ms a time point, and a settle run that forced 20 ps steps needed 14,000 points for 255 ns. A short run of 80 ns at ss_n40C_1v62 took 79 s with SPARSE and a 50 ps step limit, 143 s with no step limit (which left ngspice at the 10 ps print step) and 44 to 52 s with KLU and a limit of 50 ps to 1 ns. The configuration now adds ``klu`` to the options, ramp limits its step to 1 ns and settle to 50 ps, and ramp and wake have 90 minutes.
- **Compatibility mode in hand runs.** A deck copied out of a run folder and run by hand stopped with a fatal BSIM4 parameter check on the hvt keepers at ss_n40C_1v62. signoff runs ngspice with ``set ngbehavior=hsa``, and the kit needs it. Hand runs now use the same .spiceinit lines.

Open findings
-------------

- **Power-down current that depends on the state.** The wake bench reads 0.43 uA into vddd in power-down at ss_n40C_1v62, against 0.003 uA at tt_027C_1v80 and 0.021 uA at ff_085C_1v98. It is a steady current between the clock edges, not the edges themselves, and it depends on the history: after the supplies rose under pd (wake_sequence bench) it is 0.145 uA at tt_027C_1v80, 0.60 uA at ss_n40C_1v62 and 0.14 uA at ff_085C_1v98. Some node on vddd is left between the rails in one of its states. We have not found it yet. The row holds the fast corner at 5 uA, and this is well inside it, but the cause is still to be found.
- **Held lines while the cells are off.** In power-down vbn falls from 0.894 V to 0.783 V and vbc from 1.26 V to 0.81 V at tt_027C_1v80, because the sources and cascodes out of saturation hold more channel charge. The charge is conserved, so both lines come back when the cells restart (vbn within 0.10 mV 50 ns after the release). This is the intended behaviour of isolating while the cells conduct, and the wake bench reads the held lines after the restart for that reason.
