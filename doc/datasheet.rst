vinca-steer datasheet
=====================

vinca-steer is an 8-bit segmented current-steering DAC hard macro for SKY130. It converts a new code on every rising edge of a 100 MHz clock and steers a nominal full scale of 255 units of 3.906 uA (0.996 mA) between two outputs, each loaded by 400 ohm of res_high_po to vdda and 1 pF. With the bench's reference source the full scale measures 0.961 to 0.989 mA over the corners (Static transfer). The three MSBs drive seven unary cells of 32 units through a thermometer decoder, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 units. One latched driver a cell retimes the code, so all twelve switch pairs move on the same clock edge.

In power-down the cells are forced off, the reference pin is opened and the bias mirror stops, while the gates of the whole array are held on isolation switches. On release the array restarts from its held bias, so the outputs are back within 0.5 LSB about 16 to 18 ns after a power-down of 10 us at every corner, most of it the wait for a whole clock pulse. A test mode lets a production tester step every code and dwell on each major carry with its own clock.

Every figure below names the run that made it. "Extracted" means that the three drawn blocks, vinca_array, vinca_driver_row and vinca_bias, are their layouts drawn by Magic and extracted with capacitance only, while vinca_pd, vinca_decoder and the loads are schematic netlists with junction areas, and vinca_testseq, where a bench holds it, is the routed netlist typed out as kit-cell transistors. Figures from before the driver row and the mirror were drawn say "first drawn array", where only the array was extracted. signoff's own tables (spec/values.csv) label the whole-macro runs schematic, although the netlist that they simulate holds the extracted blocks. "CI 9fd5836" is the clean-clone ``.ci/run`` of commit 9fd5836 in Recorded runs (Sign-off run in CI), CI 1d7ff2c the one after it, whose figures were all equal, CI 1546815 the run with vinca_dwa, the model of the whole macro and the datasheet benches, and CI 89f2dd3 the run with the driver's input inverters at 3 and 1.5 um and the testmode_capture row. The datasheet benches, from Static transfer to Supply current, were run on the netlists and layouts of ea67d9d, before the dem_en pin was added, and name their make target and commit (Recorded runs, Datasheet figures).

Normal operation
----------------

The code on d[7:0] is offset binary. It is captured on the rising edge of clk, and outp then sinks code x I_unit and outn (255 - code) x I_unit, with I_unit = 1 mA / 256 = 3.906 uA. The array always sinks 255 units (0.996 mA) in total, so the common mode of the outputs does not move with the code. Into the specified loads one LSB is nominally 1.56 mV on each output at 400 ohm, and the differential output outn - outp swings from -398 mV to +398 mV about zero. The swing measured from code 0 to code 255 is 785.0 mV at tt_027C_1v80 and 842.2 mV at ss_n40C_1v62, where the loads are high (dynamics bench, ``make datasheet-dynamics`` on 374c335).

The reference is 31.25 uA (8 units) into iref from a PMOS source. vinca_bias mirrors it through a cascode onto vbn and vbc, which bias every unit of the array. Nothing is trimmed.

Modes
-----

The pins select four modes. The supply current is the mean into vdda (with the two loads, which return to it), vddd and iref at tt_027C_1v80, with the clock running at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 16 18

   * - Mode
     - Pins
     - Supply current
     - Netlist
     - Run
   * - Functional
     - pd, test_en and dem_en low
     - 1.627 mA with busy codes (1.599 mA before vinca_dwa entered the macro), 1.148 mA with a code held, 2.218 mA with 0 and 255 alternating
     - extracted
     - rate_dem_low (``make dwa-figures``); rate_busy on 7435506 and rate_held on 4605a28 (Supply current), both before vinca_dwa; settle, CI 9fd5836
   * - Functional with data-weighted averaging
     - dem_en high, pd and test_en low
     - 1.816 mA with busy codes, against 1.627 mA with dem_en low on the same netlist (Data-weighted averaging)
     - extracted, routed vinca_dwa
     - rate_dem_high and rate_dem_low (``make dwa-figures``)
   * - Test
     - test_en high, rst_n released after entry, pd low. dem_en has no effect, because the rotation is bypassed in test mode
     - 1.352 mA while the ramp steps
     - extracted, routed sequencer
     - rate_held on 4605a28 (Supply current)
   * - Power-down
     - pd high, any other pin. pd takes effect once bias-ready is high (Power-down)
     - 3.0 nA (66.0 nA at ff_085C_1v98)
     - extracted, leakage of the routed sequencer and vinca_dwa
     - wake, CI 89f2dd3

Power-down
----------

At entry vinca_pd forces both switches of every cell off, stops the drivers' clock with a gate that closes only in the low phase of clk, isolates vbn and vbc, and opens the iref path. At release it closes the iref path and releases the drivers, and the clock gate opens after the next falling edge of clk, so the cells restart from the held lines. The held lines are reconnected to the mirror only once its side has settled, 112 to 196 ns after the release, and bias-ready is set again 2.5 to 3.5 us after that (``make wake-supply`` on b1d338b, Recorded runs, Supplies rising under pd). The lines are isolated only when bias-ready is high. A pd that comes while bias-ready is low, after supply-up or within a few microseconds of a release, is not acted on until bias-ready rises. Until then the cells keep conducting and the macro draws its active current. In the pd_sequence block bench (schematic vinca_pd, extracted mirror, df0d5d8) the force-off line stays below 0.4 mV through such a pd, and bias-ready rises 3.24 to 3.66 us after supply-up or a release at tt_027C_1v80 and ss_n40C_1v62 (Recorded runs, The iref pin and pd before bias-ready).

The held lines leak slowly, so a power-down must not last longer than 3 ms at ff_085C_1v98 for a wake within the specification's 200 ns (Retention of the held bias). A longer one still wakes, later the longer the hold (238 ns after 5 ms, 433 ns after 30 ms), and in about 0.82 us once the held lines have reached their end state. These figures come from ``make retention`` on the first drawn array with static clock gates, and have not been repeated on the drawn path.

Test mode
---------

With test_en high and rst_n released, the sequencer code seq steps from 0 to 255, one code for each tester clock. Then, for k = 1 to 7, it dwells for 16 clocks on 32k - 1 and 16 clocks on 32k, and finally holds 0 with done high. seq changes on the falling edge of clk, so it is stable at the rising edge that the drivers capture. The sequencer's clock is clk gated by test_en as taken on the falling edge of clk, which also holds the sequencer in reset while it is low, so in functional mode and in power-down it draws only leakage (0.009 uA at ff_085C_1v98 in reset, from the wake bench's own run of it). It is 18 falling-edge flip-flops with asynchronous reset, a 9-bit step count, the eight seq bits and done, routed by the kit's stock OpenROAD flow as a 50 um x 50 um block of 58 logic cells beside taps and fill (``make flow`` in CI 9fd5836). Its routed netlist enters vinca_dac as 859 transistors of kit cells. The benches in which test_en stays low and the sequencer does not act (ramp, settle, wake_sequence) take the rest of the macro, vinca_core, with seq tied low, and the wake bench adds the leakage of the routed sequencer, held in reset as in power-down, from a short run of its own.

The tester must follow this protocol:

