.. ---------------------------------------------------------------------------------------------------
.. crossings.rst   Block benches at the crossing corners
.. ---------------------------------------------------------------------------------------------------

Crossing runs of the blocks
===========================

1. Corners
----------

Each block's shortest bench was run once on the schematic at the crossings that the supply and
temperature ranges allow, outside CI. The configuration is ``signoff/crossings/crossings.toml`` and the
command is ``make crossings``. Its rows hold each block to its budget. The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 10 10 10

   * - Corner
     - MOS
     - Resistors and capacitors
     - VDDA (V)
     - Temp (C)
     - VDDD (V)
   * - slow_cold
     - ss
     - wcs
     - 3.0
     - 0
     - 1.08
   * - fast_hot_low
     - ff
     - bcs
     - 3.0
     - 70
     - 1.08
   * - slow_mos_fast_rc
     - ss
     - bcs
     - 3.3
     - 27
     - 1.2
   * - fast_mos_slow_rc
     - ff
     - wcs
     - 3.3
     - 27
     - 1.2

2. Results
----------

The table gives every row at every corner, from ``make crossings`` on commit fe052f5, which ended in
SIGNOFF PASS. Every row is met. An earlier run, on commit d6468a8, missed ``nol_overlap`` at
slow_mos_fast_rc with 1.07 V, which led to the interlock change of design note 14.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 14 14 14

   * - Row (bench)
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Block
   * - hold_droop (hold), mV
     - at most 1
     - 0.0013
     - 0.031
     - 0.00031
     - 0.012
     - gs_hold
   * - inbuf_pm (inbuf_ac), deg
     - at least 60
     - 71.3
     - 72.2
     - 70.3
     - 75.0
     - gs_inbuf
   * - hamp_pm (hamp_ac), deg
     - at least 60
     - 73.7
     - 73.2
     - 73.2
     - 74.2
     - gs_hamp
   * - hamp_a0 (hamp_dc), dB
     - at least 80
     - 99.6
     - 96.1
     - 99.1
     - 98.1
     - gs_hamp
   * - hamp_floor (hamp_dc), dB
     - at least 80
     - 98.3
     - 95.2
     - 98.1
     - 97.3
     - gs_hamp
   * - quad_epsilon (scquad_arms), %
     - at most 1.25
     - 0.0007
     - 0.0013
     - 0.0016
     - 0.0007
     - gs_scquad
   * - quad_switch (tgate_ron), kOhm
     - at most 12.5
     - 8.59
     - 5.86
     - 7.14
     - 4.42
     - gs_scquad
   * - nol_gap_min (nol_gap), ns
     - at least 2
     - 3.06
     - 3.33
     - 2.97
     - 2.63
     - gs_nol
   * - nol_gap_max (nol_gap), ns
     - at most 5
     - 3.15
     - 3.39
     - 3.08
     - 2.70
     - gs_nol
   * - nol_edge (nol_gap), ns
     - at most 1
     - 0.267
     - 0.220
     - 0.243
     - 0.200
     - gs_nol
   * - nol_overlap (nol_gap), V
     - at most 0.3
     - 0.122
     - 0.081
     - 0.135
     - 0.104
     - gs_nol
   * - guard_pm (guard_ac), deg
     - at least 60
     - 86.8
     - 87.0
     - 86.9
     - 86.7
     - gs_guard
   * - rbk_pm (rbk_ac), deg
     - at least 60
     - 66.8
     - 63.2
     - 64.0
     - 67.5
     - gs_rbk
   * - bias_outputs (bias_dc), %
     - at most 5
     - 0.881
     - 0.782
     - 0.357
     - 1.39
     - gs_bias

The same run printed the overshoot of each buffer's 50 mV step beside its phase margin. The table lists
it, in %.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
   * - inbuf_ac
     - 0.012
     - 0.034
     - 0.030
     - 0.022
   * - guard_ac
     - 0
     - 0
     - 0
     - 0
   * - rbk_ac
     - 1.37
     - 4.41
     - 3.64
     - 0.98

