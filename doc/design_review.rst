.. ---------------------------------------------------------------------------------------------------
.. design_review.rst   Review findings and their coverage
.. ---------------------------------------------------------------------------------------------------

Design review of the channel plan
=================================

1. Findings of the plan review
------------------------------

The plan was reviewed against the specification and the locked limits before design work started. The
figures in the failing cases were worked by hand from the plan and the PDK's model files, with no
simulation. The table lists each finding, the fix taken into the plan, and the run or test of this project that covers it.
A run named here is a bench of ``signoff/gs_channel.toml``, and a test is a pytest file in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop map loaded ELEC with the compliance resistor. The quad shows Cp(ELEC) - Cp(N) as load
       capacitance, so 100 fF with 30 GOhm at 500 Hz gives a pole of 0.51, and a negative difference is
       unstable.
     - Serious
     - Poles and settling are taken with ELEC held at VREF. The resistor cases and the net ELEC
       capacitance are printed under their own names.
     - Bench ``loop_dt`` (``pole_hi_300k``, ``pole_lo_30g``, ``elec_net_load_ff``), tests
       ``test_loop_dt.py`` (deadbeat map, unstable map, the 0.51 pole)
   * - S2
     - A Tian probe in the feedback wire leaves the shield loop closed, so its margin is no stability
       test.
     - Serious
     - Probes sit at the amplifier output pin before the net fans out. The guard drives 20 pF to VSSA and
       5 pF to an ELEC that sits behind the electrode.
     - Benches ``hamp_ac`` and ``guard_ac``. The overshoot of a step stands beside each margin: rows
       ``step_inbuf``, ``step_guard`` and ``step_rbk`` in the AC benches, and ``step_hamp`` (bench
       ``hamp_step``) for the Howland loop.
   * - S3
     - Rout printed with its sign fails a well-matched sample, and a zero current step divides by zero.
     - Serious
     - ``rout_mohm`` is abs(delta V(ELEC)) / abs(delta I) over the same periods, capped at 1e6 MOhm, with
       ``rout_sign`` printed apart.
     - Tests ``test_trim.py`` (+25 and -25 MOhm in both orders, delta I = 0, ELEC that does not move)
   * - S4
     - The Rout budget left out the outer and inner position classes of the capacitor row and the
       amplifier's unsettled residue.
     - Serious
     - Epsilon is budgeted at 1.25 %, with two 100 fF units an arm in a common-centroid array, and the
       amplifier crosses over at 30 MHz at feedback 0.3.
     - Bench ``hr_rout`` with 20 mismatch samples on the extracted quad. Bench ``scquad_arms`` of
       ``signoff/gs_scquad.toml`` takes each arm's switched charge per period with its top-plate wiring
       (``c_arm_a_ff`` to ``c_arm_d_ff``) and holds ``epsilon_pct`` to 1.25 % (row ``scquad_epsilon``).
       Bench ``loop_dt`` prints its AC reading of the arms (``cap_ac_a_ff`` to ``cap_ac_d_ff``,
       ``epsilon_ac_pct``) and the settling residue.
   * - S5
     - HOLD sits near 0 V after the supply ramp, so a running clock drives -3 uA and pulls ELEC out of
       compliance.
     - Serious
     - Pin EN holds both phases off until the first SAMPLE strobe.
     - Bench ``channel`` prints ``ramp_current_ua`` and ``ramp_elec_mv`` from the ramp to the first strobe,
       a window that holds the start of CLK since the strobe has its lead (design note 26).
       Bench ``ctrl_tb`` checks that no EN rises before its channel's first strobe has ended.
   * - S6
     - Signed figures passed one-sided rows, and a failed trim deck had no defined output.
     - Serious
     - Every figure of a one-sided row is a magnitude, and a trim or loop command prints nothing and exits
       1 when any deck fails.
     - Tests ``test_trim.py``, ``test_channel_sim.py``, ``test_tian_pm.py`` (both signs, missing and garbled
       input, a failed deck)
   * - M1
     - Frozen switches leave N with no DC path in the AC bench.
     - Minor
     - ``hamp_ac`` alone adds 100 GOhm from N to VREF and from N to VO.
     - Bench ``hamp_ac``
   * - M2
     - A minimum transmission gate reaches 17 kOhm at ss, 0 C and 3.0 V.
     - Minor
     - Single gates of twice minimum width (NMOS 0.6 um, PMOS 1.2 um).
     - Bench ``hr_trim`` at ``ss_cold``
   * - M3
     - The model's Rout term had the wrong sign.
     - Minor
     - I = G * dV + I0 - (V(ELEC) - VREF) / Rout.
     - ``model/gs_channel.sv``, test ``test_model_current_falls_as_elec_rises`` in
       ``tests/test_model_bench.py``
   * - M4
     - The droop could count the pedestal, and default reltol on a floating node is 2 mV.
     - Minor
     - Droop is taken from 100 ns after SAMPLE falls with reltol 1e-5, the pedestal printed apart.
     - Bench ``hold``
   * - M5
     - ``hamp_ac`` left out the low-range bias.
     - Minor
     - ``hamp_ac`` takes the worst of both bias levels.
     - Bench ``hamp_ac``
   * - M6
     - The Rout point draws 160 fC from VIN against a 100 fC budget.
     - Minor
     - gs_inbuf settles 160 fC to 0.1 % in 40 ns.
     - Bench ``hr_rout``
   * - M7
     - At ss and 3.0 V the +0.5 V input turns off one input pair of gs_inbuf, so the offset step is not
       trimmed.
     - Minor
     - Pair changeover outside 1.0 to 2.0 V at 3.0 V, and both amplifier offsets in the 2 % budget.
     - Bench ``hr_trim`` at ``ss_cold``
   * - M8
     - The NMOS pair of gs_hamp keeps 50 to 100 mV above its input floor at ELEC = 1.2 V, ss, 0 C.
     - Minor
     - Risk kept, with a single-device tail.
     - Crossing runs (``make crossings``, ``doc/crossings.rst``), row ``hamp_floor``: above 95 dB of open-loop
       gain at every crossing.