- In functional mode test_en is tied low, and dem_en low (or high for data-weighted averaging). The sequencer's reset is rst_n AND the registered test_en, so it stays in reset with rst_n tied either way.
- Each entry starts with rst_n low. test_en is raised in either phase of clk and takes effect after the next falling edge, and rst_n is released 1 to 3 ns after a rising edge of clk. The sequencer then starts from code 0 with done low, whatever an earlier entry left.
- The tester reads one output (outp, for example) with a converter two bits finer than the DAC, one step being a quarter of 400 ohm x 3.906 uA, 0.5 ns before each rising edge of clk. It averages the 16 samples of each dwell, and the difference of the two averages at a carry, against the LSB from codes 0 and 255, is the DNL of that carry.
- The converter must see one converter step of dither, peak to peak, spread evenly over each 16-sample dwell, or be finer still. With that dither the self-checking bench reads every carry's DNL within 0.02 LSB of the model's. Without it each dwell average is quantised like a single sample, and the same read-out is off by up to 0.20 LSB (undithered_error_lsb, ``make testmode`` on c2daf5e).
- done is driven directly by the Q output of a kit flip-flop (sky130_fd_sc_hd__dfrtn_1) on vddd. It rises at the end of the last dwell. The flow timed it into 10 fF only, so a longer wire to the tester needs a buffer.
- test_en is dropped in either phase to leave the test mode, which takes effect after the next falling edge of clk and puts the sequencer back into reset.

Data-weighted averaging
-----------------------

With dem_en high the seven unary cells are used in rotation. A pointer marks the cell where the next code starts, and a code that turns n unary cells on takes the n cells from the pointer onward, modulo 7, and moves the pointer past them. Every unary cell is then used equally often over any run of codes, to within one use, so the mismatch of the unary cells leaves the harmonics and becomes noise shaped to high frequencies. The five binary cells are not rotated. With dem_en low the cells follow the thermometer code as in the fixed mode, and the macro is logically the one without the rotation.

vinca_dwa sits between the thermometer outputs of vinca_decoder and the drivers of the unary cells. It is synthesisable SystemVerilog (rtl/vinca_dwa.sv), routed by the kit's stock OpenROAD flow and typed out as 1402 transistors of kit cells in vinca_core. Each of its outputs drives the input of a driver, 9 fF with its lane in the drawn row, and is timed into 25 fF.

- Latency: none is added. The drivers capture the rotated cells on the same rising edge of clk as before, and the pointer moves on that edge, so the code captured at an edge takes the pointer that the codes before it left.
- dem_en is taken on the falling edge of clk, so it may change in either phase. The rotation starts from the second capture after that falling edge has taken dem_en high, and it stops at the first capture after the falling edge that takes it low, after which the pointer is cleared.
- Reset: the pointer and the registered dem_en are cleared asynchronously by power-down, so the first code after every release is steered as the thermometer gives it, from the first cell. While dem_en is low or test mode is selected the pointer is held cleared.
- Test mode bypasses the rotation, so the test sequencer reads each carry of the fixed order.

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Figure
     - Value
     - Run
   * - Routed block: cells, area without taps
     - 147 cells, 1211.2 um2
     - flow_dwa bench, CI 89f2dd3 (Recorded runs, Falling code at the driver)
   * - Setup slack against the drivers' capture, slow and fast Liberty corners with 5% derate, functional and test mode
     - 0.237 ns (slow, functional), 0.347 ns in test mode
     - same
   * - Hold slack
     - 0.452 ns (fast, functional)
     - same
   * - Captures whose switch pairs differ from the rotation, decoder, routed vinca_dwa and drawn driver row on transistors
     - 0 of 11, each unary cell on 4 times over the 7 rotated captures
     - dwa_rotation row at tt_027C_1v80; 0 at ss, ff and four crossings of the ranges (f2bf268)

Static SFDR of the model on the 8192-update, 83-cycle tone, with the cell currents of each of the 20 linearity samples of the CI run of 1d7ff2c (``make sfdr-seeds``). An exact 8-bit staircase gives 68.22 dBc:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - dem_en
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - low: minimum, median, maximum
     - 66.03, 68.21, 68.33 dBc
     - 64.48, 68.19, 68.35 dBc
     - 67.16, 68.22, 68.32 dBc
   * - high: minimum, median, maximum
     - 68.14, 68.22, 68.30 dBc
     - 68.13, 68.22, 68.32 dBc
     - 68.15, 68.22, 68.29 dBc

With dem_en low seed 14 is the worst at every corner, with the second harmonic as its spur. With dem_en high no seed falls more than 0.1 dB below the staircase.

The transistor tone of 256 updates and 3 cycles (1.172 MHz) through the whole macro with its drawn blocks extracted, under two mismatch draws (seeds 10001 and 10002), each the same realisation with dem_en low and high (``make dwa-figures``, Recorded runs, Data-weighted averaging). ngspice draws mismatch in the order of the netlist, so these draws are not the linearity bench's samples, and seed 14 of the linearity bench could not be reproduced on the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - low, 10001
     - low, 10002
     - high, 10001
     - high, 10002
   * - SFDR, settled levels
     - 58.57 dBc
     - 59.91 dBc
     - 58.18 dBc
     - 59.76 dBc
   * - h2 and h3, settled levels
     - -80.41, -69.09 dBc
     - -68.21, -61.45 dBc
     - -81.20, -64.21 dBc
     - -80.59, -64.21 dBc
   * - SFDR, update-period means
     - 61.83 dBc
     - 57.63 dBc
     - 53.53 dBc
     - 53.41 dBc
   * - vbc excursion
     - 2.23 mV
     - 2.04 mV
     - 6.74 mV
     - 7.16 mV

On the settled levels the rotation does what it is for: the second and third harmonics no longer depend on the draw, and seed 10002's second harmonic falls from -68.21 to -80.59 dBc. On the means of each update period, which hold the switching transients, it costs 4 to 8 dB of SFDR in the third harmonic, because a code change now moves up to seven unary cells where the fixed order moves only the difference, and each moved cell adds its glitch. The datasheet's other dynamic figures are taken with dem_en low.

The rotation costs digital supply current, because the unary drivers switch more often. With the busy code pattern of the supply-current bench at tt_027C_1v80, on the whole macro with its drawn blocks extracted and vinca_dwa routed (``make dwa-figures``, Recorded runs, Integration of the rotation), vddd draws 0.615 mA at 100 MHz with dem_en low and 0.804 mA with it high, 6.15 and 8.04 pC an update, so the whole macro takes 1.627 and 1.816 mA. vdda and iref do not move. At 10 MHz the two modes take 1.073 and 1.092 mA.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - d[7:0]
     - in
     - Code, offset binary, d[7] is the MSB. Captured on the rising edge of clk
   * - clk
     - in
     - 100 MHz update clock. In test mode the tester drives it at its own rate
   * - pd
     - in
     - Power-down, high active, asynchronous. Takes effect once bias-ready is high (Power-down)
   * - test_en
     - in
     - Selects the sequencer code in place of d[7:0]. Taken on the falling edge of clk, so it may change in either phase
   * - dem_en
     - in
     - Data-weighted averaging of the seven unary cells, high active. Taken on the falling edge of clk, so it may change in either phase. Tie low for the fixed thermometer order
   * - rst_n
     - in
     - Asynchronous reset of the sequencer, low active
   * - done
     - out
     - Sequencer finished. High from the end of the last dwell until rst_n is asserted
   * - iref
     - in
     - 31.25 uA into the pin from a PMOS source. The pin sits at 1.25 to 1.37 V over the corners run (rejection bench on a7b4698, extracted mirror), so on a 1.62 V supply the source has 0.25 V for its compliance. The full scale is 255/8 of the current that arrives, so a source out of compliance lowers it (Static transfer, iref pin). Opened in power-down, where the source rests at its compliance
   * - outp, outn
     - out
     - Complementary current outputs to the external loads, which return to vdda
   * - vdda, vddd, vss
     - supply
     - Analog and digital supplies (1.62 to 1.98 V) and ground

Timing
------