The input floor of gs_hamp (review finding M8) holds: with the input at VREF - 0.3 V (1.2 V at a 3.0 V
supply) the open-loop gain stays above 95 dB at every crossing. gs_scquad's epsilon is near zero here
because the schematic has no top-plate wiring. Its drawn arms are judged in ``signoff/gs_scquad.toml``.
The crossings do not cover mismatch or the extracted layout.

3. Bias distribution
--------------------

Bench ``ibdist`` holds gs_ibdist to the limits of the channel's rows ibdist, ibdist_supply and
ibdist_compliance, on the schematic with a gs_bias on every output. The figures below come from ``make
crossings`` on commit 94387e4, and ``signoff sim signoff/crossings/crossings.toml ibdist`` at each corner
on the same commit read the same values, as did ``make crossings`` on commit fe052f5. Every row is met, so
the circuit was left as it is. The mismatch
samples of row ibdist_samples belong to the channel's typical corner and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 14 14 14

   * - Row (bench)
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Block
   * - ibdist (ibdist), %
     - at most 2.5
     - 0.00085
     - 0.034
     - 0.013
     - 0.0071
     - gs_ibdist
   * - ibdist_supply (ibdist), uA
     - at most 50
     - 47.50
     - 47.51
     - 47.51
     - 47.50
     - gs_ibdist
   * - ibdist_compliance (ibdist), %
     - at most 0.5
     - 0.00021
     - 0.00024
     - 0.00019
     - 0.00020
     - gs_ibdist

The same run printed the voltage at the block's input (IBIAS) and at output IB0, which is the input of
its gs_bias. The table lists them, in V.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Node
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
   * - IBIAS
     - 1.31
     - 0.95
     - 1.10
     - 1.16
   * - IB0
     - 0.877
     - 0.736
     - 0.862
     - 0.760

The supply current is set by the mirror ratios (5 uA in, 2.5 uA of reference and 40 uA out), so it
changes by less than 0.02 uA between corners. IB0 stays inside the 0.6 V to 1.2 V of the compliance
sweep at every crossing. slow_cold has the settings of the channel's ss_cold corner and reads the same
figures.

4. Readback multiplexer
-----------------------

gs_rbkmux runs at the crossings in its own bench ``rbk_mux``, with the rows of
``signoff/gs_channel.toml`` at the same limits. The figures below come from ``signoff sim
signoff/crossings/crossings.toml rbk_mux`` at each corner on commit 0b1be08, on the schematic of
gs_rbkmux, gs_rbk and gs_bias, and ``make crossings`` on commit fe052f5 read the same. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Row (bench ``rbk_mux``)
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
   * - rbk_mux_settle, mV
     - at most 0.1
     - 1.4e-06
     - 0.00024
     - 3.5e-06
     - 3.6e-05
   * - rbk_mux_error, mV
     - at most 1
     - 0.030
     - 0.217
     - 0.031
     - 0.059
   * - rbk_mux_pm, deg
     - at least 60
     - 72.6
     - 70.8
     - 71.3
     - 71.3
   * - rbk_mux_step, %
     - at most 10
     - 1.71
     - 2.58
     - 2.41
     - 1.70
   * - rbk_mux_break, ns
     - at least 0
     - 196.8
     - 196.6
     - 196.8
     - 197.2
   * - rbk_mux_leak, pA
     - at most 1
     - 0.059
     - 0.298
     - 0.128
     - 0.084
   * - rbk_mux_power, uW
     - at most 20
     - 1.24
     - 1.30
     - 1.65
     - 2.04
   * - rbk_mux_vddd_off, gates
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - rbk_mux_vddd_drop, gates
     - at most 0
     - 0
     - 0
     - 0
     - 0

After the VDDA ramp without VDDD, every sel read below 10 nV and every sel_b read VDDA to the five digits
printed, at all four corners. slow_cold has the process, supplies and temperature of the channel's
ss_cold, and its figures are the same.