2. Findings of the second review
--------------------------------

A second reading of the plan and the specification found two more cases. Neither was simulated by the
review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A change from the low to the high range keeps the old low-range HOLD with EN high, so the pump
       drives +200 nA of the wrong sign for up to 255 us (51 pC into the electrode).
     - Serious
     - The controller lowers EN before every range change and raises it only after a SAMPLE strobe has
       loaded the new range's DAC value.
     - Bench ``ctrl_tb`` (row ``ctrl_bench``) checks at every change of N and range that EN falls
       before CLK and RANGE change and rises only after a strobe that started after the change. The
       planted fault ``ctrl_en_before_strobe`` drops that wait and is caught there.
   * - R2
     - A current bench that keeps SAMPLE high hides the pedestal, which bends HOLD by up to 5 mV (1 % of
       full scale).
     - Serious
     - Every current bench applies its input at DAC, strobes SAMPLE for 1 us every 256 us and measures the
       current in hold. Pedestal drift joins the 2 % error budget.
     - ``scripts/channel_sim.py`` (benches ``hr_trim``, ``hr_linearity``, ``hr_rout``, ``lr_trim``,
       ``lr100_trim``) and test ``test_channel_sim.py`` (strobes every 256 us, windows in hold)

3. Findings of the review of the first channel
----------------------------------------------

