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

CONVERGE_TABLE

Supplies rising under pd
------------------------

WAKE_SEQUENCE_TABLE

CPU time
--------

CPU_TABLE