The benches drive every digital pin from a kit buf_2 on a supply of its own, with 20 fF of wiring, from sources with 100 ps edges. Times are from the 50% point of the edge at the pin.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Value
     - Source
   * - clk period, functional mode
     - 10 ns, 50% duty
     - every whole-macro bench
   * - d[7:0] change after the rising edge of clk
     - 1 to 5 ns. With d at either end, and dem_en low, then high, then low again, every capture is right at the three corners (schematic pd and decoder, routed vinca_dwa, extracted driver row). With d at 5 ns the last driver input settles 3.40 ns or more before the gated clock at the drivers (ss_n40C_1v62), and with d at 1 ns the first one moves 0.61 ns or more after it (ff_085C_1v98). The other whole-macro benches change d at 2 ns
     - input_window_early and input_window_late, ``make input-window`` on 89f2dd3 (Recorded runs, Falling code at the driver); settle, ramp and wake benches
   * - Driver setup, d of one driver to clk
     - 0.18 ns for a rising d and 0.22 ns for a falling one at ss_n40C_1v62, 0.10 and 0.14 ns at tt_027C_1v80, 0.09 and 0.12 ns at ff_085C_1v98, and at most 0.22 ns at the crossings, on a schematic driver. The capture window closes 0.04 to 0.17 ns before the clock edge, so d may change from the edge on
     - driver_setup block bench at the three corners and the crossings on 89f2dd3 (Recorded runs, Falling code at the driver)
   * - clk to switch-gate crossing, MSB cell
     - at most 0.65 ns at the crossings (schematic drivers, b1d338b); skew between the twelve pairs of the drawn row at most 11.9 ps
     - driver_msb block bench at the crossings; driver_skew row of the drawn row in CI 89f2dd3
   * - Output settled to 0.5 LSB after the capturing edge, major carry 127 to 128 and back
     - at most 3.07 ns (single-ended), 2.06 ns (differential)
     - settle bench, CI 89f2dd3
   * - Output settled after a full-scale step, 0 to 255 and back
     - at most 4.14 ns to 0.5 LSB and 4.52 ns to 0.1% at tt_027C_1v80, 5.28 ns and 5.77 ns at ss_n40C_1v62 (single-ended)
     - dynamics bench, ``make datasheet-dynamics`` on 374c335
   * - pd
     - asynchronous. The clock gate opens only after the next falling edge of clk, so a release in either phase gives whole clock pulses, the first of them 12.8 to 16.6 ns after the release
     - release_phases bench at the three corners (Recorded runs, The drawn analog path)
   * - Wake-up after 10 us of power-down
     - at most 18.15 ns
     - wake bench, CI 89f2dd3
   * - Longest power-down that still wakes within the specification's 200 ns
     - 3 ms at ff_085C_1v98
     - ``make retention`` on b1d338b (Retention below)
   * - First bias-ready after the supplies rise
     - 3.0 to 4.2 us (2.2 to 4.4 us at the crossings)
     - ``make wake-supply`` and ``make crossings`` on b1d338b
   * - test_en
     - either phase. Entry and exit take effect after the next falling edge of clk
     - testmode_phases bench at the three corners
   * - rst_n
     - asynchronous, low active. Released 1 to 3 ns after a rising edge of clk
     - the flow's constraints (flow/vinca_testseq.sdc). The reset test in Icarus checks that every output is known with the clock running or stopped
   * - Tester clock in test mode, highest rate and duty
     - up to 104 MHz at 50% duty, and a high time of at most 51.9% at 100 MHz, from a low phase of at least 4.80 ns for seq. The sequencer's own paths need a period of at least 6.29 ns and a high phase of at least 0.94 ns. At 100 MHz with the 51.9% high time every step of the sequence is captured by the extracted driver row at ss_n40C_1v62, the last driver input settling 2.84 ns before the gated clock, against 0.22 ns of driver setup
     - seq from the flow bench in CI 9fd5836 (setup slack 0.195 ns at ss_n40C_1v60 with the 5% derate and clk driven by a clkbuf_2). The register paths from ``make flow`` on f163c12 (Recorded runs, Test sequencer). The capture from the testmode_capture row in CI 89f2dd3

Static transfer
---------------

Full scale and offset come from the DC cell currents of the linearity deck without mismatch (the full_scale bench), with the extracted array and mirror, the fixture's PMOS reference on the bench supply and both outputs held at the mid-scale level, vdda - 0.2 V. The full scale is I(255) - I(0) on outp. The gain error is taken against 255/8 times the current into the mirror, so it belongs to the macro, and the full-scale error against the nominal 255 x 3.906 uA, so it also holds the error of the bench reference, which delivers 30.15 to 31.02 uA instead of 31.25 uA. The offset is the outp current at code 0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (full_scale bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Full scale (full_scale_ma)
     - 0.9821 mA
     - 0.9610 mA
     - 0.9891 mA
   * - Current into iref (iref_ua)
     - 30.81 uA
     - 30.15 uA
     - 31.02 uA
   * - Gain error against the iref current (gain_error_pct)
     - +0.004%
     - -0.013%
     - +0.031%
   * - Full-scale error against 0.996 mA (full_scale_error_pct)
     - -1.40%
     - -3.52%
     - -0.70%
   * - Offset, outp at code 0 (offset_na)
     - 0.019 nA
     - 0.017 nA
     - 0.078 nA
   * - Zero-scale error (zero_scale_lsb)
     - 5.0e-6 LSB
     - 4.5e-6 LSB
     - 2.0e-5 LSB

At tt_027C_1v80 from -40 to 85 C the full scale is 0.9826, 0.9821 and 0.9810 mA, a drift of -13.1 ppm/K, which is almost all the bench reference's own -13.6 ppm/K. The gain error against the iref current drifts by +0.48 ppm/K. The offset grows to 0.076 nA at 85 C. Runs: ``make datasheet-static`` on 374c335 (extracted array and mirror). The ramp through the whole macro and its loads, where the reference reaches vinca_bias through the iref switch of vinca_pd, gives 0.981, 0.951 and 0.988 mA (CI 9fd5836). The 1% between the two at ss_n40C_1v62 is the bench reference, which delivers less through the switch (iref pin, below).

iref pin
~~~~~~~~

The pin voltage is read at the operating point of the rejection bench at code 255: the extracted array and mirror, the schematic vinca_pd with its iref switch conducting, and the bench reference, a kit pfet_01v8 mirror with both devices w=16 l=2, fed 31.25 uA on a bench supply at the corner's vdd (bench_iref in benches/fixture.spice). The bench also gives the current that arrives, the drop across the iref switch and what the bench reference keeps above its own Vdsat.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (rejection bench, code 255)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - ss_n40C_1v62 at vdd 1.98 V
   * - Pin voltage (iref_pin_v)
     - 1.303 V
     - 1.345 V
     - 1.246 V
     - 1.371 V
   * - Current into the pin (iref_pin_ua)
     - 30.78 uA
     - 29.84 uA
     - 31.01 uA
     - 30.90 uA
   * - Across the iref switch (iref_switch_v)
     - 24.5 mV
     - 31.3 mV
     - 23.3 mV
     - 38.2 mV
   * - Bench reference above its Vdsat (iref_source_margin_v)
     - 0.202 V
     - 0.017 V
     - 0.412 V
     - 0.351 V

- At ss_n40C_1v62 the bench reference has only 0.275 V across it and keeps 17 mV above its Vdsat. It delivers 29.84 uA, 4.5% short of 31.25 uA and 1.0% less than in the full_scale bench, where it feeds vinca_bias without the switch's 31 mV. 255/8 of 29.84 uA is 0.951 mA, the full scale of the ramp at that corner.
- With the supply at 1.98 V at the same process and temperature the reference delivers 30.90 uA and the pin rises to 1.371 V. A source that holds 31.25 uA therefore needs its compliance up to about 1.37 V, 0.25 V below a 1.62 V supply.
- A source with less compliance lowers the full scale by its own shortfall. The first bench reference, a w=4 l=2 mirror, delivered 27.1 uA at ss_n40C_1v62 on the first-cut circuit, which puts the full scale 13% low (Design notes, Array and linearity bench).