The netlists and the channel waveforms of the first landed channel were read, and held-out cases were
simulated on the schematic with ``signoff sim``. The table lists each finding with the fix that was built
and the run that covers it. A run named here is a bench of ``signoff/gs_channel.toml`` unless it names
another configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - EN rose while the top plates of the quad floated from the supply ramp. The first phase shared their
       charge with N and ELEC, so VO sat at a rail for 150 ns at 10 MHz and for a whole 2 ms period at
       500 Hz, where the first two periods moved -13 fC and +37 fC for +20 fC.
     - Serious
     - Arms A and B follow CLK whatever EN is, and arms C and D have gate lines of their own. While EN is
       low C rests on VIN and D on VO, and both start with a full P1 at the first CLK rise after a low half
       period with EN high. With CLK stopped, A and B rest in the phase of CLK's level, which differs from
       the plan (A on VREF and B on VO). No static logic can tell a stopped clock from a running one, so
       the datasheet asks for CLK to run while EN is low.
     - Benches ``channel`` and ``channel_lr``, both signs: rows ``en_park_low``, ``en_park_high``,
       ``en_rail``, ``en_first`` and their ``_lr`` twins. Bench ``nol_gap`` in ``signoff/gs_nol.toml``
       for the gaps of all three line pairs.
   * - D2
     - EN low is not off. The bridges form a live capacitive Howland pump, so a HOLD step moves
       C_bridge * dV(HOLD) into ELEC.
     - Serious
     - The datasheet gives the displaced charge per volt of HOLD step and says that only switched charge
       stops while EN is low.
     - Bench ``channel`` (``strobe_plus_ff``, ``strobe_minus_ff``) and ``channel_lr`` (``strobe_ff``)
   * - D3
     - CI took 29.4 minutes with schematics only, and the extracted core lengthens every run.
     - Minor
     - A strobed input settles five periods where it settled ten (``loop_dt`` shows four, and the nine
       currents of ``hr_linearity`` at tt moved by at most 0.05 nA). A step of the electrode's far end
       keeps ten, because five left 1.6 nA. The trim decks ramp the supplies in 0.5 us where they took
       2 us. The drawn blocks' configurations run beside the channel's, on three cores each.
     - Time of ``.ci/run`` on a clean clone, recorded in ``README.md``: 62 minutes then, over the 30-minute
       aim. Since finding L2 it takes 19.5 minutes on eight cores and 63.6 minutes pinned to two (design
       note 36)
   * - D4
     - ``benches/hamp_ac.spice`` pasted one 30-line case twelve times.
     - Minor
     - One bench subcircuit (``benches/howland_case.spice``), instantiated once per case, shared with
       ``hamp_step``. ``inbuf_ac`` and ``rbk_ac`` write their case once too.
     - Bench ``hamp_ac``. With the cells of commit 4d23521 the pasted deck and the one with the case
       subcircuit gave the same twelve margins to 0.01 deg at tt (ngspice runs of both decks with the
       PDK's tt models, outside signoff).
   * - D5
     - The first repair proposed for D1, P1 held closed while EN is low, parks B's top plate on N. N holds
       no charge after the ramp, so VO needs VREF * (2 + Cp/C) and sits at the rail.
     - Serious
     - No switched plate parks on N or ELEC while EN is low, as in D1.
     - Bench ``channel`` and ``channel_lr``, rows ``en_park_low`` and ``en_park_high`` with their ``_lr``
       twins
   * - D6
     - In a park with every arm still, N floats and its leakage moves VO at I/200 fF. Past about 260 fC
       of leaked charge the excess reaches ELEC in the first periods after EN.
     - Minor
     - A and B keep switching whenever CLK runs. With CLK stopped the idle time is bounded by the leakage
       onto N.
     - Bench ``n_leak`` (``leak_n_fa``, ``idle_s``) and row ``n_idle``, worst at ``ff_hot``

4. Findings of the review of the EN-low park
--------------------------------------------

The repair of D1 differs from the plan in one state. With EN low and CLK stopped, the plan parks A on
VREF and B on VO, while the circuit as built leaves A and B in the phase of CLK's level. The repair was
therefore reviewed once more, apart from its design: cases were worked by hand and held-out decks were
simulated on the schematic at tt. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - While EN is low, N carries the 200 fF plate of A or B and ELEC carries none, so ELEC has 137 fF
       less than N. With only 30 GOhm on ELEC and CLK at 500 Hz, VO ran to the rails and ELEC left the
       compliance.
     - Minor
     - The datasheet gives the least ELEC capacitance of the parked state apart from that of the running
       state. The electrode's double layer covers both.
     - ``doc/datasheet.rst`` section 3.3, from ``elec_net_load_ff`` of bench ``loop_dt``. No bench runs
       the parked quad with a purely resistive load.
   * - V2
     - With CLK stopped through the supply ramp, VO sat at VDDA, and the first CLK periods then moved
       -0.33 pC into ELEC with EN low. VO settled after two periods at 10 MHz.
     - Minor
     - The datasheet asks for two running CLK periods before EN and gives the charge of a CLK restart.
     - ``doc/datasheet.rst`` section 3. No bench of the project stops CLK through the ramp.
   * - V3
     - EN falling 4.5 to 5.5 ns after a CLK fall (arm C) or 3.0 to 4.5 ns after a CLK rise (arm D) turned
       the parked switch on while the other switch of the arm was still on, by 36 to 66 ps at the
       half-supply crossings. The gap delay hid a line that had just turned on from the other line.
     - Minor
     - The last stage of each gap delay is a NOR of the delayed off detect and the line's own command (the
       predriver output), so a line that is told to turn on blocks the other at once, even when EN cuts
       it short, and the delay only stretches the release.
     - Bench ``nol_gap`` in ``signoff/gs_nol.toml``, row ``en_fall_overlap``, and in the crossing runs.
       EN falls 2 to 7 ns after each CLK edge.
   * - V4
     - The stopped-clock leakage onto N was taken with ELEC at VREF only. With ELEC at VREF - 0.3 V it is
       1.06 pA at ff, 3.6 V and 70 C, which halves the idle time to 0.25 s.
     - Minor
     - ``n_leak`` sweeps ELEC over the compliance with VO at 2 ELEC - VREF and CLK stopped at both levels,
       and prints the worst.
     - Bench ``n_leak`` and row ``n_idle``. On the extracted quad the worst is 0.49 pA and 0.53 s at
       ``ff_hot``, because the drawn switches carry less junction area than the schematic's defaults.
   * - V5
     - gs_nol drew 31.4 uA at 10 MHz and 3.3 V against its 30 uA budget.
     - Minor
     - The budget is 35 uA with the interlock of V3. The channel's power row keeps its margin.
     - Bench ``power`` at tt

