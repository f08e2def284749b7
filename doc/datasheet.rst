.. ---------------------------------------------------------------------------------------------------
.. datasheet.rst   Galvanostatic stimulation channel and array
.. ---------------------------------------------------------------------------------------------------

crestrangepump galvanostatic stimulation channel
================================================

1. Description
--------------

The channel forces a bipolar current into one electrode of an electrochemical sensor array. A DAC voltage
is sampled onto a 1.2 pF hold capacitor, buffered, and applied to a non-inverting Howland pump whose four
resistors are 200 fF switched capacitors. Each switched capacitor is bridged by an equal capacitor, so the
charge that an arm moves in one phase is returned through its bridge and the loop settles in one clock
period. The output current is

   I(ELEC) = (V(HOLD) - VREF) * f(CLK) * 200 fF

for any electrode voltage within the compliance. The high range clocks the quad at 1 to 10 MHz, where
+-0.5 V gives +-1 uA at 10 MHz. The low range clocks it at 500 Hz, where +-100 mV gives +-10 pA. The
design follows the bridged switched-capacitor Howland pump of "A 64-channel, 1.1-pA-accurate On-chip
Potentiostat for Parallel Electrochemical Monitoring" (sections II.B and III).

The IP is delivered as the SPICE netlists in ``cells/`` with the layouts of the Howland amplifier, the
capacitor quad and the non-overlap generator, the eight-channel array ``cells/gs_array8.spice`` on one DAC
line and one readback line (section 12), the controller ``rtl/gs_ctrl.sv`` that serves eight channels,
and the real-number model ``model/gs_channel.sv`` for the chip's simulations.

2. Block diagram
----------------

The diagram shows one channel. The controller drives CLK and RANGE of all channels, and SAMPLE and EN of
each.

::

               SAMPLE                  P1..P2B, PC1..PC2B, PD1..PD2B  <- gs_nol <- CLK, EN
                 |                                   |
    DAC --[gs_hold]-- HOLD --[gs_inbuf x1]-- VIN --+ arm C +----------------+
      1.2 pF, T-switch   ^ BOOT = VIN              |       |                |
                                             VREF -+ arm A +-- N --(-)      |
                                                   |       |   [gs_hamp]----+-- VO
                                                   | arm B (N-VO)  (+)      |
                                                   | arm D (ELEC-VO) |      |
                                      gs_scquad ---+                 |      |
                                                           ELEC -----+------+--> electrode --> CE
                                                             +--[gs_guard x1]--> GUARD (shield)
                                                             +--[gs_rbk x1]----> RBK
    IBIAS, RANGE --[gs_bias]--> bias of gs_inbuf, gs_hamp, gs_guard, gs_rbk

The top level holds one device of its own, 3 pF of MIM from VIN to VREF. It narrows the noise band of
gs_inbuf and holds VIN to VREF at the clock edges, when HOLD carries the bounce of VSSA (design notes 37
and 38).

3. Pins
-------

