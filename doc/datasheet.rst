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
     - Low holds both phases off, so no charge moves
   * - CLK
     - 1.2 V logic
     - Switched-capacitor clock, 1 to 10 MHz or 500 Hz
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

EN must stay low after power-up until the first SAMPLE strobe has loaded HOLD, because HOLD is undefined
before it and a running clock would drive up to -3 uA. SAMPLE is strobed for 1 us every 256 us. A change
of range must lower EN before RANGE and CLK change, and raise it only after a strobe has loaded the new
range's DAC value.

ELEC must carry more capacitance than N. With a purely resistive load the bridged quad shows the
difference as its load capacitance, and a negative difference is unstable. The electrode's double layer
covers this in use. The schematic shows 63 fF more at ELEC than at N at every corner (``elec_net_load_ff``
of bench ``loop_dt`` in the CI run of commit 8cf7e41).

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
     - 30
   * - Total
     - 880