The review found sound: EN rising at any point of the CLK period (the first P1 of C and D is always
full), EN falling outside the V3 windows, the absence of any path from VIN or VO to N or ELEC across arms,
VO's shift from leakage with CLK running (10 to 53 mV, the same before and after EN), and the
synchronizer, which clears from EN alone. Not checked by the review: the V3 windows at the ff corners,
the 100 Hz range, a 500 Hz restart after a stopped clock, charge injection differences between the line
pairs, mismatch and the extracted layout.

5. Findings of the review of the landed array
---------------------------------------------

The netlists of the array, its benches and the sign-off's settings were read, and decks of the
sign-off run were rerun alone on one core with an integrator beside each ammeter. The table lists the
findings that concern every charge and the sign-off's size, with the fix that was built and the runs
that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every charge was taken with ``meas tran ... integ``, the trapezoid of the current at the solver's
       time points. On an hr_trim corner deck at tt it read 1.00705, 1.01174, 1.01307 and 1.01479 uA at
       reltol 1e-3, 3e-4, 1e-4 and 3e-5, while an integrator on the ammeter read 1.01851 to 1.01862 uA. An
       hr_rout sample read 0.13 nA of current difference where the charge gave 1.62 nA, so the untrimmed
       figures read 0.5 to 1.7 % low and the step-control studies judged the measurement.
     - Serious
     - Every charge of a switched circuit comes from an integrator in the deck (a current-controlled
       source into a capacitor on a node of its own, read at the window's ends). Every setting was judged
       again against the row's limit (design notes 35 and 36).
     - Test ``test_charge.py`` (a switched capacitor of plain elements within 0.05 % at reltol 1e-3, a
       deck without the integrator fails). Every row in ``.ci/run``, and the comparison tables of design
       notes 35 and 36
   * - L2
     - The sign-off used 244 CPU-minutes, and ``.ci/run`` pinned to two cores took 126 minutes, past the
       120 minutes at which CI is stopped.
     - Serious
     - The point decks of all three ranges run at reltol 1e-3 with shorter windows, and a deck that
       stops runs again at 1e-4. The high range, ``power`` and the array cap the step at 2 ns.
       ``channel`` runs at 6e-4, ``channel_lr`` and ``dac_line`` at 3e-4, ``scquad_arms`` at a 0.5 ns
       step and ``nol_gap`` at reltol 1e-3 with a 2 ns step cap. ``hamp_ac`` and ``hamp_step`` go to
       gmin stepping at once, and the planted fault ``quad_on_hold`` is caught by the model bench, whose
       three corners now cost less than one channel run (design notes 35 and 36).
     - Time and CPU time of ``.ci/run`` of 8c1f0aa on a clean clone, 1173 s and 144.6 CPU-minutes on
       eight cores, 3817 s and 126.0 CPU-minutes pinned to two, in ``README.md`` and design note 36

6. Findings of the review of the array's netlists and benches
--------------------------------------------------------------

The array's netlists, benches and documents were read again after the charge was taken from the
integrator. The table lists each finding with the fix that was built and the run or test that covers it.
A run of ``.ci/run`` means the CI runs named in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Bench ``array`` tied VSSA of the array and of the lone channel to the ideal ground, so the edge
       currents of eight channels and of their clock buffers returned through no wiring, and ELEC sat at
       VREF + 0.2 V, where arm A carries less than at the top of the compliance.
     - Serious
     - Each side's VSSA through its own 1 Ohm, the counter electrodes 0.1 V above VREF. The effect then
       read +0.54 %: the bounce of VSSA under eight gs_nol reached VIN through the hold capacitor's
       bottom plate and gs_inbuf. 3 pF from VIN to VREF in gs_channel holds VIN to VREF above the
       buffer's bandwidth, and the 25 pF a channel stays (design note 38).
     - Row ``array_effect`` in ``.ci/run`` at tt, ``make array_corners`` at ss_cold and ff_hot
       (datasheet section 12.4), and the table of design note 38
   * - A2
     - The noise rows left out the amplifiers' wideband noise that the arms fold into the band. With it
       the 100 Hz row read 5.33 fA at ff_hot against 5 fA.
     - Serious
     - Every noise row takes the folded part. 3 pF of MIM from VIN to VREF in gs_channel narrows the
       noise bandwidth of gs_inbuf (design note 37).
     - Rows ``noise_hr``, ``noise_lr`` and ``noise_lr100`` in ``.ci/run`` at every corner (4.76 fA at
       ff_hot); test ``test_noise_bench.py`` (folded part of white spectra against its known value)
   * - A3
     - gs_rbkmux with VDDA up and VDDD down: neither pull-down of a level shifter conducts, so a latch
       could settle selected, and the eight gs_rbk outputs were then tied through their gates. All
       eight NMOS halves conducted after a VDDA ramp at every corner.
     - Serious
     - A weak PMOS from VDDA to sel_b with its gate on VDDD and an NMOS from sel to VSSA with its gate
       on sel_b make the deselected state the only stable one without VDDD.
     - Rows ``rbk_mux_vddd_off`` (VDDA ramp with VDDD and RSEL at 0 V) and ``rbk_mux_vddd_drop`` (VDDD
       falls under a selected gate), both 0 gates at every corner and crossing
   * - A4
     - gs_ctrl's parameter rules accepted CONVERT before RSEL rises (SLOT 640, LEAD 1, STROBE 1, GAP 3,
       CONVERT_LEAD 638) and a select window that never opens (GAP 320, CONVERT_LEAD 321).
     - Moderate
     - Rules ``GAP_CYCLES <= CONVERT_AT`` and ``2 * GAP_CYCLES < SLOT_CYCLES``, each stopping
       elaboration with its own message.
     - Test ``test_ctrl_rules.py``, which elaborates a refused set for every rule, both sets above
       among them, in Icarus and in Yosys, and the default and bench sets, which must elaborate
   * - A5
     - The datasheet (section 12.3) and design note 25 put the n-well on RBK under the line-side PMOS
       (XMGkQ), whose well is on VDDA. The well on RBK belongs to XMGkU.
     - Minor
     - Both texts corrected.
     - Read against ``cells/gs_rbkmux.spice``
   * - A6
     - ``rbk_mux_settle`` compared RBK with the selected buffer's own output, which moves with RBK when
       the 10 pF line kicks the buffer, so the two cancelled.
     - Moderate
     - RBK at CONVERT is compared with the buffer's output at the start of the slot, while both gates
       are off. The figure stays within 0.0003 mV at every corner, because the buffer recovers within
       3.2 us.
     - Row ``rbk_mux_settle``; test ``test_rbk_mux_bench.py`` (a buffer kicked with RBK must not
       cancel, worst slot in both orders)
   * - A7
     - ``make crossings`` held no bench of gs_ibdist or gs_rbkmux.
     - Moderate
     - Benches ``ibdist`` and ``rbk_mux`` with the channel's limits in
       ``signoff/crossings/crossings.toml``. Both blocks meet every row at the four crossings.
     - ``make crossings``, recorded in ``doc/crossings.rst`` sections 3 and 4