The top netlist ``cells/gs_channel.spice`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Domain
     - Function
   * - VDDA, VSSA
     - 3.0 to 3.6 V
     - Analog supply and ground
   * - VDDD
     - 1.08 to 1.32 V
     - Logic supply of the level shifters
   * - IBIAS
     - VDDA
     - 5 uA reference current into a diode-connected NMOS
   * - VREF
     - VDDA
     - Mid-rail reference, VDDA/2
   * - DAC
     - VDDA
     - Shared DAC line, VREF +-0.5 V
   * - SAMPLE
     - 1.2 V logic
     - High while the hold capacitor tracks DAC
   * - EN
     - 1.2 V logic
     - Low parks arms C and D (C on VIN, D on VO) while A and B follow CLK, so no switched charge reaches
       ELEC
   * - CLK
     - 1.2 V logic
     - Switched-capacitor clock, 1 to 10 MHz or 500 Hz, running whenever the supplies are up
   * - RANGE
     - 1.2 V logic
     - High for full amplifier bias, low cuts gs_hamp and gs_inbuf bias to a quarter
   * - ELEC
     - VREF +-0.3 V
     - Electrode, which receives the current
   * - GUARD
     - follows ELEC
     - Electrode shield driver
   * - RBK
     - 0.3 V from the rails
     - Readback of V(ELEC)

4. Operation
------------

4.1 Power-up
~~~~~~~~~~~~

VDDA, VDDD and the bias current may come up in any order. Without VDDD every gate of the array's readback
multiplexer rests deselected. The controller holds every EN low from its
reset, and HOLD is undefined until the channel's first strobe (near 0 V after the supply ramp), so the
switched current stays off while a running clock would otherwise drive up to -3 uA. CLK starts with the
controller, and arms A and B switch from the first period, which charges their top plates and brings VO
to mid-rail within two periods. EN rises two CLK periods after the end of the channel's first strobe.

4.2 SAMPLE
~~~~~~~~~~

SAMPLE is high for 1 us while HOLD tracks the DAC line, and the controller strobes each of its eight
channels once every 256 us, channel k at 32 us * k + 2 us into the frame, 2 us after SLOT has asked the
chip's DAC for its value. HOLD settles to 0.1 mV within the
strobe from a 1 kOhm line and droops by less than 1 mV over the 256 us that follow (section 7).

4.3 Enable and clock
~~~~~~~~~~~~~~~~~~~~

Arms A and B of the quad follow CLK at all times, which keeps N on its switched-capacitor path to VREF
and VO. Arms C and D have gate lines of their own. While EN is low, C rests on VIN and D on VO, so no
switched plate sits on N or ELEC and no switched charge reaches the electrode. After EN rises, C and D
start at the first CLK rise that follows a low half period, so their first phase is a full P1 and the
first periods carry the settled charge.

The sequence below must be kept.

- EN stays low after power-up until the first SAMPLE strobe has loaded HOLD, because HOLD is undefined
  before it and a running clock would drive up to -3 uA.
- CLK must run for at least two full periods after the supplies come up, or after any stop, before EN
  rises. The top plates of A and B hold no charge after the ramp, so VO sits at a rail until they have
  switched through both phases.
- CLK should run while EN is low. With CLK stopped, N keeps its charge on capacitors alone and its leakage
  disturbs the first periods after EN once about 260 fC has leaked.

4.4 Range change
~~~~~~~~~~~~~~~~

A change of range, or of N within the high range, changes the current per volt of HOLD, so the DAC value
held for the old range is wrong for the new one. The controller therefore lowers every EN at the next
master clock edge after the request, lets the new division and RANGE take effect only at the end of a CLK
half period, so no runt pulse reaches gs_nol, and raises each EN again only after a strobe of that
channel that started after the change, plus two CLK periods of the new range. RANGE also switches the
bias of gs_hamp and gs_inbuf, which settles within the strobe that follows.

4.5 Charge with EN low
~~~~~~~~~~~~~~~~~~~~~~

EN low stops the switched current only. The bridge capacitors form a capacitive Howland pump that stays
live, so every step of HOLD moves C_bridge * dV(HOLD) into ELEC, and a restart of CLK after a stop through
the supply ramp moves about 200 fF * (VDDA - VREF) out of ELEC as the top plates of A and B take their
charge. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Source
   * - Charge into ELEC per volt of HOLD step, EN low
     - 206.0 fF/V at tt (185.7 at ff_hot to 226.3 at ss_cold)
     - Extracted core, bench ``channel`` (``strobe_minus_ff``, the strobe of VREF - 0.5 V with EN low,
       from the integrator), CI run of 8c1f0aa
   * - Charge out of ELEC at the first CLK periods after a power-up with CLK stopped (tt, 3.3 V)
     - 0.33 pC
     - Schematic, review case V2 of ``doc/design_review.rst``
   * - Leakage onto N with CLK stopped, worst over ELEC within VREF +-0.3 V (ff, 3.6 V, 70 C)
     - 0.49 pA
     - Extracted quad and amplifier, bench ``n_leak``, ``signoff sim signoff/gs_channel.toml n_leak``
   * - Stopped-clock time before 260 fC has leaked onto N (ff, 3.6 V, 70 C)
     - 0.53 s
     - Extracted quad and amplifier, bench ``n_leak``, ``signoff sim signoff/gs_channel.toml n_leak``

4.6 Least electrode capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ELEC must carry more capacitance than N. With a purely resistive load the bridged quad shows the
difference as its load capacitance, and a negative difference is unstable. While the channel runs, the
switched plates of C and D visit ELEC as those of A and B visit N, and ELEC carries 62 fF more than N at
every corner (``elec_net_load_ff`` of bench ``loop_dt`` on the extracted core, CI run of eaeffc6). While
EN is low, N still carries the switched plate of A or B and ELEC carries none, so the electrode must add
at least 160 fF of its own (the 222 fF plate at ss_cold less those 62 fF). The double layer of any
electrode in use (100 pF in the Randles cell of the benches) covers both.

The double layer also holds ELEC still within a clock period and damps the loop after EN. Bench
``electrode`` of ``signoff/sweeps/electrode.toml`` (``make electrode``) runs the high range at 10 MHz and
+-0.5 V with Rs 1 kOhm and Rct 200 kOhm and the double layers of the table, each sign from its own
power-up with the double layer started at its steady value, untrimmed and at the corner's own supply
and temperature. A double layer faster than the 1.7 us to EN forgets its start, and Rs and Rct alone
need none. The error after trim is that of each current mapped through the two-point trim taken from
the +-0.5 V currents with the 100 pF cell in the same run, so it reads 0 for that cell. The row hr_error
covers the 100 pF cell itself, trimmed at 3.3 V and 27 C. The table gives the figures on the extracted
core (``doc/records/electrode.csv``, runs of commit 87c6285), with the worse sign's error after trim.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cdl
     - I(+0.5 V) tt (uA)
     - I(-0.5 V) tt (uA)
     - Error after trim tt (%)
     - I(+0.5 V) ss_cold (uA)
     - I(-0.5 V) ss_cold (uA)
     - Error after trim ss_cold (%)
   * - 1 nF
     - 1.01836
     - -1.01787
     - -0.02
     - 1.11192
     - -1.11108
     - -0.02
   * - 100 pF
     - 1.01857
     - -1.01807
     - 0
     - 1.11214
     - -1.11127
     - 0
   * - 10 pF
     - 1.02337
     - -1.01791
     - +0.47
     - 1.11778
     - -1.11051
     - +0.51
   * - 1 pF
     - 1.08085
     - -0.91529
     - -10.1
     - 1.14807
     - -1.00185
     - -9.8
   * - None
     - 0.73793
     - -0.88022
     - -27.6
     - 0.42303
     - -1.02454
     - -62.0

The high range keeps its 2 % after trim down to a 10 pF double layer, the least recorded, and misses it
at 1 pF. No load between 1 and 10 pF was run. Two effects grow as the double layer shrinks. Within each
CLK period the switched plates of arms C and D move ELEC, and the quad, which samples ELEC at the ends of
its phases, no longer balances. Over microseconds the 5 pF shield capacitance couples the rise of GUARD
after power-up into ELEC, and with little capacitance behind 1 kOhm ELEC then rings with the lag of
gs_guard, about 20 CLK periods a cycle. Below 10 pF the measured periods (the fourth and fifth after
EN, as in the trim benches) fall in that ringing, which both currents share as an offset. An electrode
of less than 10 pF is therefore outside the datasheet. A resistive test load needs at least 10 pF across
it, and its resistance must keep ELEC within VREF +-0.3 V, so at most 300 kOhm at 1 uA.

5. Controller
-------------

The controller ``gs_ctrl`` runs from a 20 MHz master clock on the PDK's 1.2 V standard cells and serves
eight channels. It drives CLK and RANGE of all of them, and SAMPLE and EN of each. For the eight-channel
array (section 12) it also tells the chip's DAC which channel's value to put on the line (SLOT), selects
one channel's readback onto RBK (RSEL) and tells the chip's ADC when to sample RBK (CONVERT). Every output is
registered. The inputs are taken as synchronous to the master clock. The reset is asserted
asynchronously and released through a two-stage synchronizer.

The table lists the ports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 20 MHz master clock
   * - rst_n
     - in
     - 1
     - Reset, active low, asserted asynchronously
   * - range_sel
     - in
     - 2
     - 0 high range, 1 500 Hz, 2 100 Hz, 3 reserved (keeps the division in force)
   * - div_n
     - in
     - 4
     - N of the high range, 1 to 10 (0 is taken as 1, above 10 as 10)
   * - chan_on
     - in
     - 8
     - Channels to be enabled
   * - clk_sc
     - out
     - 1
     - CLK of all channels, 20 MHz / (2N)
   * - range_hi
     - out
     - 1
     - RANGE, high in the high range
   * - slot
     - out
     - 3
     - SLOT, the channel whose value the chip's DAC puts on the line
   * - sample
     - out
     - 8
     - SAMPLE strobes, one-hot
   * - rsel
     - out
     - 8
     - RSEL, readback select of gs_rbkmux, one-hot with a gap between channels
   * - convert
     - out
     - 1
     - CONVERT, one master cycle at which the chip's ADC samples RBK
   * - en
     - out
     - 8
     - EN of each channel

The slot timing is set by parameters, which a bench may shorten. An illegal set stops elaboration, and
``tests/test_ctrl_rules.py`` elaborates one refused set for every rule in Icarus and in Yosys. The table
lists the parameters with the chip's values.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Parameter
     - Default
     - Rule
   * - SLOT_CYCLES
     - 640
     - Master cycles of a slot (32 us), eight slots a frame
   * - LEAD_CYCLES
     - 40
     - From the start of a slot to SAMPLE (2 us), at least 1
   * - STROBE_CYCLES
     - 20
     - SAMPLE length (1 us), at least 1, ending by the CONVERT cycle
   * - GAP_CYCLES
     - 2
     - RSEL low at each end of a slot (100 ns), at least 1, at most SLOT_CYCLES - CONVERT_LEAD_CYCLES, and
       less than half of SLOT_CYCLES
   * - CONVERT_LEAD_CYCLES
     - 20
     - From CONVERT to the end of the slot (1 us), more than GAP_CYCLES

The controller has no programmable registers beyond its inputs. The table lists the state that it keeps.
Every register is reset asynchronously.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Register
     - Width
     - Reset
     - Function
   * - reset_sync
     - 2
     - 0
     - Reset release synchronizer
   * - slot_count
     - 10
     - 0
     - Master cycle within the 640-cycle slot
   * - slot_index
     - 3
     - 0
     - Slot of the frame, one per channel
   * - slot, sample, rsel, convert
     - 3, 8, 8, 1
     - 0
     - SLOT, SAMPLE, RSEL and CONVERT outputs, one cycle behind slot_count
   * - running
     - 1
     - 0
     - CLK started after reset
   * - changing
     - 1
     - 0
     - Range change requested and not yet in force
   * - active_range
     - 2
     - 0
     - Range in force
   * - active_div
     - 4
     - 1
     - N in force in the high range
   * - half_count
     - 17
     - 0
     - Master cycles into the CLK half period
   * - clk_sc, range_hi
     - 1 each
     - 0
     - CLK and RANGE outputs
   * - channel[k].state
     - 2 x 8
     - WAIT
     - Enable state of channel k: WAIT, LOAD (a qualifying strobe under way), SETTLE, READY
   * - channel[k].edges
     - 3 x 8
     - 0
     - CLK half-period ends counted since the strobe ended
   * - en
     - 8
     - 0
     - EN outputs

The table gives the timing of the sequence, with T the CLK period in force.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Timing
   * - Slot 0 and start of CLK after rst_n rises
     - Third master edge (100 to 150 ns). CLK then stays low for one half period, and the first strobe
       follows 2 us later.
   * - SAMPLE of channel k
     - 20 cycles (1 us), starting 40 cycles (2 us) into slot k, which starts at cycle 640 k of every
       5120-cycle frame (256 us)
   * - SLOT, RSEL and CONVERT
     - Section 12.2
   * - EN after the end of a qualifying strobe
     - 2T + 100 ns to 2.5T + 50 ns
   * - EN fall after a range request or a chan_on fall
     - Next master edge (50 ns)
   * - Range change, request to new division and RANGE
     - At most one old half period plus one cycle: 0.55 us from N = 10, 1 ms from 500 Hz, 5 ms from 100 Hz
   * - EN after a range change
     - After the first strobe of the channel that starts after the change (at most 257 us), plus 2T to 2.5T

The controller is checked by ``ctrl_tb`` around eight instances of the channel model, by the reset test
``ctrl_reset`` in Icarus, and by the PDK's stock OpenROAD flow (``flow/ctrl_flow.sh``) through detailed
routing, timed at the slow and fast corners with a 5 % derate. The routed block holds 882 standard cells
besides fillers (126 flip-flops) in 14,385 um2 of a 190 um square die. The figures are in section 6.

6. Electrical characteristics
-----------------------------

The table gives every row of the specification's limits file and of the project's own, with its limit
and its worst figure at each corner, over the temperatures and mismatch samples that the row runs there.
It is written by ``scripts/results_table.py`` from the eight-core ``.ci/run`` of commit 3c73798 named in
``README.md``, every configuration at SIGNOFF PASS. The array transient's rows (``signoff/gs_array8.toml``)
come last. "Extracted core" means
that gs_hamp, gs_scquad and gs_nol were simulated from their extracted layout and the other blocks from
their schematics. A dash marks a corner at which the row does not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - fa500
     - ``lr100_trim.error_pct``
     - <= 10 %
     - 0
     - -
     - -
     - extracted core
   * - lr_error
     - ``lr_trim.error_pct``
     - <= 10 %
     - 0
     - 0.009441
     - 0.02094
     - extracted core
   * - hr_rout
     - ``hr_rout.rout_mohm``
     - >= 20 MOhm
     - 156.1
     - -
     - -
     - extracted core
   * - hr_nonlin
     - ``hr_linearity.nonlin_pct``
     - <= 0.5 %
     - 0.1035
     - 0.1539
     - 0.04705
     - extracted core
   * - hr_error
     - ``hr_trim.error_pct``
     - <= 2 %
     - 0.002947
     - 0.01979
     - 0.01353
     - extracted core
   * - hold_droop
     - ``hold.droop_mv``
     - <= 1 mV
     - 0.004953
     - 0.002684
     - 0.07442
     - schematic
   * - readback_error
     - ``rbk_trim.error_mv``
     - <= 1 mV
     - 0.04235
     - 0.03032
     - 0.1084
     - schematic
   * - power
     - ``power.power_mw``
     - <= 3.3 mW
     - 2.658
     - -
     - -
     - extracted core
   * - function_tt
     - ``channel.gain_err_pct``
     - -5 to 5 %
     - 1.723
     - -
     - -
     - extracted core
   * - function
     - ``channel.gain_err_pct``
     - -15 to 15 %
     - 1.723
     - 11.02
     - -7.629
     - extracted core
   * - model_agreement
     - ``model.gain_err_pct``
     - <= 3 %
     - 0.1402
     - 0.1947
     - 0.09898
     - model against extracted core
   * - loop_pole_hi
     - ``loop_dt.pole_hi``
     - <= 0.5
     - 0.003256
     - 0.001361
     - 0.008652
     - extracted core
   * - loop_pole_lo
     - ``loop_dt.pole_lo``
     - <= 0.5
     - 0.003253
     - 0.00137
     - 0.008661
     - extracted core
   * - loop_settle_hi
     - ``loop_dt.settle_hi``
     - <= 10 periods
     - 3
     - 3
     - 3
     - extracted core
   * - loop_settle_lo
     - ``loop_dt.settle_lo``
     - <= 10 periods
     - 3
     - 3
     - 3
     - extracted core
   * - pm_inbuf
     - ``inbuf_ac.pm_deg``
     - >= 60 deg
     - 72.33
     - 71.3
     - 69.56
     - schematic
   * - pm_hamp
     - ``hamp_ac.pm_deg``
     - >= 60 deg
     - 71.72
     - 71.84
     - 71.56
     - extracted core
   * - pm_guard
     - ``guard_ac.pm_deg``
     - >= 60 deg
     - 86.68
     - 86.82
     - 86.55
     - schematic
   * - pm_rbk
     - ``rbk_ac.pm_deg``
     - >= 60 deg
     - 65.61
     - 66.85
     - 63.67
     - schematic
   * - ctrl_bench
     - ``ctrl_tb.failures``
     - <= 0
     - 0
     - -
     - -
     - RTL in Icarus
   * - ctrl_reset
     - ``ctrl_reset.unknown_outputs``
     - <= 0
     - 0
     - -
     - -
     - RTL in Icarus
   * - ctrl_setup
     - ``ctrl_flow.setup_slack_ns``
     - >= 0 ns
     - 21.17
     - -
     - -
     - routed controller
   * - ctrl_hold
     - ``ctrl_flow.hold_slack_ns``
     - >= 0 ns
     - 0.104
     - -
     - -
     - routed controller
   * - ctrl_route
     - ``ctrl_flow.route_violations``
     - <= 0
     - 0
     - -
     - -
     - routed controller
   * - dac_line_prev
     - ``dac_line.prev_uv``
     - <= 50 uV
     - 2
     - 3
     - 3
     - schematic
   * - dac_line_strobe
     - ``dac_line.strobe_uv``
     - <= 20 uV
     - 0
     - 1
     - 1
     - schematic
   * - rbk_mux_settle
     - ``rbk_mux.settle_mv``
     - <= 0.1 mV
     - 5e-06
     - 1.443e-06
     - 0.0003063
     - schematic
   * - rbk_mux_error
     - ``rbk_mux.error_mv``
     - <= 1 mV
     - 0.04235
     - 0.03032
     - 0.1084
     - schematic
   * - rbk_mux_pm
     - ``rbk_mux.pm_deg``
     - >= 60 deg
     - 71.34
     - 72.58
     - 67.09
     - schematic
   * - rbk_mux_step
     - ``rbk_mux.overshoot_pct``
     - <= 10 %
     - 2.079
     - 1.706
     - 3.453
     - schematic
   * - rbk_mux_break
     - ``rbk_mux.gap_ns``
     - >= 0 ns
     - 197.1
     - 196.8
     - 197
     - schematic
   * - rbk_mux_leak
     - ``rbk_mux.leak_pa``
     - <= 1 pA
     - 0.09865
     - 0.05937
     - 0.3851
     - schematic
   * - rbk_mux_power
     - ``rbk_mux.power_uw``
     - <= 20 uW
     - 1.84
     - 1.24
     - 2.441
     - schematic
   * - rbk_mux_vddd_off
     - ``rbk_mux.vddd_off_on``
     - <= 0
     - 0
     - 0
     - 0
     - schematic
   * - rbk_mux_vddd_drop
     - ``rbk_mux.vddd_drop_on``
     - <= 0
     - 0
     - 0
     - 0
     - schematic
   * - ibdist
     - ``ibdist.err_pct``
     - <= 2.5 %
     - 0.007761
     - 0.0008516
     - 0.06017
     - schematic
   * - ibdist_samples
     - ``ibdist.err_pct``
     - <= 2.5 %
     - 1.281
     - -
     - -
     - schematic
   * - ibdist_supply
     - ``ibdist.idd_ua``
     - <= 50 uA
     - 47.5
     - 47.5
     - 47.53
     - schematic
   * - ibdist_compliance
     - ``ibdist.compliance_pct``
     - <= 0.5 %
     - 0.000191
     - 0.0002099
     - 0.0001942
     - schematic
   * - en_park_low
     - ``channel.vo_pre_min_v``
     - >= 0.4 V
     - 1.652
     - 1.504
     - 1.8
     - extracted core
   * - en_park_high
     - ``channel.vo_pre_max_v``
     - <= 2.6 V
     - 1.664
     - 1.516
     - 1.812
     - extracted core
   * - en_rail
     - ``channel.rail_ns``
     - <= 10 ns
     - 0
     - 0
     - 0
     - extracted core
   * - en_after_strobe
     - ``channel.en_before_strobe``
     - <= 0
     - 0
     - 0
     - 0
     - extracted core
   * - en_first
     - ``channel.first_err_pct``
     - <= 5 %
     - 0.2126
     - 0.2022
     - 0.1904
     - extracted core
   * - en_park_low_lr
     - ``channel_lr.vo_pre_min_v``
     - >= 0.4 V
     - 1.648
     - 1.498
     - 1.798
     - extracted core
   * - en_park_high_lr
     - ``channel_lr.vo_pre_max_v``
     - <= 2.6 V
     - 1.738
     - 1.552
     - 1.869
     - extracted core
   * - en_first_lr
     - ``channel_lr.first_err_pct``
     - <= 20 %
     - 2.692
     - 12.34
     - 8.503
     - extracted core
   * - step_inbuf
     - ``inbuf_ac.overshoot_pct``
     - <= 10 %
     - 0.03203
     - 0.01201
     - 0.07605
     - schematic
   * - step_hamp
     - ``hamp_step.overshoot_pct``
     - <= 10 %
     - 2.359
     - 2.091
     - 2.678
     - extracted core
   * - step_guard
     - ``guard_ac.overshoot_pct``
     - <= 10 %
     - 0
     - 0
     - 0
     - schematic
   * - step_rbk
     - ``rbk_ac.overshoot_pct``
     - <= 10 %
     - 2.298
     - 1.37
     - 3.989
     - schematic
   * - n_idle
     - ``n_leak.idle_s``
     - >= 0.2 s
     - 8.017
     - 10.36
     - 0.5327
     - extracted core
   * - bias_outputs
     - ``bias_dc.dev_pct``
     - <= 5 %
     - 0.8805
     - 0.8813
     - 2.081
     - schematic
   * - noise_hr
     - ``noise.hr_pa``
     - <= 1000 pA
     - 103.1
     - 99.89
     - 141.6
     - extracted core
   * - noise_lr
     - ``noise.lr_fa``
     - <= 100 fA
     - 10.69
     - 10.16
     - 12.35
     - extracted core
   * - noise_lr100
     - ``noise.lr100_fa``
     - <= 5 fA
     - 4.335
     - 4.109
     - 4.765
     - extracted core
   * - array_function_tt
     - ``array.err_pct``
     - -5 to 5 %
     - 1.878
     - -
     - -
     - extracted core
   * - array_effect
     - ``array.effect_pct``
     - -0.1 to 0.1 %
     - 0.02257
     - -
     - -
     - extracted core
   * - array_power
     - ``array.power_mw``
     - <= 26.4 mW
     - 21.39
     - -
     - -
     - extracted core


6.1 Output current noise
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the output current noise is an estimate from ``.noise`` plus
the sampled kT/C noise and the wideband noise that the sampling folds into the band. Bench ``noise`` (``scripts/noise_bench.py``) runs ``.noise`` on gs_hamp in the
frozen Howland loop of ``benches/howland_case.spice`` (switches held in P1 and in P2, the louder state
taken), and on gs_inbuf as the unity follower of the channel with the 1.2 pF hold capacitor at its
input and the channel's 3 pF to VREF, arm C and its bridge as load. Each amplifier runs at the bias
level of its range, full for
10 MHz and a quarter for 500 Hz and 100 Hz. The input-referred densities are turned into output current
with G = f(CLK) * 200 fF. An offset between the inputs of gs_hamp moves the current by 2G times it, and
an offset of gs_inbuf by G times it. Each of the four arms adds a white current density of 4kT * G,
one-sided, which reaches ELEC with unity weight. The kT/C that a strobe leaves on the hold capacitor
enters through gs_inbuf as a new value every 256 us, or every CLK period where that is longer. The arms
sample both amplifiers' outputs in every phase, so their noise from half the clock up to 1 GHz, referred
to the input by the low-frequency gain, folds into the band as a white density of twice its variance
over the clock. The 3 pF from VIN to VREF narrows the share of gs_inbuf (design note 37). The parts are
uncorrelated and add in power over 0.1 to 10 Hz.

The table gives the rms noise over 0.1 to 10 Hz with its parts. The figures come from bench ``noise``
in the eight-core CI run of commit 3c73798 named in ``README.md``, with gs_hamp and gs_scquad from their
extracted layout and gs_inbuf and gs_bias from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``noise.hr_pa``, 10 MHz (pA rms)
     - <= 1000
     - 103.1
     - 99.9
     - 141.6
   * - of it gs_hamp, gs_inbuf, arms, hold, folded
     -
     - 94.6, 40.1, 1.15, 8.37, 0.592
     - 91.9, 38.3, 1.09, 7.98, 0.538
     - 134, 43.3, 1.23, 8.95, 0.661
   * - ``noise.lr_fa``, 500 Hz (fA rms)
     - <= 100
     - 10.69
     - 10.16
     - 12.35
   * - of it gs_hamp, gs_inbuf, arms, hold, folded
     -
     - 4.53, 2.31, 8.1, 1.17, 4.63
     - 4.38, 2.18, 7.73, 1.12, 4.28
     - 6.57, 2.5, 8.66, 1.25, 5.15
   * - ``noise.lr100_fa``, 100 Hz (fA rms)
     - <= 5
     - 4.34
     - 4.11
     - 4.76
   * - of it gs_hamp, gs_inbuf, arms, hold, folded
     -
     - 0.905, 0.462, 3.62, 0.523, 2.09
     - 0.876, 0.437, 3.46, 0.499, 1.93
     - 1.31, 0.501, 3.87, 0.559, 2.32

The input-referred densities that went in are given below. Both amplifiers are dominated by flicker
noise in the band.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Density
     - tt
     - ss_cold
     - ff_hot
   * - gs_hamp, full bias, at 1 Hz / 100 kHz (nV/rtHz)
     - 10944 / 33.4
     - 10653 / 32.6
     - 14196 / 35.1
   * - gs_hamp, quarter bias, at 1 Hz / 100 kHz (nV/rtHz)
     - 10471 / 35.6
     - 10163 / 34.5
     - 13797 / 37.8
   * - gs_inbuf, full bias, at 1 Hz / 100 kHz (nV/rtHz)
     - 9306 / 29.1
     - 8878 / 27.5
     - 10046 / 31.9
   * - gs_inbuf, quarter bias, at 1 Hz / 100 kHz (nV/rtHz)
     - 10718 / 41.4
     - 10145 / 38.6
     - 11633 / 46.2
   * - Sampled kT/C of the four arms, 10 MHz / 500 Hz / 100 Hz (fA/rtHz)
     - 364 / 2.57 / 1.15
     - 347 / 2.46 / 1.10
     - 389 / 2.75 / 1.23

The arms' term is an upper value, because the arms that meet N sample it in series with N's own
capacitance. The high range is set by the flicker noise of gs_hamp, and both low ranges by the
arms' kT/C. At a given G that term does not depend on how G is split between clock and capacitor, so
only a smaller G with a larger DAC step, or a narrower band, would lower it.

The estimate leaves out the following.

- Thermal noise of the switches within a phase beyond the sampled kT/C, and charge-injection noise.
- Noise of the DAC, VREF, the chip's bias reference and the supplies, and the electrode's own noise.
- The gate-leakage and switch noise integrated on the hold capacitor between strobes.

No poly resistor (rppd, rhigh or rsil) lies in any path of the estimate, and the extracted blocks hold
no resistor. The kit's resistors do make noise in ``.noise``. The same bench reads the thermal density
of one rppd, one rhigh and one rsil at 1 nA, which equals 4kTR within 0.12 % at 1 Hz and 1 MHz at every
corner.


7. Typical curves
-----------------

The curves below are drawn by ``scripts/plot_curves.py`` from the records in ``doc/records/``, which
``make sweeps`` writes (``scripts/sweeps.py`` through ``signoff sim signoff/sweeps/sweeps.toml``, and
``scripts/model_sweep.py`` on the model). Each record file names the run that made it in its first line.
The records and the electrode record were taken before the 3 pF from VIN to VREF was added (design note
38) and have not been rerun since. On the channel bench at tt that load moved the high-range current by
about 0.05 %.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Curve
     - Run
     - Source
   * - Transfer and distance from the end-point line over +-0.5 V (+-1 uA) at 10 MHz, tt
     - ``transfer`` of ``signoff/sweeps/sweeps.toml``, nine points, untrimmed
     - Extracted core
   * - Transfer over 101 points and current against CLK from 1 to 10 MHz at +-0.5 V
     - ``scripts/model_sweep.py`` with the tt parameters that bench ``model`` printed in the CI run of 87c6285
     - Model
   * - Output current against V(ELEC) over VREF +-0.3 V, +0.5 V at 10 MHz, tt
     - ``rout_elec`` of ``signoff/sweeps/sweeps.toml``, seven points
     - Extracted core
   * - Hold droop over 256 us against temperature, tt at 3.3 V and ff at 3.6 V
     - ``hold`` of ``signoff/sweeps/sweeps.toml`` at 0 to 70 C
     - Schematic
   * - Charge in each of the first 12 CLK periods after EN over the mean of periods 20 to 29, +-0.5 V at 10 MHz, tt
     - ``first_periods`` of ``signoff/sweeps/sweeps.toml``, and ``model/first_tb.sv`` with the same sequence and the tt parameters of bench ``model``
     - Extracted core and model
   * - Model gain error against 2 uS and I0 at 0 V over 0, 27 and 70 C at 3.3 V and over 3.0, 3.3 and 3.6 V at 27 C, tt
     - ``model_point`` of ``signoff/sweeps/sweeps.toml`` with ``--at``, which takes the parameters from block runs at each point
     - Model
   * - Untrimmed gain error and error after the 100 pF trim against the double layer (1 nF to none), +-0.5 V at 10 MHz, tt and ss_cold
     - ``electrode`` of ``signoff/sweeps/electrode.toml`` through ``make electrode`` (section 4.6)
     - Extracted core

The model's current is proportional to f(CLK) within 0.1 %, because its only clock terms are G and the
packet length. Between neighbouring points of the V(ELEC) curve the current moves by at most 0.12 nA. The
output resistance is positive from VREF - 0.1 V upwards, 834 MOhm to 3.3 GOhm, and below that the
current rises slightly with ELEC, a negative resistance of at least 1.4 GOhm. The droop stays below 0.08 mV at
every temperature, against the 1 mV limit.

The first period after EN carries 0.14 % less charge than a settled period at +0.5 V and 0.5 % less at
-0.5 V, and from the second period on every period lies within 0.03 % of it. The model has no
first-period error. Its untrimmed gain error lies between +1.85 % and +1.88 % and its I0 between -1.80
and -2.43 nA over 0 to 70 C and 3.0 to 3.6 V, following the arm capacitance and the input buffer's
offset. The first-period record was taken with the commands of the PWL decks (EN a quarter period after
a CLK rise), not under gs_ctrl.

.. image:: curve_transfer.png
.. image:: curve_clock.png
.. image:: curve_rout_elec.png
.. image:: curve_hold_droop.png
.. image:: curve_first_periods.png
.. image:: curve_model_temp_supply.png
.. image:: curve_electrode.png

8. Real-number model
--------------------

``model/gs_channel.sv`` is a real-number SystemVerilog model of one channel for the chip's simulations.
It compiles in Icarus with ``iverilog -g2012`` and has the channel's pins, with ELEC split into its
voltage (input ``elec``) and the current that leaves the pin (output ``i_elec``, in amperes). Analog pins
are ``real`` ports and the logic pins are ``logic``. It computes

   I(ELEC) = G * (V(HOLD) - VREF) + I0 - (V(ELEC) - VREF) / Rout,  G = f(CLK) * C_eff

as one charge packet each CLK period, spread over the period, which settles towards the new target by
the loop's per-period pole. With EN low no switched charge flows, but every step of VIN moves
C_bridge * dV into ELEC. HOLD tracks DAC while SAMPLE is high and then keeps the value with its pedestal
and its droop. GUARD and RBK follow ELEC with their offsets. The table lists the parameters with the
values that bench ``model`` took from the block runs at tt in the CI run of 87c6285.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Value at tt
     - Meaning and the block run that gives it
   * - C_ARM
     - 203.7 fF
     - Switched capacitance of arm C with its wiring, as ``scquad_arms`` measures it on the extracted quad
   * - C_BRIDGE
     - 202.5 fF
     - Bridge of arm C, from the same run
   * - C_RATIO
     - 0.001 fF
     - (Cb Cc - Ca Cd) / Cb, so that 1/Rout = f * C_RATIO. The arms of the nominal quad match within
       0.003 % in ``scquad_arms``, so this term is the resolution of that bench, and the model's Rout
       (100 GOhm at 10 MHz) is no figure of the channel, whose output resistance is row hr_rout
   * - POLE
     - 0.0033
     - Largest pole of the one-period map of the loop, as ``loop_dt`` computes it
   * - INBUF_GAIN, INBUF_OFFSET
     - 0.9993, -0.68 mV
     - DC gain and offset of gs_inbuf
   * - PEDESTAL, DROOP
     - -0.36 mV, -4.3 mV/s
     - Hold step when SAMPLE falls and its drift, at VREF, as ``hold`` measures them
   * - GUARD_OFFSET, RBK_OFFSET
     - -0.30 mV, 0.004 mV
     - Offsets of gs_guard and gs_rbk as followers

Bench ``model`` of ``signoff/gs_channel.toml`` takes every parameter from block runs at its corner, never
from the channel run that it is compared with, writes them to ``model_params.json`` in its run folder,
and prints them. It then runs the transistor channel at +0.5 V and at -0.5 V, each from its own
power-up with one strobe, EN, three periods to settle and a window of two (the point decks of the trim benches),
and the model in Icarus with the same sequence (``model/sweep_tb.sv``). It prints the
difference of the untrimmed high-range transfer gain (row ``model_agreement``, at most 3 %, section 6).
The controller's sequence runs with the model in ``ctrl_tb`` and with the transistors in bench
``channel``. To use the model at another corner,
take the parameters that this bench prints there. The model does not show settling within a period,
charge injection per edge, noise, or the limits of the compliance.

9. Error budget
---------------

The high-range error after trim is budgeted as below, against the 2 % limit.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Term
     - Budget (%)
   * - Settling drift
     - 0.4
   * - Charge-injection drift
     - 0.3
   * - gs_inbuf offset drift
     - 0.3
   * - Twice the gs_hamp offset drift
     - 0.3
   * - Finite Rout with ELEC at +0.2 V
     - 0.3
   * - Hold pedestal drift
     - 0.2
   * - Total
     - 1.8

10. Block budgets
-----------------

The supply current at typical, high range and 10 MHz is budgeted per block as below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Block
     - Current (uA)
   * - gs_hamp
     - 500
   * - gs_inbuf
     - 140
   * - gs_rbk
     - 100
   * - gs_guard
     - 80
   * - gs_bias
     - 30
   * - gs_nol
     - 35
   * - Total
     - 885

11. Layout
----------

The Howland amplifier, the capacitor quad and the non-overlap generator are drawn by the klayout.db
scripts in ``layout/`` from the PDK's PCells, and every bench of ``signoff/gs_channel.toml`` and
``signoff/gs_array8.toml`` simulates their extraction (capacitance only). The other blocks are still simulated from their schematics. Each
drawn block passes KLayout's DRC and netgen's LVS in its own configuration, which also holds one row on
the block alone. The table gives the blocks and the figures of ``signoff run`` on each configuration in
the eight-core CI run of 3c73798 named in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Block
     - Area (um2)
     - Matching and own row
   * - gs_hamp
     - 7651
     - Input pair in an ABBA row with dummies, mirrors and cascodes interdigitated with dummies, output
       devices on the outer edge. Row ``hamp_a0``, open-loop gain at least 80 dB.
   * - gs_scquad
     - 15080
     - Sixteen units in a 4 x 4 common-centroid array inside a ring of twenty dummies. The block is four
       congruent arm tiles, each a quarter turn of the next, so the top-plate routes are alike, and
       every position class holds one corner, two edge and one inner unit of each arm. The switched
       units are 7.93 um square, because each arm's top-plate wiring adds about 8.8 fF. Row
       ``scquad_epsilon``, ratio error of the arms with their wiring at most 1.25 %.
   * - gs_nol
     - 4502
     - Four row pairs (level shifters and synchronizer, then arms A and B, C and D with one column order),
       so the three line pairs match. Rows on the gaps (2 to 5 ns), the edges (below 1 ns) and the
       overlap of a pair while EN falls.

The pictures below are drawn from the built GDS by ``make pictures``.

.. image:: gs_hamp_layout.png
.. image:: gs_scquad_layout.png
.. image:: gs_nol_layout.png

12. Eight-channel array
-----------------------

The array ``cells/gs_array8.spice`` places eight channels on one DAC line and one readback line, as in the
time-division scheme of "A 64-channel, 1.1-pA-accurate On-chip Potentiostat for Parallel Electrochemical
Monitoring" (section II.A). Each channel keeps its own hold capacitor, so all eight force their currents
at once while the chip's DAC visits them in turn, one 32 us slot each. The eight share VREF, CLK, RANGE,
the supplies and one 5 uA bias input, which gs_ibdist turns into one 5 uA current for each channel. The
readback multiplexer gs_rbkmux puts the selected channel's gs_rbk output onto the one RBK line of the
chip's ADC. gs_array8 is a parent netlist: a bench includes it, and signoff supplies its leaf blocks.

::

    IBIAS --[gs_ibdist]-- IB0..IB7 --> IBIAS of each channel
    DAC line ----+----------+--- ... ---+        VREF, CLK, RANGE, VDDA, VDDD to all eight
                 |          |           |
             [gs_channel0] [gs_channel1] ... [gs_channel7]  <- SAMPLE[k], EN[k] from gs_ctrl
                 |  RBK0     |  RBK1        |  RBK7            ELEC[k], GUARD[k] per channel
             [gs_rbkmux, RSEL[k] from gs_ctrl] ----> RBK line (one ADC, 10 pF)

12.1 Pins
~~~~~~~~~

The table lists the pins of gs_array8. Shared pins have the domains of section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Pin
     - Domain
     - Function
   * - VDDA, VSSA, VDDD, VREF, CLK, RANGE
     - as the channel
     - Shared by the eight channels
   * - IBIAS
     - VDDA
     - One 5 uA reference current into gs_ibdist, which holds the pin at 0.95 to 1.31 V
   * - DAC
     - VDDA
     - The one DAC line, VREF +-0.5 V, loaded by eight hold switches
   * - SAMPLE0 to SAMPLE7, EN0 to EN7
     - 1.2 V logic
     - One strobe and one enable a channel
   * - RSEL0 to RSEL7
     - 1.2 V logic
     - Selects one channel's readback onto RBK
   * - ELEC0 to ELEC7, GUARD0 to GUARD7
     - as the channel
     - One electrode and shield a channel
   * - RBK
     - 0.3 V from the rails
     - The one readback line to the ADC, 10 pF

12.2 Slot timing
~~~~~~~~~~~~~~~~

The controller divides its 256 us frame into eight slots of 32 us (section 5). The table gives the events
of slot k from the master edge at which SLOT changes to k. Every output changes on a master edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time into slot k
     - Master cycles
   * - SLOT = k, the chip's DAC puts channel k's value on the line
     - 0
     - 0
   * - RSEL[k] rises
     - 100 ns
     - GAP_CYCLES = 2
   * - SAMPLE[k] rises
     - 2 us
     - LEAD_CYCLES = 40
   * - SAMPLE[k] falls
     - 3 us
     - LEAD_CYCLES + STROBE_CYCLES = 60
   * - CONVERT, the ADC samples RBK (one cycle)
     - 31 us to 31.05 us
     - SLOT_CYCLES - CONVERT_LEAD_CYCLES = 620
   * - RSEL[k] falls
     - 31.9 us
     - SLOT_CYCLES - GAP_CYCLES = 638
   * - SLOT = k + 1
     - 32 us
     - SLOT_CYCLES = 640

RSEL of one channel falls 200 ns before RSEL of the next rises. gs_rbkmux's level shifters take about
3 ns, so two gates never conduct at once.

12.3 Bias distribution and readback multiplexer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

gs_ibdist takes the 5 uA into an NMOS diode with a self-biased NMOS cascode, mirrors half of it into a
stacked PMOS reference, and sources 5 uA from each of eight cascoded PMOS outputs into a channel's IBIAS
diode. The cascode keeps the mirror's drain voltages equal at every corner, so the outputs sit within
0.1 % of 5 uA before mismatch and keep it over the channel's whole IBIAS range. Its budget of 2.5 %
leaves gs_bias (2.1 % at ff_hot) every block's bias within 5 %.

Each of the eight gates of gs_rbkmux is an NMOS in parallel with two PMOS in series, driven by a level
shifter from its 1.2 V RSEL. While a gate is off, the node between the two PMOS is clamped to VSSA and
the line-side PMOS has its gate tied to the line, so the kit's PMOS gate-induced drain leakage (several
pA a gate at 70 C with the gate at VDDA) never reaches RBK. The PMOS that ties that gate to the line
(XMGkU) has its n-well on RBK, which the layout must draw for each gate. The line-side PMOS (XMGkQ) has its
n-well on VDDA. The selected gs_rbk drives its gate and the 10 pF line, and RBK settles to within
0.1 mV of that buffer's output at the start of the slot, before its gate opened, about 3 us into the
slot, long before CONVERT.

Without VDDD neither pull-down of a level shifter conducts. A weak PMOS from VDDA to sel_b with its gate
on VDDD (0.35/20 um) and an NMOS from sel to VSSA with its gate on sel_b then make the deselected state
the only stable one, so a VDDA ramp or a fall of VDDD leaves every gate off (rows ``rbk_mux_vddd_off``
and ``rbk_mux_vddd_drop``). The selected channel draws 0.55 uA through the weak PMOS.

12.4 Characteristics
~~~~~~~~~~~~~~~~~~~~

The table gives the array's rows with their worst figure at each corner. The figures at tt and every
figure of the short benches come from the CI run named in ``README.md``. The array transient at ss_cold
and ff_hot comes from ``make array_corners`` on commit fe052f5 (``doc/records/array.csv``), marked
"record", with the bench of section 12.5 and the charge from the integrator on each ammeter. There
ELEC read 0.304 and 0.306 V above VREF. ``array_function_tt`` is no limit at those corners, since the
channel's row ``function`` holds the untrimmed gain of the outer corners to 15 %. "Extracted core" means
that gs_hamp, gs_scquad and gs_nol were simulated from their extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - ``array_function_tt``
     - -5 to 5 %
     - 1.878
     - 11.19 (record)
     - -7.398 (record)
     - extracted core
   * - ``array_effect``
     - -0.1 to 0.1 %
     - 0.02257
     - -0.00048 (record)
     - 0.07803 (record)
     - extracted core
   * - ``array_power``
     - <= 26.4 mW
     - 21.39
     - 17.82 (record)
     - 25.32 (record)
     - extracted core
   * - ``dac_line_prev``
     - <= 50 uV
     - 2
     - 3
     - 3
     - schematic
   * - ``dac_line_strobe``
     - <= 20 uV
     - 0
     - 1
     - 1
     - schematic
   * - ``rbk_mux_settle``
     - <= 0.1 mV
     - 5e-06
     - 1.443e-06
     - 0.0003063
     - schematic
   * - ``rbk_mux_error``
     - <= 1 mV
     - 0.04235
     - 0.03032
     - 0.1084
     - schematic
   * - ``rbk_mux_pm``
     - >= 60 deg
     - 71.34
     - 72.58
     - 67.09
     - schematic
   * - ``rbk_mux_step``
     - <= 10 %
     - 2.079
     - 1.706
     - 3.453
     - schematic
   * - ``rbk_mux_break``
     - >= 0 ns
     - 197.1
     - 196.8
     - 197
     - schematic
   * - ``rbk_mux_leak``
     - <= 1 pA
     - 0.09865
     - 0.05937
     - 0.3851
     - schematic
   * - ``rbk_mux_power``
     - <= 20 uW
     - 1.84
     - 1.24
     - 2.441
     - schematic
   * - ``rbk_mux_vddd_off``
     - <= 0 gates
     - 0
     - 0
     - 0
     - schematic
   * - ``rbk_mux_vddd_drop``
     - <= 0 gates
     - 0
     - 0
     - 0
     - schematic
   * - ``ibdist``
     - <= 2.5 %
     - 0.007761
     - 0.0008516
     - 0.06017
     - schematic
   * - ``ibdist_samples``
     - <= 2.5 %
     - 1.281
     - -
     - -
     - schematic
   * - ``ibdist_supply``
     - <= 50 uA
     - 47.5
     - 47.5
     - 47.53
     - schematic
   * - ``ibdist_compliance``
     - <= 0.5 %
     - 0.000191
     - 0.0002099
     - 0.0001942
     - schematic

12.5 Array effect
~~~~~~~~~~~~~~~~~

Bench ``array`` (``signoff/gs_array8.toml``) runs the eight channels and, in the same deck, one more
gs_channel alone. All are strobed at once from their DAC lines at VREF + 0.5 V, which loads VREF hardest
and in one direction, every EN rises at 3.1 us, and the currents are averaged over ten periods from
3.4 us, three periods after EN. The counter electrodes sit 0.1 V above VREF, so that ELEC runs at
VREF + 0.30 V with 1 uA, where arm A carries most. The array effect is the largest difference between an
array channel's current and the lone channel's, in percent of the 1 uA full scale. The two sides differ
in the following, and in nothing else.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Item
     - Array
     - Channel alone
   * - VREF
     - VDDA/2 through 100 Ohm with 100 pF, shared by eight arms A
     - The same, its own
   * - Supplies
     - VDDA, VDDD and VSSA through 1 Ohm each, shared by eight channels, 25 pF of MIM from VDDA to VSSA
       a channel inside gs_array8
     - VDDA, VDDD and VSSA through 1 Ohm each, no decoupling
   * - Bias
     - gs_ibdist from one 5 uA source
     - An ideal 5 uA source
   * - CLK
     - One sg13g2_buf_4 driving the line to eight channel buffers
     - One sg13g2_buf_4 driving the channel's own buffer
   * - DAC line
     - 1 kOhm with 5 pF and eight hold switches
     - 1 kOhm with 5 pF and one hold switch

The references, the controller's buffers and the electrodes return to the ideal ground. gs_ibdist needs
about 2 us after the supplies to charge the gates of its outputs, and the bench strobes only after that
(design note 29). Each current is the charge of an integrator on the channel's ammeter over the window.

The edge currents of eight gs_nol return through the array's VSSA, which therefore bounces at the
instants at which the switches open. HOLD, whose capacitor has its bottom plate on VSSA, carries that
bounce, and gs_inbuf would pass it on to VIN, where arm C samples it. The 3 pF from VIN to VREF in
gs_channel holds VIN to VREF above the buffer's bandwidth. Without it (with the same 3 pF to VSSA) the
effect read +0.54 % at tt, and with it +0.023 % in the study of design note 38. The figure of the CI
run is in section 12.4. The lone channel's CLK passes a buffer of its own as an array channel's does, so that both switch at the same
instants (design note 33). A current error common to the eight channels is trimmed like that of one
channel. The coupling of one channel's DAC value into another's HOLD is the subject of bench
``dac_line`` and is not part of the array effect.