Runs: ``signoff sim signoff/vinca.toml rejection`` at each corner on a7b4698, and at ss_n40C_1v62 with ``--at vdd=1.98`` (Recorded runs, The iref pin and pd before bias-ready). The rejection figures of those runs equal those of 374c335 below.

Output compliance and impedance
-------------------------------

.. image:: plots/compliance.png

The compliance bench sets every cell to outp with static gate levels, loads outn and sweeps outp from 0 V to vdda in 2 mV steps, with the extracted array and mirror and the fixture's reference. The full-scale level is vdda - 255 x 3.906 uA x 400 ohm, and the compliance is the lowest outp voltage from which the current stays within 0.5 LSB of its value at that level all the way up to it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (compliance bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Lowest outp at full scale within 0.5 LSB (compliance_v)
     - 0.521 V
     - 0.479 V
     - 0.560 V
   * - Full-scale level, and the margin above the compliance (headroom_v)
     - 1.402 V, 0.881 V
     - 1.222 V, 0.743 V
     - 1.582 V, 1.022 V
   * - Change of the current from the full-scale level up to vdda (rise_to_supply_lsb)
     - 0.005 LSB
     - 0.004 LSB
     - 0.009 LSB

.. image:: plots/impedance.png

The impedance bench holds outp with a source at the level of each code in its load and takes the small-signal current into it, with the extracted array and mirror, vinca_pd with its switches conducting, outn in its load and the switch gates held through 50 ohm at vddd or 0. The capacitance is the imaginary part of the admittance at 10 MHz over 2 pi f. At code 0 every switch to outp is off and the figure is set by the simulator's conductance floor (gmin), so it only shows that the impedance is above 80 Gohm.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Impedance into outp (impedance bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Code 255, at 1 Hz and at 10 MHz
     - 20.2 Mohm, 55.0 kohm
     - 23.0 Mohm, 64.2 kohm
     - 10.6 Mohm, 42.0 kohm
   * - Code 128, at 1 Hz and at 10 MHz
     - 44.6 Mohm, 76.0 kohm
     - 51.9 Mohm, 82.9 kohm
     - 23.7 Mohm, 65.1 kohm
   * - Code 0, at 1 Hz and at 10 MHz
     - above 80 Gohm, 118 kohm
     - above 80 Gohm, 112 kohm
     - above 80 Gohm, 125 kohm
   * - Output capacitance at codes 0, 128 and 255
     - 0.135, 0.209, 0.287 pF
     - 0.142, 0.192, 0.246 pF
     - 0.127, 0.244, 0.373 pF

At code 255, 20 Mohm changes the current by 20 nA over the 0.4 V swing of outp, 2e-5 of full scale (0.005 LSB). Runs: ``make datasheet-static`` on 374c335.

Supply rejection
----------------

The rejection bench applies a small signal to vdda (with the loads, which return to it) or to vddd and takes its transfer into the differential output outn - outp at 1 MHz, at a constant code. The bench holds the extracted array and mirror, vinca_pd with its switches conducting and the loads, and the fixture's reference on a supply of its own. The drivers are not in it. Instead each switch gate is held through 50 ohm at vddd or at 0, as the drivers' output stages hold it between clock edges, so a signal on vddd reaches the on gates in full and the off gates not at all. The drivers' own supply paths and any kick at the clock edges are therefore not included (the dynamics bench gives the clock feedthrough).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Rejection at 1 MHz into outn - outp (rejection bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - vdda, code 128 (vdda_code_128_db)
     - 108.1 dB
     - 102.1 dB
     - 102.0 dB
   * - vdda, code 255 (vdda_code_255_db)
     - 53.2 dB
     - 48.0 dB
     - 52.7 dB
   * - vddd, code 128 (vddd_code_128_db)
     - 93.9 dB
     - 94.2 dB
     - 93.9 dB
   * - vddd, code 255 (vddd_code_255_db)
     - 38.9 dB
     - 38.0 dB
     - 40.2 dB

At mid-scale the two outputs see the same disturbance and it cancels in the difference. At full scale 10 mV on vddd gives about 0.11 mV on the differential output (0.04 of its LSB of 3.125 mV), through the gates of the on switches. Runs: ``make datasheet-static`` on 374c335.

Dynamic performance
-------------------

The dynamics bench plays the whole macro at 100 MS/s, with the three drawn blocks extracted and the settle bench's step limit and truncation allowance: three full-scale steps each way (0 to 255 and back), every major carry up and back (31 to 32 to 31, 63 to 64 to 63 and so on to 224), and then 12 updates each of code 128 and code 255 with the clock running. Times are from the 50% point of the capturing clock edge at the pin, and each final value is the mean of the last 0.5 ns before the next edge.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Full-scale step, worst of three each way (dynamics bench)
     - tt_027C_1v80
     - ss_n40C_1v62
   * - outp and outn to 0.5 LSB (step_half_lsb_ns)
     - 4.14 ns
     - 5.28 ns
   * - outp and outn to 0.1% of full scale (step_0p1pct_ns)
     - 4.52 ns
     - 5.77 ns
   * - outn - outp to 0.5 LSB and to 0.1%
     - 3.99 ns, 4.34 ns
     - 5.17 ns, 5.56 ns

At ss_n40C_1v62 a full-scale step needs 5.28 ns to 0.5 LSB, more than the 5 ns that the specification sets for the major carry. The specification's settling row is the major carry alone, which settles in 3.07 ns there.

The glitch impulse of each carry is defined as for the settle bench (Settling at the major carry below), from the output's own full-scale step up in the same run, in pV s on outn - outp:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Carry, up and back (glitch_up_N_pvs, glitch_down_N_pvs)
     - tt_027C_1v80
     - ss_n40C_1v62
   * - 31 to 32, 32 to 31
     - 6.63, 7.77
     - 7.54, 8.83
   * - 63 to 64, 64 to 63
     - 4.25, 5.55
     - 5.14, 6.54
   * - 95 to 96, 96 to 95
     - 2.00, 3.21
     - 2.88, 4.04
   * - 127 to 128, 128 to 127
     - -0.26, 0.90
     - 0.60, 1.94
   * - 159 to 160, 160 to 159
     - -2.50, -1.39
     - -1.75, -0.38
   * - 191 to 192, 192 to 191
     - -4.76, -3.69
     - -3.97, -2.71
   * - 223 to 224, 224 to 223
     - -7.14, -6.23
     - -6.39, -5.44
   * - Worst on outp and on outn alone
     - -3.61, 4.17
     - -4.21, 4.62

The differential impulse has the same sign both ways at each carry and falls in steps of about 2.3 pV s from the lowest carry to the highest, through zero near mid-scale. Both outputs move together while the cells switch (Settling at the major carry), and we take the trend to come from that common kick, which cancels in the difference only near mid-scale, where the two outputs sit at the same level with the same capacitance (0.14 to 0.29 pF above from code 0 to 255). The 127 to 128 figures agree with the settle bench's -0.27 and 0.91 pV s at tt_027C_1v80 in CI 9fd5836.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Clock feedthrough, d held, clk at 100 MHz
     - tt, code 128
     - tt, code 255
     - ss, code 128
     - ss, code 255
   * - Largest peak to peak within a clock period, outp
     - 58 uV
     - 152 uV
     - 47 uV
     - 121 uV
   * - Largest peak to peak within a clock period, outn - outp
     - 29 uV
     - 200 uV
     - 20 uV
     - 157 uV
   * - Component at 100 MHz, outp
     - 0.10 uV
     - 0.23 uV
     - 0.04 uV
     - 0.03 uV

