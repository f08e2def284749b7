.. ---------------------------------------------------------------------------------------------------
.. datasheet.rst   Galvanostatic stimulation channel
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

The measured figures of every specification row, with the run that made them, are in the results table of
``README.md``.

2. Pins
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

3. Operation
------------

3.1 Enable and clock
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
- A change of range lowers EN before RANGE and CLK change, and raises it only after a strobe has loaded
  the new range's DAC value.

SAMPLE is strobed for 1 us every 256 us.

3.2 Charge with EN low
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
     - 202.8 fF/V at tt (183.0 to 223.5 over the corners)
     - Extracted core, bench ``channel`` (``strobe_plus_ff``, ``strobe_minus_ff``), CI run of eaeffc6
   * - Charge out of ELEC at the first CLK periods after a power-up with CLK stopped (tt, 3.3 V)
     - 0.33 pC
     - Schematic, review case V2 of ``doc/design_review.rst``
   * - Leakage onto N with CLK stopped, worst over ELEC within VREF +-0.3 V (ff, 3.6 V, 70 C)
     - 0.49 pA
     - Extracted quad and amplifier, bench ``n_leak``, ``signoff sim signoff/gs_channel.toml n_leak``
   * - Stopped-clock time before 260 fC has leaked onto N (ff, 3.6 V, 70 C)
     - 0.53 s
     - Extracted quad and amplifier, bench ``n_leak``, ``signoff sim signoff/gs_channel.toml n_leak``

3.3 Electrode load
~~~~~~~~~~~~~~~~~~

ELEC must carry more capacitance than N. With a purely resistive load the bridged quad shows the
difference as its load capacitance, and a negative difference is unstable. While the channel runs, the
switched plates of C and D visit ELEC as those of A and B visit N, and ELEC carries 62 fF more than N at
every corner (``elec_net_load_ff`` of bench ``loop_dt`` on the extracted core, CI run of eaeffc6). While
EN is low, N still carries the switched plate of A or B and ELEC carries none, so the electrode must add
at least 160 fF of its own (the 222 fF plate at ss_cold less those 62 fF). The double layer of any
electrode in use (100 pF in the Randles cell of the benches) covers both.

4. Error budget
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

5. Block budgets
----------------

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

6. Layout
---------

The Howland amplifier, the capacitor quad and the non-overlap generator are drawn by the klayout.db
scripts in ``layout/`` from the PDK's PCells, and every bench of ``signoff/gs_channel.toml`` simulates
their extraction (capacitance only). The other blocks are still simulated from their schematics. Each
drawn block passes KLayout's DRC and netgen's LVS in its own configuration, which also holds one row on
the block alone. The table gives the blocks and the figures of ``signoff run`` on each configuration in
the CI run of eaeffc6 named in ``README.md``.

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
