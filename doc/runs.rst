Recorded runs
=============

Each figure below names the command that made it. Every run is on the schematic netlists (no layout is drawn yet), with the kit's sky130A models through signoff, at ``reltol=1e-4`` with KLU unless the row says otherwise.

Whole-macro transients
----------------------

Runs of ``signoff sim signoff/vinca.toml BENCH --corner CORNERS`` on 2026-12-25, with the netlists and benches of the commit that added KLU to the options. settle at ss_n40C_1v62 and ff_085C_1v98 ran once before that, with SPARSE, on the same netlists. linearity ran 20 seeds at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity
     - dnl_lsb, worst of 20 seeds
     - 0.179
     - 0.212
     - 0.161
   * - linearity
     - inl_lsb, worst of 20 seeds
     - 0.160
     - 0.190
     - 0.145
   * - ramp
     - inl_lsb
     - 0.0202
     - 0.0137
     - 0.0327
   * - ramp
     - dnl_lsb
     - 0.0019
     - 0.0015
     - 0.0033
   * - ramp
     - full_scale_ma
     - 0.982
     - 0.957
     - 0.989
   * - settle
     - settle_ns (worse of outp and outn)
     - 2.214
     - 3.006
     - 2.110
   * - settle
     - settle_differential_ns
     - 1.288
     - 2.041
     - 1.048
   * - settle
     - idd_ma
     - 1.938
     - 1.819
     - 2.273
   * - settle
     - tau_ns
     - 0.445
     - 0.552
     - 0.325
   * - settle
     - common_min_v, common_dip_v
     - 0.936, 0.018
     - 0.701, 0.012
     - 1.178, 0.020
   * - wake
     - wake_ns (worse of outp and outn)
     - 6.23
     - 7.33
     - 5.65
   * - wake
     - wake_differential_ns
     - 6.02
     - 7.18
     - 5.38
   * - wake
     - ipd_ua
     - 0.0029
     - 0.433
     - 0.0228
   * - wake
     - ipd_vdda_ua, ipd_vddd_ua, ipd_iref_ua
     - 0.0001, 0.0028, 0.0000
     - 0.0001, 0.4334, 0.0000
     - 0.0019, 0.0208, 0.0001
   * - wake
     - vbn_droop_mv, vbn_held_mv
     - 0.002, 0.103
     - 0.002, 0.064
     - 0.003, 0.123
   * - wake
     - vbc_droop_mv, vbc_held_mv
     - 0.007, 3.68
     - 0.005, 2.92
     - 0.011, 4.91

The wake figures of the held lines were read again from the same waveforms after the measurement was changed to sample them 50 ns after the release.

Convergence of the simulator tolerance
--------------------------------------

The settling band at ss_n40C_1v62 is 0.87 mV, so we repeated settle and ramp there at ``reltol=1e-5`` (``make converge``).

.. list-table::
   :header-rows: 1

   * - Figure at ss_n40C_1v62
     - reltol 1e-4
     - reltol 1e-5
     - Difference
   * - settle_ns
     - 3.006
     - 3.002
     - 0.003 ns
   * - settle_differential_ns
     - 2.041
     - 2.036
     - 0.005 ns
   * - idd_ma
     - 1.819
     - 1.819
     - 0.000 mA
   * - common_min_v
     - 0.7012
     - 0.7011
     - 0.1 mV
   * - ramp inl_lsb
     - 0.013692
     - 0.013691
     - 0.000001 LSB
   * - ramp dnl_lsb
     - 0.0014513
     - 0.0014472
     - 0.000004 LSB

The settle run at 1e-4 used SPARSE and the others KLU. Both figures moved far less than the 0.1 ns and 0.05 LSB that the design review asked for. The ramp at 1e-5 took 60 minutes.

Supplies rising under pd
------------------------

The wake_sequence bench ramps every supply from 0 V over 1 us with pd high, releases pd at 4.0075 us for 200 ns, so that bias-ready is cleared and pd returns before it is set again, then holds pd for 10 us and releases it into code 128. The project's row wake_sequence holds its wake_ns to the specification's 200 ns at ss_n40C_1v62. The runs are ``signoff sim signoff/vinca.toml wake_sequence --corner CORNER``, the row's own at ss_n40C_1v62 and ``make wake-supply``'s at tt_027C_1v80 and ff_085C_1v98:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - wake_ns (worse of outp and outn)
     - 6.24 ns
     - 7.34 ns
     - 5.50 ns
   * - wake_differential_ns
     - 6.08 ns
     - 7.18 ns
     - 5.37 ns
   * - ipd_ua (second power-down)
     - 0.145 uA, all but 0.0001 uA into vddd
     - 0.602 uA, all but 0.0001 uA into vddd
     - 0.140 uA, of which 0.138 uA into vddd
   * - vbn_held_mv, vbc_held_mv
     - 0.116 mV, 3.70 mV
     - 0.063 mV, 2.92 mV
     - 0.149 mV, 4.98 mV

The waveforms at ss_n40C_1v62 show each step of the sequence. The lines charge with the cells conducting until bias-ready rises near 2.7 us, and only then are they isolated and the cells forced off. After the 200 ns wake, the second pd leaves the cells conducting until bias-ready rises again near 6.3 us.

CPU time
--------

Wall time of each run, read from the times of the files in its run folder (the deck written at the start, the post script's log at the end). Eight runs shared the eight cores, so each is close to one core's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity, one seed
     - 2 to 3 s
     -
     -
   * - settle
     - 4.3 min
     - 7.2 min (reltol 1e-5)
     -
   * - ramp
     - 26.8 min
     - 25.4 min
     - 24.5 min
   * - wake
     - 29.8 min
     - 28.5 min
     - 30.5 min
   * - wake_sequence
     -
     - 58 min
     -

The whole signoff run therefore has wake_sequence at ss_n40C_1v62 on its critical path and takes longer than the 30 minutes that CI aims at. One whole ``.ci/run`` on a clean clone of the commit that added this table, with an empty HOME, took 52 minutes on eight cores while one or two other simulations shared the machine, and of that the spec check was 3048 s and the planted fault 23 s. It ended in SIGNOFF OPEN with 9 of 16 rows met and the seven rows of parts not yet built open on the pending list, and exited 0. Its figures equal those in the first table.