The feedthrough is a short kick at each clock edge, so it has little energy at the clock frequency itself and shows as peak to peak. Each figure is taken over the last 10 of the 12 updates of each code, after a line through the period means is taken off for the slow settling of the bias lines. Runs: ``make datasheet-dynamics`` on 374c335 (extracted, vinca_core with seq tied low), about 5.5 CPU-min a corner.

SFDR against frequency
----------------------

.. image:: plots/sfdr.png

The model_sfdr bench fits the model as the sfdr row does (cell currents and load from DC runs of the extracted array and mirror under the mismatch of each sample) and plays a full-scale tone of 8192 updates at seven frequencies from 1.013 to 48.99 MHz, each with an odd number of cycles. At seeds 1 and 2 every frequency gives 68.22 and 68.21 dBc, the exact staircase's 68.22 dBc. This is expected rather than a finding: the model is sampled at the end of each update, and with an odd cycle count the samples of every tone are the same set of codes in another order (up to a few ties in the rounding), so the sampled model cannot show a dependence on frequency. Runs: ``make datasheet-static`` on 374c335 (model, seeds 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tone bench, tt_027C_1v80 (extracted)
     - Settled levels
     - Period means
     - Exact staircase
     - Run
   * - 1.172 MHz (3 cycles in 256 updates)
     - 58.90 dBc
     - 59.27 dBc
     - 58.90 dBc
     - tone, CI 1d7ff2c
   * - 9.766 MHz (25 cycles)
     - 58.89 dBc
     - 55.55 dBc
     - 58.89 dBc
     - tone_10mhz, commands of ``make tone`` on c9dc017
   * - 24.61 MHz (63 cycles)
     - 58.89 dBc
     - 51.35 dBc
     - 58.89 dBc
     - tone_25mhz, ``make datasheet-rate`` on 7435506

The netlists and layouts of c9dc017 and ea67d9d are the same (only checks of the pin positions were added to the layout scripts between them). The settled levels give the staircase's SFDR at all three frequencies, so the static path adds no spur above quantisation on these records. The period means, which hold the switching transients, fall from 59.27 dBc at 1.172 MHz to 55.55 dBc at 9.766 MHz and 51.35 dBc at 24.61 MHz. At 24.61 MHz their h2 is -62.7 dBc and h3 -55.7 dBc, the largest spur is at bin 52, and vbc moves by 6.1 mV over the record (2.0 mV at 1.172 MHz, 4.2 mV at 9.766 MHz). The specification's 50 dBc is set at 1 MHz only.

Supply current
--------------

.. image:: plots/rate.png

The rate benches play the whole macro (extracted, vinca_core with seq tied low) at 10, 25, 50 and 100 MS/s for 24 updates each and take the mean current of each supply over the last 20 whole periods. The busy pattern is uniform random codes from a fixed seed, in which each bit toggles on half of the updates, and the held pattern keeps code 128 with the clock running. vdda counts the loads, which return to it in the application, and iref is the 30.78 uA that the bench reference delivers.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Update rate, tt_027C_1v80
     - vdda
     - vddd, busy codes
     - vddd, code 128 held
     - Total, busy and held
   * - 10 MS/s
     - 0.981 mA
     - 0.059 mA
     - 0.014 mA
     - 1.071, 1.025 mA
   * - 25 MS/s
     - 0.981 mA
     - 0.147 mA
     - 0.034 mA
     - 1.159, 1.046 mA
   * - 50 MS/s
     - 0.981 mA
     - 0.293 mA
     - 0.068 mA
     - 1.305, 1.080 mA
   * - 100 MS/s
     - 0.981 mA
     - 0.587 mA
     - 0.136 mA
     - 1.599, 1.148 mA

The vddd current is proportional to the rate. A line I = I_0 + Q f through the four rates gives 5.87 pC an update with busy codes and 1.36 pC with a held code, the charge of the clock tree and latches alone, and I_0 within 0.02 uA of zero. The vdda current does not change with the rate. The busiest pattern, every bit toggling on every update (0 and 255 alternating), draws 2.218 mA at 100 MS/s (supply_active, settle, CI 9fd5836). In test mode at 100 MHz, with the routed sequencer stepping the ramp through the whole macro, the macro draws 0.981 mA from vdda and 0.340 mA from vddd, 1.352 mA in all.

The supply currents are read at the settle bench's truncation allowance (trtol 20). At the ramp's (trtol 1000) the vddd current of the busy pattern at 100 MS/s read 0.559 mA instead of 0.587 mA, and a tighter allowance than 20 was not tried. Runs: rate_busy and tone_25mhz by ``make datasheet-rate`` on 7435506, and rate_held by ``signoff sim signoff/vinca.toml rate_held --corner tt_027C_1v80`` on 4605a28, after the held run of 7435506 stopped on a window that its last time point missed by rounding.

Specification rows
------------------

Every row of the locked limits, with its worst figure at each corner. A cell is empty where the row holds fewer corners and no run gave the figure. Figures marked (not judged) come from the same runs at corners that the row does not hold. The flow rows take the worse of the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate, and the logic rows no corner at all.

.. list-table::
   :header-rows: 1
   :widths: 24 9 11 11 11 12 14 8

   * - Row
     - Limit
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - Netlist
     - Run
     - Status
   * - dnl, linearity bench, worst of 20 seeds
     - 0.5 LSB
     - 0.192
     - 0.229
     - 0.171
     - extracted array and mirror
     - CI 89f2dd3
     - met
   * - inl, linearity bench, worst of 20 seeds
     - 1 LSB
     - 0.165
     - 0.197
     - 0.148
     - extracted array and mirror
     - CI 89f2dd3
     - met
   * - settling, worse output, major carry (settle)
     - 5 ns
     - 2.37
     - 3.07
     - 2.29
     - extracted, vinca_dwa at tt only
     - CI 89f2dd3
     - met
   * - wake, after 10 us of power-down (wake)
     - 200 ns
     - 16.81
     - 18.15
     - 16.35
     - extracted, with the leakage of the routed sequencer and vinca_dwa
     - CI 89f2dd3
     - met
   * - supply_active (settle)
     - 3 mA
     - 2.289
     - 2.052 (not judged, without vinca_dwa)
     - 2.619 (not judged, without vinca_dwa)
     - extracted, vinca_dwa at tt
     - CI 89f2dd3
     - met
   * - supply_powerdown (wake)
     - 5 uA
     - 0.0030 (not judged)
     - 0.0133 (not judged)
     - 0.0660
     - extracted, with the leakage of the routed sequencer and vinca_dwa
     - CI 89f2dd3
     - met
   * - function_typical, ramp INL
     - 1 LSB
     - 0.023
     -
     -
     - extracted
     - CI 89f2dd3
     - met
   * - function, ramp INL
     - 1 LSB
     - 0.023
     - 0.006
     - 0.051
     - extracted
     - CI 89f2dd3
     - met
   * - model_agreement, model against a transistor code sweep of all 256 codes
     - 0.25 LSB
     - 0.0023
     - 0.0025 (not judged)
     - 0.0033 (not judged)
     - model, fitted from the extracted array and mirror
     - CI 89f2dd3 (ss, ff: model bench on c9b6623, before the drawn path)
     - met
   * - sfdr, 1 MHz tone through the model, worse of seeds 1 and 2
     - 50 dBc
     - 68.21
     -
     -
     - model, fitted from the extracted array and mirror
     - CI 89f2dd3
     - met
   * - testmode_bench, failures of the sequencer's bench
     - 0
     - 0
     -
     -
     - RTL with the model
     - CI 89f2dd3
     - met
   * - testmode_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - CI 89f2dd3
     - met
   * - flow_routed, routing DRC, antenna, slew, capacitance, fanout and pulse-width violations
     - 0
     - 0
     -
     -
     - routed layout
     - CI 89f2dd3
     - met
   * - flow_setup, worst setup slack at slow and fast
     - 0 ns
     - 0.195
     -
     -
     - routed layout
     - CI 89f2dd3
     - met
   * - flow_hold, worst hold slack at slow and fast
     - 0 ns
     - 0.156
     -
     -
     - routed layout
     - CI 89f2dd3
     - met

Stretch rows, printed and gating nothing:

.. list-table::
   :header-rows: 1
   :widths: 24 9 11 11 11 12 14 8

   * - Row
     - Goal
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - Netlist
     - Run
     - Status
   * - wake_fast (wake)
     - 100 ns
     - 16.81
     - 18.15
     - 16.35
     - extracted, with the leakage of the routed sequencer and vinca_dwa
     - CI 89f2dd3
     - met
   * - sfdr_high, 1 MHz tone through the model
     - 56 dBc
     - 68.21
     -
     -
     - model, fitted from the extracted array and mirror
     - CI 89f2dd3
     - met

The extracted linearity does not include the vss drop across the array, since extraction is capacitance only. The layout script bounds the drop of the drawn vss plates in closed form at full scale instead, with exactly the two labelled metal4 bars held at 0 V, and the worst difference between two unit sources is 0.0074 mV at typical and 0.0103 mV at high resistance, against a budget of 0.15 mV (``make layout``).

Project rows
------------

The rows that the project holds itself, beside the locked ones. wake_sequence, tone_sfdr, testmode_ramp, release_phases, testmode_phases, testmode_capture, model_ramp, model_bench and the dwa rows are in the sign-off configuration and run in CI, and driver_skew and unit_current are the rows of the driver row's and the mirror's own configurations. The mismatch and crossing rows are in sweeps/ and run by make targets outside CI, and were last run on the first drawn array, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 30

   * - Row
     - Limit
     - Worst
     - Netlist
     - Where and run
   * - wake_sequence, wake after the supplies rose under pd
     - 200 ns
     - 18.11 ns
     - extracted, thermometer wired past vinca_dwa
     - ss_n40C_1v62, CI 89f2dd3 (6.32 ns at tt and 5.71 ns at ff with the static clock gates, ``make wake-supply`` on b1d338b)
   * - tone_sfdr, transistor spectrum of a 1.172 MHz tone, worse of settled levels and period means
     - at least 50 dBc
     - 58.90 dBc (an exact staircase: 58.90 dBc)
     - extracted, thermometer wired past vinca_dwa
     - tt_027C_1v80, CI 89f2dd3; 58.90 and 58.91 dBc at ss and ff (the commands of ``make tone`` on c9dc017)
   * - release_phases, errors with pd released at five phases of clk
     - 0
     - 0
     - schematic pd, decoder and drivers
     - ss_n40C_1v62, CI 89f2dd3; 0 at tt and ff (f226bcc)
   * - testmode_phases, errors with test_en raised and dropped at five phases of clk
     - 0
     - 0
     - schematic pd, decoder and drivers, routed sequencer
     - ss_n40C_1v62, CI 89f2dd3; 0 at tt and ff (f226bcc)
   * - testmode_capture, test-mode captures whose switch pairs differ from the sequencer's code, tester clock 100 MHz with a 5.19 ns high time
     - 0
     - 0 (last driver input 2.84 ns before the drivers' clock)
     - registers of the sequencer's cells, schematic pd and decoder, routed vinca_dwa, extracted driver row
     - ss_n40C_1v62, CI 89f2dd3; 0 at tt, ff and four crossings (89f2dd3)
   * - driver_skew, spread of the twelve switch-gate crossings of the drawn row
     - 30 ps
     - 11.91 ps
     - extracted row
     - ss_n40C_1v62, CI 89f2dd3 (8.42 ps at tt, 8.10 ps at ff)
   * - unit_current, unit current that the drawn mirror sets against 3.906 uA
     - 0.5%
     - 0.018%
     - extracted mirror
     - ff_085C_1v98, CI 89f2dd3
   * - testmode_ramp, codes of the ramp and the first dwell that the decoder outputs miss, routed sequencer, mux and decoder as transistors
     - 0
     - 0 (decoder settled 4.15 ns before the drivers' clock)
     - schematic, routed sequencer
     - tt_027C_1v80, CI 89f2dd3; 0 and 3.65 ns at ss_n40C_1v62 (``make testmode-ramp`` on 89f2dd3)
   * - model_ramp, model against the ramp's settled levels through the real decoder and drivers
     - 0.25 LSB
     - 0.045 LSB (0.031 and 0.105 at ss and ff, not judged)
     - model fitted from the extracted array and mirror, extracted ramp
     - tt_027C_1v80, CI 89f2dd3
   * - model_bench, errors of the model's self-checking Icarus bench
     - 0
     - 0
     - model with the sequencer and rotation RTL
     - CI 89f2dd3
   * - dwa_bench, errors of the rotation RTL's self-checking Icarus bench
     - 0
     - 0
     - RTL
     - CI 89f2dd3
   * - dwa_routed, dwa_setup, dwa_hold, routed vinca_dwa at the slow and fast Liberty corners
     - 0, 0 ns, 0 ns
     - 0, 0.237 ns, 0.452 ns
     - routed
     - CI 89f2dd3
   * - dwa_rotation, captures whose switch pairs differ from the rotation
     - 0
     - 0
     - schematic decoder, routed vinca_dwa, extracted driver row
     - tt_027C_1v80, CI 89f2dd3; 0 at ss, ff and four crossings (f2bf268)
   * - function_mismatch, ramp INL, 2 samples of seed 7
     - 1 LSB
     - 0.189
     - first drawn array
     - ss_n40C_1v62, ``make mismatch SEED=7`` on b1d338b
   * - ramp_dnl_mismatch, 2 samples of seed 7
     - 0.5 LSB
     - 0.143
     - first drawn array
     - ss_n40C_1v62, ``make mismatch SEED=7`` on b1d338b
   * - settling_mismatch, 2 samples of seed 7
     - 5 ns
     - 3.18 ns
     - first drawn array
     - ss_n40C_1v62, ``make mismatch`` with the configuration of b448ed9
   * - dnl and inl at the crossings, 20 seeds a corner
     - 0.5 LSB, 1 LSB
     - 0.239, 0.227
     - first drawn array
     - ss_n40C_1v62_rclow seed 3 and ss_n40C_1v98 seed 7, ``make crossings`` on b1d338b
   * - crossing_output_low, outp at code 255
     - at least 1.15 V
     - 1.178 V
     - schematic
     - ff_085C_1v62_rchigh, ``make crossings`` on b1d338b
   * - crossing_common_node
     - at least 0.70 V
     - 0.707 V
     - schematic
     - ss_n40C_1v62_rclow, same run
   * - crossing_source_margin, crossing_cascode_margin, crossing_switch_margin
     - at least 0.1 V
     - 0.109, 0.174, 0.260 V
     - schematic
     - ff_085C_1v62 and ff_085C_1v62_rchigh, same run
   * - crossing_bias_source
     - at least 0.1 V
     - 0.108 V
     - schematic
     - ff_085C_1v62, same run
   * - crossing_driver_delay, crossing_driver_skew
     - 1 ns, 30 ps
     - 0.651 ns, 8.12 ps
     - schematic
     - ss_n40C_1v62_rclow, same run
   * - crossing_common_dip
     - 0.1 V
     - 0.021 V
     - schematic
     - ss_n40C_1v98, same run
   * - crossing_decoder
     - 0 errors
     - 0
     - schematic
     - all four corners, same run
   * - crossing_first_wake, crossing_held_wake
     - 200 ns
     - 2.19 ns
     - first drawn array
     - ss_n40C_1v62_rclow, same run
   * - crossing_first_hold, crossing_short_hold, crossing_late_hold, crossing_reconnect_step
     - within 0.15 mV
     - -0.109 mV
     - first drawn array
     - ff_085C_1v98_rchigh (reconnect step), same run
   * - crossing_vbn_droop, crossing_vbc_droop, 10 us held
     - 0.15 mV, 10 mV
     - -0.0034 mV, -0.011 mV
     - first drawn array
     - ff_085C_1v98_rchigh, same run

Recorded runs (Crossings) gives the corners of the crossings. The block benches of the driver, decoder and array headroom have no array or take the schematic array, since array_headroom reads device operating points.

Area
----

Three blocks are drawn, with 0 DRC errors and an LVS match each (their own configurations, Recorded runs, The drawn analog path): vinca_array 17271 um2 (109.2 x 157.8 um), vinca_driver_row 7472.7 um2 (111.40 x 67.08 um) and vinca_bias 761.67 um2 (23.20 x 32.60 um). The array is as wide as the driver row below it, and the band beside its matrix holds the metal4 vss bars. The rest of the macro is not drawn, so its area is an estimate from its netlists by ``python3 scripts/area_estimate.py``:

- each transistor finger takes (W + 0.5 um) x (L + 0.5 um) with one more contacted diffusion at the end, times 2.24, which is the drawn driver row's area over the same sum for its own transistors (rails, clock tree and wiring included);
- a res_high_po takes (L + 4 um) x (W + 1 um) and a MIM capacitor (L + 1 um) x (W + 1 um);
- kit cells take their Liberty area at 70% placement density, except vinca_testseq, which is the die of its routed block.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area
     - Largest part
   * - vinca_array, drawn
     - 17271 um2
     - the 16 x 16 matrix of units in its ring of dummies, and the vss bars
   * - vinca_driver_row, drawn
     - 7473 um2
     - the two 48 um output PMOS of each driver
   * - vinca_bias, drawn
     - 762 um2
     - the reference units and their dummies
   * - vinca_pd
     - 5538 um2 (estimate)
     - the 2.3 Mohm res_high_po of the ready timer and the two timer capacitors
   * - vinca_decoder
     - 218 um2 (estimate)
     - 20 kit cells
   * - vinca_testseq
     - 2500 um2, the routed block of ``make flow`` (50 um x 50 um, 781 um2 of cells at 52% utilisation, taps, fill and power grid included)
     - 18 flip-flops (450 um2)
   * - Macro
     - about 33,800 um2, of which 25,505 um2 drawn, before the wiring between blocks
     -

Curves
------

Static linearity
~~~~~~~~~~~~~~~~

.. image:: plots/linearity.png

Endpoint INL and DNL of every code, from the DC unit currents of the extracted array and mirror, at the sample with the largest DNL of the 60 in CI 9fd5836 (ss_n40C_1v62, sample 1, 0.229 LSB). Sample 1 gives the largest DNL at every corner, and samples 16 and 17 the largest INL. The steps of the INL curve are the errors of the seven unary cells.

Settling at the major carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/settle.png

The first 127 to 128 transition of the settle bench at tt_027C_1v80 and ss_n40C_1v62, each output and the differential against its final value, with its 0.5 LSB band. Both outputs move together by several millivolts while the changing cells switch. That glitch is common mode and does not reach the differential output, which settles first.

The glitch impulse is the net area between an output (or the differential output outn - outp) and its ideal transition, taken as the output's own full-scale step scaled to the size of the code step, from the clock edge to the next one (``measure/glitch.py``). The linear settling of the output network therefore does not count, and only what the switches add does. The figure is the largest magnitude of the six 127 to 128 transitions of the bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (settle)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Glitch impulse, differential, 127 to 128 (glitch_pvs)
     - -0.267 pV s
     - 0.636 pV s
     - -0.685 pV s
   * - Glitch impulse, differential, 128 to 127 (glitch_back_pvs)
     - 0.912 pV s
     - 1.912 pV s
     - 0.551 pV s
   * - Glitch impulse, outp and outn, 127 to 128 (glitch_outp_pvs, glitch_outn_pvs)
     - -0.119, -0.380 pV s
     - -0.562, 0.076 pV s
     - 0.110, -0.577 pV s
   * - Differential settling (settle_differential_ns)
     - 1.53 ns
     - 2.09 ns
     - 1.48 ns
   * - Output time constant (tau_ns)
     - 0.49 ns
     - 0.61 ns
     - 0.38 ns
   * - Lowest MSB common node through the carry (common_min_v)
     - 0.946 V
     - 0.707 V
     - 1.189 V

These figures are from the settle bench in CI 9fd5836, on vinca_core with seq tied low and the three drawn blocks extracted, which is also the run that the plot shows. The glitch impulse is several times that of the first drawn array with schematic drivers and static clock gates (0.110 pV s back from 128 at tt_027C_1v80, CI bcf8ea7), and 0.524 pV s with every block a schematic (settle on f226bcc, Recorded runs); we have not traced which timing of the drawn row and the new clock gates moves it.

Wake-up
~~~~~~~

.. image:: plots/wake.png

The wake bench at tt_027C_1v80 in CI 9fd5836, the macro without its sequencer, which stays in reset: code 255, then code 0, 10 us of power-down with the clock running through the entry and while the current is read, and a release into code 128. While the cells are off, vbn and vbc sit lower because the sources and cascodes out of saturation hold more channel charge, and they return when the cells restart. The lower plot shows each output's error from its final value in LSB after the falling edge of pd. About 12 ns of the wake is the wait for the clock gate, which opens after the next falling edge of clk.

Power-down current
~~~~~~~~~~~~~~~~~~

.. image:: plots/powerdown.png

Mean current in power-down by supply, with the clock running at 100 MHz and the codes held, from the wake bench at each corner in CI 89f2dd3. The routed sequencer, held in reset with its clock gated, and the routed vinca_dwa, cleared by off with its clock gated, add 0.9 and 1.3 nA into vddd at tt_027C_1v80, 0.6 and 0.9 nA at ss_n40C_1v62 and 9.0 and 15.8 nA at ff_085C_1v98, from their own run in the same bench. These currents are a few nA against the specification's 5 uA, and the integration of the supply currents over the steps at each clock edge leaves a few tens of nA of error in them at looser truncation allowances (Recorded runs, CPU of the drawn path). The plot is from CI 9fd5836, before vinca_dwa.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Into
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - vdda, loads included (ipd_vdda_ua)
     - 0.20 nA
     - 0.15 nA
     - 2.01 nA
   * - vddd (ipd_vddd_ua)
     - 2.83 nA
     - 13.16 nA
     - 63.91 nA
   * - iref (ipd_iref_ua)
     - 0.00 nA
     - 0.00 nA
     - 0.05 nA
   * - Total (ipd_ua)
     - 3.03 nA
     - 13.31 nA
     - 65.97 nA

Spectrum
~~~~~~~~

.. image:: plots/spectrum.png

A 1 MHz full-scale tone (83 cycles in 8192 updates at 100 MS/s) through the real-number model, with the twelve cell currents and the load fitted from DC runs of the extracted array under the mismatch of each sample (seeds 1 and 2 of the sfdr row: 68.22 and 68.21 dBc in CI 9fd5836, and the plot from ``make spectrum`` on 9fd5836). Each update is sampled at its end, so the time constant does not enter. Both samples give 68.2 dBc with the largest spur at bin 449, which is the figure of an exact 8-bit staircase on this record, so for these two samples the SFDR is limited by quantisation and not by the mismatch of the array. Over all 20 linearity samples of the CI run of 1d7ff2c the same static SFDR (``make sfdr-seeds``) has a median of 68.2 dBc at every corner, but seed 14 falls to 66.03, 64.48 and 67.16 dBc at tt, ss and ff, with the second harmonic as its spur. With dem_en high every seed stays within 0.1 dB of the staircase's 68.22 dBc (Data-weighted averaging).

Spectrum on transistors
~~~~~~~~~~~~~~~~~~~~~~~

The tone bench plays a coherent tone of 256 updates and 3 cycles (1.172 MHz) at 100 MS/s through the whole macro, with vinca_array, vinca_driver_row and vinca_bias extracted, after a lead-in of 48 updates. It takes SFDR from the settled level of each update, read 0.5 ns before the next edge, and from the mean of each update period, which holds the glitch energy. An exact 8-bit staircase on the same short record has quantisation harmonics of its own, so each harmonic is set beside the staircase's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tone, tt_027C_1v80)
     - Settled levels
     - Period means
     - Exact staircase
   * - SFDR
     - 58.90 dBc
     - 59.27 dBc
     - 58.90 dBc
   * - Second harmonic
     - -84.25 dBc
     - -84.43 dBc
     - -84.25 dBc
   * - Third harmonic
     - -64.11 dBc
     - -59.27 dBc
     - -62.88 dBc

The settled levels give the staircase's SFDR, set by its own third harmonic on this record, so the static path adds no spur above quantisation, beside the model's 68.2 dBc on its longer record. The period means carry about 3 dB more third harmonic than the staircase at every corner (0.5 dB more with every block a schematic), from the switching transients. At 9.766 MHz the period means give 55.55 dBc. vbn moves by 0.10 mV and vbc by 2.0 mV over the record. Runs: the project's row tone_sfdr (at least 50 dBc) in CI 9fd5836, and the commands of ``make tone`` on c9dc017 for ss_n40C_1v62, ff_085C_1v98 and 9.766 MHz (Recorded runs, The drawn analog path).

Retention of the held bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_085C_1v98, where leakage is highest, the held lines rise at +0.343 mV/ms (vbn) and +1.2 mV/ms (vbc) with the clock stopped (``make retention`` on b1d338b, Recorded runs, Retention of the held bias). The macro wakes within the specification's 200 ns after up to 3 ms of power-down (183.1 ns), misses it after 5 ms (238.3 ns), and wakes in 823 ns after any power-down long enough for the lines to reach their end state near 1.48 V and 1.54 V. The differential output is back within 5.4 ns after up to 30 ms. The slow corner, where leakage is far lower, was not run.

Output noise
~~~~~~~~~~~~

.. image:: plots/noise.png

ngspice has no periodic noise analysis, and its switched devices are silent in a transient, so the output noise is an estimate from a small-signal .noise run of the static macro (the noise block bench, ``make noise``). The bench sets the array's code with DC sources on the switch gates and includes the bench reference mirror, vinca_pd with its switches conducting, the extracted vinca_bias and array, and the loads. The clocked drivers, decoder and kit cells are not in it. KLU has no noise analysis, so this bench alone runs on ngspice's Sparse solver.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (noise bench, differential output outn - outp)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Density at 1 MHz, code 128 (density_nv)
     - 7.19 nV/rtHz
     - 7.54 nV/rtHz
     - 6.69 nV/rtHz
   * - Noise from 1 kHz to 50 MHz, code 128 (total_uv)
     - 46.6 uV rms
     - 47.2 uV rms
     - 44.5 uV rms
   * - Density at 1 MHz, code 255 (full_scale_density_nv)
     - 40.8 nV/rtHz
     - 39.2 nV/rtHz
     - 37.1 nV/rtHz
   * - Noise from 1 kHz to 50 MHz, code 255 (full_scale_total_uv)
     - 92.3 uV rms
     - 90.9 uV rms
     - 84.2 uV rms
   * - Full-scale tone at the output (tone_rms_v)
     - 0.278 V rms
     - 0.298 V rms
     - 0.247 V rms
   * - SNR against the mid-scale noise (snr_db)
     - 75.5 dB
     - 76.0 dB
     - 74.9 dB
   * - SNR of a full-scale sine (sine_snr_db)
     - 71.6 dB
     - 72.3 dB
     - 71.3 dB
   * - Shares at code 128: array, loads
     - 70%, 30%
     - 75%, 25%
     - 65%, 35%
   * - Shares at code 255: reference mirror, vinca_bias and vinca_pd, array, loads
     - 29%, 46%, 17%, 8%
     - 18%, 55%, 20%, 7%
     - 31%, 42%, 17%, 10%
   * - Flicker share at code 128 and at code 255
     - 5%, 25%
     - 7%, 30%
     - 3%, 21%

The full-scale tone is the peak differential swing, the sum of the two outputs' drops at the operating point, over the square root of 2. The band starts at 1 kHz because flicker noise makes the total grow with the log of the lowest frequency.

Every unit shares vbn and vbc, so at mid-scale (code 128) their noise reaches both outputs alike and leaves the differential output, where the thermal noise of the loads and of the array units remains. At code 255 it returns in full, and below about 2 MHz most of the noise then comes from the two devices of the bench reference mirror (the noise of the iref source reaches the outputs with a current gain of 255/8), the eight reference sources of vinca_bias and the vbn isolation switch of vinca_pd. The noise power of code c lies between the two in proportion to ((2c - 255) / 255)^2, so a full-scale sine, whose mean of that factor is 1/2, sees the mid-scale power plus half the difference, which gives the SNR of the sine. The kit's poly resistors have thermal noise only, and its MOS models add flicker noise. The estimate lies more than 20 dB below the quantization noise of 8 bits.

Runs of this datasheet
----------------------

- CI 9fd5836: every row of the locked limits and the project rows in signoff/vinca.toml and the three block configurations, the glitch impulse, the power-down current by supply, the tone at tt_027C_1v80, and the linearity, settling, wake and power-down plots (``make datasheet-plots DATASHEET_RUN=`` the run folder of that CI run, with the noise runs below).
- ``make noise`` on 9fd5836 (9 s wall): the noise figures and plot.
- ``make spectrum`` on 9fd5836 (11 s wall): the spectrum plot of the model, with the sfdr row's figures of CI 9fd5836.
- The commands of ``make tone`` on c9dc017, the phase benches at tt and ff and the testmode_ramp at ss on f226bcc's netlists (Recorded runs, The drawn analog path).
- ``make flow`` on f163c12 and the model bench at ss and ff on c9b6623 (Recorded runs, Test sequencer and Model and spectrum), before the drawn path.
- ``make retention``, ``make wake-supply``, ``make crossings`` and ``make mismatch SEED=7`` on b1d338b (Recorded runs, their sections), on the first drawn array with static clock gates.
- ``make datasheet-static`` and ``make datasheet-dynamics`` on 374c335, ``make datasheet-rate`` on 7435506, rate_held on 4605a28 and ``make testmode`` on c2daf5e (Recorded runs, Datasheet figures): static transfer, compliance, impedance, supply rejection, the model's SFDR against frequency, full-scale steps, the glitch at every carry, clock feedthrough, the tone at 24.61 MHz, the supply current of the modes and against rate, and the test-mode read-out without dither. The compliance, impedance, SFDR and supply-current plots are from the same runs (``make datasheet-plots``, with the tone of CI 1d7ff2c and the tone_10mhz run of ``make tone`` on c9dc017).
- CI 89f2dd3, and on its tree ``make input-window``, ``make testmode-ramp``, driver_setup and testmode_cells at the three corners and the four crossings (Recorded runs, Sign-off run in CI and Falling code at the driver): the rows of the locked limits and the project's, the power-down current, the window of d, the driver setup, the test-mode capture and the figures of the routed vinca_dwa.

Recorded runs gives each run in full, with its time.
