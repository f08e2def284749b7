.. ---------------------------------------------------------------------------------------------------
.. design_notes.rst   Design failures met on the way
.. ---------------------------------------------------------------------------------------------------

Design notes
============

Each entry gives a failure met while the channel was built, its cause and the fix.

1. Loop map: no operating point with every switch open
------------------------------------------------------

The capacitance run of ``loop_dt`` in the gap state stopped with NaN node voltages. With both phases low
the four top plates of the quad connect only to capacitors and off switches, so the operating point is
singular. The capacitance decks now set ``rshunt=1e13``. At the 100 kHz probe frequency 10 TOhm is
eight decades below the admittance of the nodes, so the measured capacitances do not move.

2. Channel decks: no operating point with EN low
------------------------------------------------

The first trim decks started from a static operating point with the supplies on and EN low. Newton failed
because the quad's top plates and the held HOLD node have no DC path, and the transient fallback stopped
with "timestep too small". Every channel deck now starts from a 2 us supply ramp, from which the
operating point at zero volts is trivial. DAC and the electrode's far end follow VDDA/2 through
controlled sources, so neither forward-biases a junction of an unpowered block. The double layer is given
its charge by ``.ic``, raised by exp(t/(Rct Cdl)) for the time it discharges before EN rises.

3. Hold bench: false droop after a failed operating point
---------------------------------------------------------

With SAMPLE low at the start, HOLD floated and the operating point failed. The transient fallback left a
false conductance of about 2 pS on HOLD, which read as a droop of 1.76 mV (about 8 pA) in the hold bench at
tt and 70 C on the schematic. The hold bench now starts with SAMPLE high, so HOLD is driven at the
operating point, and the droop of the same bench is 0.005 mV (CI run of commit 8cf7e41).

4. Non-overlap generator: NaN operating point at ff and 0 C
-----------------------------------------------------------

The first gs_nol used NOR gates. Their series PMOS have an inner source node that starts at 0 V against a
well at VDDA, and at ff and 0 C the operating point went to NaN. The logic was rebuilt from NAND gates,
whose series devices are NMOS in the substrate.

5. Howland amplifier AC bench: operating point of the frozen quad
-----------------------------------------------------------------

With the switches frozen, N is held only by the 100 GOhm resistors of the bench, and in the gap state the
top plates float. Newton did not converge, and the transient fallback left N with a charge that railed VO.
``hamp_ac`` adds, for each case, 1 MOhm behind 1e15 H from N to VREF and to VO, and ``rshunt=1e12``. Both
fix only the DC point, since the inductors are open and 1 TOhm is ten times the bench resistors from 1 Hz
up.

6. Readback buffer: offset step at the pair changeover
------------------------------------------------------

The first gs_rbk showed a step of about 430 uV in its input offset where the PMOS pair hands over to the
NMOS pair, in a DC sweep of the buffer alone at tt on the schematic. That is close to the 0.5 mV budget of
the trimmed readback error. The summing stage's
devices were near the edge of saturation as the pair currents traded places. Biasing the summing
stage's sources at 0.5 V and its sinks at 0.37 V, with a replica floating source in the mirror branch,
cut the step to about 50 uV with nominal devices in the same sweep. The trimmed readback error of bench
``rbk_trim`` is now at most 0.108 mV (CI run of commit 8cf7e41).

7. Low-range decks: a million time steps
----------------------------------------

The first low-range trim deck ran for more than 15 minutes without finishing. ngspice caps its step at the
print step when no maximum step is given, and the deck asked for a 10 ns print step over 14 ms. The
low-range decks now give a print step of a thousandth of a period and a maximum step of a fiftieth, with
breakpoints at every clock and SAMPLE edge.

8. Enable: floating top plates rail VO after EN
-----------------------------------------------

In the first channel gs_nol held both phases off while EN was low, so the four top plates floated from the
supply ramp on. The first phase after EN shared their arbitrary charge with N and ELEC. VO sat at a rail for
150 ns at 10 MHz and for a whole 2 ms period at 500 Hz, where the first two periods moved -13 fC and
+37 fC instead of +20 fC. Holding P1 closed while EN is low fails too, because it parks B's top plate on N,
which has no DC path. Arms A and B now follow CLK whatever EN is, which keeps N on its switched-capacitor
path, and arms C and D have gate lines of their own. While EN is low C rests on VIN and D on VO, and both
start with a full P1 at the first CLK rise after a low half period with EN high. In bench ``channel`` at
tt on the schematic (``signoff sim signoff/gs_channel.toml channel --corner tt``) VO stays at 1.65 and
1.67 V before EN, never comes within 0.2 V of a rail after it, and the first two periods move 102.21 and
102.07 fC against 102.07 fC settled (-102.21 and -101.95 fC against -101.96 fC).

9. Enable: VO at a rail before the first full CLK period at 500 Hz
------------------------------------------------------------------

The first low-range enable bench raised EN 1.2 us after the supply ramp, while CLK was still in its first
high half period. The top plates of A and B hold no charge after the ramp, and until they have switched
through both phases N holds only the ramp's charge, so VO sat at 3.27 V before EN and within 0.2 V of the
rail for 2.0 ms after it. No switched charge reached ELEC, since C and D were parked. EN must therefore
rise no earlier than one full CLK period after the supplies and CLK are up, and the bench raises it at
2.01 ms. VO then sits at 1.64 and 1.65 V before EN and the first two periods move 20.02 and 20.02 fC
(-20.59 and -20.55 fC), in ``signoff sim signoff/gs_channel.toml channel_lr --corner tt`` with the
extracted gs_hamp and the other blocks on the schematic.

10. Howland step: the first time step fails with the DC aid
-----------------------------------------------------------

The step response of the frozen Howland loop reuses the DC aid of ``hamp_ac`` (1 MOhm behind 1e15 H from
N to VREF and to VO). The transient stopped at its first time point with "timestep too small" at 1e15 H
and at 100 H. ``hamp_step`` alters both inductors to 10 H before the transient. After the step VO - N
equals N - VREF, so the two paths carry equal and opposite currents and N keeps its charge. At 1 H the
drift of the paths read as a 20 % overshoot.

11. Non-overlap bench: no operating point for the latches
---------------------------------------------------------

``nol_gap`` drives gs_nol alone. Its first version started from a static operating point, which failed in
gmin and source stepping because the synchronizer's latches have no unique DC state. The bench now ramps
both supplies over 100 ns from zero and starts with ``uic``, as the channel decks do.

12. Drawn quad: untrimmed gain past the typical limit
-----------------------------------------------------

With the first drawn quad in the channel, bench ``channel`` at tt read an untrimmed gain error of
+5.49 %, past the +-5 % of row ``function_tt`` (``signoff sim signoff/gs_channel.toml channel --corner tt``
with gs_hamp, gs_scquad and gs_nol extracted). Each arm's top-plate wiring added about 8.8 fF to its
switched capacitance (212.1 fF extracted against 203.3 fF on the schematic, bench ``scquad_arms``). The
switched units were reduced from 8.11 to 7.93 um square, which brings each arm with its wiring to 203.5 fF,
equal to its bridge, and the same bench then read +1.21 %.

13. Loop map: a false epsilon from the AC reading of the drawn arms
-------------------------------------------------------------------

On the extracted quad ``loop_dt`` printed epsilon of -1.32 % at tt, past the 1.25 % budget, while the
charge per period of bench ``scquad_arms`` gave 0.03 % and ``hr_rout`` read 400 MOhm, which needs an
epsilon near 0.13 %. The AC reading takes a switched capacitance as the capacitance of N or ELEC with
the arm's switch closed less that with every switch open. With the switch open, the top plate's coupling
to that node still counts, so the difference loses it, and the drawn arms couple differently. The loop
map keeps the AC reading, which is the capacitance that N and ELEC present, and prints its figures as
``cap_ac_a_ff`` to ``cap_ac_d_ff`` and ``epsilon_ac_pct``. Epsilon is judged by ``scquad_arms``.

14. Enable: both switches of an arm on while EN falls
-----------------------------------------------------

A review of the EN-low park found that EN falling 4.5 to 5.5 ns after a CLK fall, or 3.0 to 4.5 ns after a
CLK rise, turned the parked switch of arm C or D on while the other switch of the arm was still on. The
gap delay of each line hid a line that had just turned on from the other line for the length of the delay.
``nol_gap`` now drops EN twelve times, 2 to 7 ns after each CLK edge, and prints the highest drive of both
switches of a pair at once (``overlap_v``), which read 1.35 V on the schematic at tt.

The first repair made the last inverter of every gap delay a NOR with the line's off detect. It read
0.01 V at tt, but 1.07 V at the crossing of slow transistors with fast passives (``make crossings``): EN
falling 3 ns after a CLK rise cut PD1 short before its line crossed the detect threshold, so the detect
never saw it and PD2 turned on under the runt. The NOR now takes the line's own command (the predriver
output) in place of the off detect, so a line that is told to turn on blocks the other before it moves.
The same bench then read 0.13 V at tt and 0.15 V at that crossing on the schematic (ngspice runs of the
bench deck with the PDK's models, outside signoff), and 0.11 V at most over tt, ss_cold and ff_hot on
the extracted layout (``signoff sim signoff/gs_nol.toml nol_gap``).

15. Channel bench: XSPICE tightens the time step
------------------------------------------------

Once the channel bench took SAMPLE, EN, CLK and RANGE from gs_ctrl through d_cosim, the untrimmed gain at
tt read 1.51 % against the 1.12 % of the PWL deck. ngspice sets trtol to 1 (from 7) whenever a deck holds
XSPICE devices, and the PWL deck with ``trtol=1`` added gave 1.50 % on the same netlists, so the
controller itself moves the gain by about 0.01 %. The bench first kept the tighter step, which made it
about twice as slow (17 to 21 minutes a corner). It now sets ``xtrtol=7`` (note 20), the step control of
every other channel bench, and reads 1.14 % at tt. The difference of about 0.4 % between the two step
controls is the numerical uncertainty of an untrimmed gain, and trimming removes it.

16. Channel bench: CLK start inside the first strobe window
-----------------------------------------------------------

Under gs_ctrl, CLK starts one master cycle after channel 0's first strobe begins, so the window of
``strobe_plus_ff`` also holds the charge that arms A and B draw from ELEC when they first switch (about
-330 fC, with VO at the rail until then). It cannot be separated by moving the window, because HOLD is
still settling when CLK starts. ``strobe_minus_ff`` is the bridge charge per volt of a HOLD step, and the
datasheet quotes it alone.

17. Controller flow: clock-tree fanout
--------------------------------------

With CTS_BUF_DISTANCE at 100 the root buffer of the clock tree drove 16 buffers, past the Liberty fanout
limit of 8. The flow uses 50, with CTS_CLUSTER_SIZE 8. The first floorplan (160 um square) was 89 % full
and took 3 minutes, so the die is 190 um square.

18. Controller testbench: a hang on a stopped CLK
-------------------------------------------------

A version of gs_ctrl whose CLK was not reset made ``ctrl_tb`` wait forever for a CLK edge. Every wait on
a CLK edge in the testbench is now bounded by a count of master cycles, and a wait that runs out counts as
a named failure.

19. Model bench: ngspice failure at ss_cold
-------------------------------------------

The first run of the model bench at ss_cold stopped with a failed measure in its transistor deck of the
channel under gs_ctrl. The CLK period was read between the 1st and the 120th CLK rise, and the 120th
fell outside the shortened run. The period is now read between rises 20 and 100, with a test, and the
bench gave 0.31 % at ss_cold by hand and in the CI run recorded in ``README.md``.

20. Sign-off time: 67 minutes on 8 cores
----------------------------------------

``.ci/run`` took 67 minutes against the aim of 30. The run folders of that CI run gave each bench's time,
and single decks were timed again alone on this machine. A high-range channel run spends about 0.2 ns a
step, because every edge of gs_nol cuts the step, and about 10 ms a step on the 415 PSP devices. The
changes below keep every figure within its numerical spread.

* KLU in the high-range decks. The hr_trim deck at tt gave the same currents to five digits in 214 s
  against 251 s. In the low range the same deck took more than 1,180 s against 516 s, so the low range
  keeps the default solver. In ``scquad_arms`` KLU halved the run (54 s against 111 s) and moved the
  arms by up to 0.06 fF (0.03 %), which is that bench's numerical spread.
* CLK two periods before EN in the PWL decks and in ``power``. With EN low the quad is parked and CLK only
  toggles gs_nol's input stage. The hr_trim corner deck read 1.01309 uA both ways, in 76 s against 116 s.
* ``set xtrtol=7`` in the channel bench, which holds gs_ctrl through d_cosim. It took 658 s at tt alone
  against about 1,240 s in CI.
* Each point of the trim, linearity and model benches from its own power-up, a few runs at once. A new
  input strobed into a running loop cost twelve clocked periods, while the same strobe before EN costs
  little. Each high-range point starts with the double layer at its steady value, where the strung
  points had left ELEC drifting between them. hr_linearity at tt took 276 s against about 1,260 s and
  read 0.090 % against 0.137 %, because its +0.5 V point, which had followed eight others, now reads
  1.0135 uA against 1.0112 uA. lr_trim at ss_cold gave 0.097 % against 0.103 % with both signs in one
  run.
* The model bench drives the transistor channel with the PWL commands of the trim benches, and the model
  with the same sequence, instead of both under gs_ctrl, which waited 5 us for the controller's second
  strobe. It took 357 s at tt against 922 s, and model_agreement read 0.65 % against 0.64 % under gs_ctrl
  with the same step control. The controller's sequence stays in the channel bench and in ctrl_tb.

With these changes ``.ci/run`` took 3061 s (51 minutes) on a clean clone of 3e47db7, and every
configuration ended SIGNOFF PASS. The same benches on ed05d0d gave the same figures in 3823 s. The rows ran for 44 minutes and the faults for 7 more, of which
``quad_on_hold`` reruns the model bench at all three corners. lr100_trim was the last row to end. It
starts only after the 20 hr_rout samples, because signoff takes the jobs in the order of the locked rows,
and then runs for 16 minutes beside the other jobs.

Faster settings that move the figures were tried and not taken. With ``reltol=3e-4`` the hr_trim deck
ran in 174 s, but its currents moved by 0.12 % and 0.32 %. With ``reltol=1e-3`` it stopped with a time
step too small, and with ``method=trap`` the currents moved by 0.7 % and 3 %. In the low range, where the
steps gather at the strobes and the CLK edges (about 1,200 steps at each), ``chgtol=1e-16`` ran the
lr_trim deck in 350 s against 516 s and ``chgtol=1e-15`` in 240 s, with the +10 pA current 0.29 % and
0.36 % lower. The sign-off therefore held about 300 CPU-minutes, and the 30-minute aim stayed open in
``signoff/pending`` after the three recorded attempts (67, then 51 minutes, then the tolerances above).
Those settings were judged against the last digit of a current. Note 21 judges them against each row's
limit instead.

21. Sign-off time: settings judged against each row's limit
-----------------------------------------------------------

The 300 CPU-minutes of note 20 would take about 150 minutes on a two-core machine, past the 120 minutes
at which CI is stopped. A setting is now kept where it is faster and the figure of its row moves by less
than a tenth of the row's limit at one corner. Each comparison ran the present and the faster setting on
the same extracted netlists, the faster one through ``signoff sim`` from a copy of the tree with the
setting changed, or as the bench's own deck run by hand with ngspice. The times are the CPU time of one
ngspice run. They were taken with up to twelve runs sharing the eight cores, so they compare settings
within a row better than they give absolute figures. The table lists every comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 10 26 16 20 12

   * - Bench (row)
     - Corner
     - Present setting, faster setting
     - Time a deck
     - Figure, present and faster
     - Tenth of limit
   * - lr_trim (lr_error)
     - ss_cold
     - ``abstol=1e-13 chgtol=1e-17``, the defaults (1e-12, 1e-14)
     - 305 s, 105 s
     - 0.097 %, 0.298 %
     - 1 %, taken
   * - lr100_trim (fa500)
     - ss_cold
     - the same
     - 972 s, 337 s
     - 0.460 %, 1.242 %
     - 1 %, taken
   * - lr100_trim (fa500)
     - ss_cold
     - ``abstol=1e-13 chgtol=1e-16``
     - 741 s
     - 0.080 %
     - 1 %, slower than the defaults
   * - channel_lr (en_first_lr)
     - ss_cold
     - the same as lr_trim
     - 247 s, 88 s
     - 12.01 %, 10.77 %, VO before EN unchanged
     - 2 %, taken
   * - hr_trim (hr_error)
     - ss_cold
     - ``reltol=1e-4``, ``reltol=3e-4`` with 3 periods to settle and 2 measured (5 and 5)
     - 84 s, 46 s
     - 0.124 %, 0.149 %
     - 0.2 %, taken
   * - hr_linearity (hr_nonlin)
     - tt
     - the same
     - 84 s, 46 s
     - 0.090 %, 0.109 % (ss_cold 0.120 %, 0.092 %, ff_hot 0.043 %, 0.088 %)
     - 0.05 %, taken
   * - hr_trim, hr_linearity
     - ss_cold, tt
     - ``reltol=3e-4 trtol=14``, 3 and 2
     - 84 s, 43 s
     - 0.124 %, 0.181 %, and 0.090 %, 0.090 %
     - within, but two linearity points stopped at ss_cold and ff_hot
   * - hr_rout (hr_rout)
     - tt, nominal devices
     - ``reltol=3e-4 trtol=14``
     - 240 s, 137 s (30 periods)
     - 405 MOhm, 96 MOhm
     - 2 MOhm, not taken
   * - hr_rout (hr_rout)
     - tt, nominal devices
     - ``trtol=14``, a 5 ns maximum step, windows of 3 periods from the present run
     - 183 s, 209 s, 240 s (30 periods)
     - 405 MOhm, then 209, 356 and 417 MOhm
     - 2 MOhm, none taken
   * - model (model_agreement)
     - tt
     - 10 periods to settle and 20 measured, 5 and 5
     - 357 s, 177 s (bench)
     - 0.654 %, 0.660 %
     - 0.3 %, taken
   * - model (model_agreement)
     - tt
     - ``reltol=3e-4 trtol=14`` with 5 and 5
     - 159 s (bench)
     - 0.660 %, 1.160 %
     - 0.3 %, not taken
   * - channel (function_tt)
     - tt
     - ``reltol=1e-4``, ``reltol=3e-4``, both with ``xtrtol=7``
     - 658 s, 492 s
     - 1.141 %, 0.927 %, en_first 0.197 %, 0.183 %, VO before EN unchanged
     - 0.5 %, taken
   * - channel (function_tt)
     - tt
     - ``reltol=3e-4`` with ``xtrtol=14``
     - stopped at 2.76 us
     - time step too small at VREF
     - not taken
   * - power (power)
     - tt
     - ``reltol=1e-4``, ``reltol=3e-4 trtol=14``
     - 160 s, 105 s
     - 2.653 mW, 2.655 mW
     - 0.33 mW, taken
   * - nol_gap (nol_gap_min, nol_edge, en_fall_overlap)
     - tt
     - 0.1 ns maximum step, 0.5 ns (0.2 ns: 228 s, the same figures)
     - 289 s, 202 s
     - 3.576 ns, 3.575 ns; 0.2676 ns, 0.2674 ns; 0.1105 V, 0.1106 V
     - 0.2 ns, 0.1 ns, 0.03 V, taken
   * - scquad_arms (scquad_epsilon)
     - tt
     - ``reltol=1e-5``, ``reltol=1e-4``
     - 53 s, 50 s
     - 0.0052 %, 0.0027 %, arms 203.56 fF, 203.50 fF
     - 0.125 %, taken
   * - scquad_arms (scquad_epsilon)
     - tt
     - 0.05 ns maximum step, 0.1 ns (at reltol 1e-4)
     - 50 s, 10 s
     - 0.0027 %, 0.064 % (ss_cold 0.010 %, 0.031 %, ff_hot 0.007 %, 0.078 %), arms 203.50 fF, 203.0 fF
     - 0.125 %, taken
   * - scquad_arms (scquad_epsilon, model_agreement)
     - tt
     - 0.2 ns and 0.5 ns maximum step
     - 10 s, 3 s
     - 1.04 %, and 0.045 % with the arms 0.9 % low
     - not taken
   * - hamp_step (step_hamp)
     - tt
     - 0.1 ns maximum step, 0.5 ns
     - 131 s, 39 s (bench)
     - 2.356 %, 2.359 %
     - 1 %, taken
   * - hamp_ac (pm_hamp)
     - tt
     - 20 points a decade, 10
     - 92 s with other runs beside it, 69 s
     - 71.78 deg, 71.72 deg
     - 6 deg, taken

The output resistance cannot take a looser step control. Its figure is the difference of two currents of
about 1 uA that differ by 1.5 nA at nominal devices and 5.7 nA at the worst sample, and every setting
that was tried moved that difference by 0.2 nA or more. Per-period charges of the nominal deck show
that the loop needs eight periods after the far end's step to come within 0.1 nA, so the ten periods
stay. hr_rout already ran both electrode levels of a sample from one power-up, so its deck is unchanged.
Windows of three periods moved the current difference of the nominal deck by 0.04 nA, which looked safe at the worst
sample, but the full run of 65a23ee read 108.07 MOhm against 105.81 MOhm over the 20 samples, past a
tenth of the limit, so hr_rout keeps windows of five periods. Its 20 samples are about 50 of the
sign-off's CPU-minutes.

The arms' 0.1 ns step lowers the switched capacitance that the model takes from ``scquad_arms`` by
0.25 %, which moved model_agreement from 0.660 % to 0.392 % at tt in the same run. At ss_cold it read
0.437 % against 0.754 % and at ff_hot 0.084 % against 0.573 %, both comparisons across the two changes
of the model bench together.

The pair ``reltol=3e-4 trtol=14`` met both rules where it was compared, but in the first full run two of
the nine linearity points stopped with a time step too small at VREF, at ss_cold and at ff_hot, so
hr_nonlin had no value there. ``reltol=3e-4`` with the default ``trtol`` ran every point at all three
corners and is the setting taken. The same pair with ``chgtol=1e-13``, and the channel bench with
``xtrtol=14``, stopped the same way.

The model's figure follows the transistor gain itself, which ``reltol=3e-4`` moves by 0.5 %, so the
model keeps ``reltol=1e-4``. It now runs the point decks of hr_trim (five periods to settle and five
measured), with the double layer discharged at the start as in the model's electrode. The trim and
linearity figures take a common shift of every current out, which is why they take the looser setting,
and why their currents no longer read the same as those of hr_rout or the records.

Alone on a deck of hr_trim at tt the single settings read as below (present setting 86 s, 1.01351 uA).
``reltol=3e-4`` with ``chgtol=1e-13`` stopped with a time step too small at VREF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Setting
     - Time
     - Current
   * - ``reltol=3e-4``
     - 67 s
     - 1.01233 uA
   * - ``trtol=14``
     - 78 s
     - 1.01289 uA
   * - ``chgtol=1e-13``
     - 62 s
     - 1.00912 uA
   * - ``chgtol=4e-14``
     - 63 s
     - 1.01213 uA
   * - ``chgtol=1e-13 trtol=14``
     - 46 s
     - 1.00494 uA
   * - ``reltol=3e-4 trtol=14``
     - 54 s
     - 1.01009 uA
   * - 5 ns maximum step
     - 93 s
     - 1.01194 uA

In the low range the defaults move the raw currents more than the figures. The +10 pA corner current
at ss_cold reads 10.942 pA against 11.023 pA, and at 100 Hz the trim run's half difference reads
537.8 fA against 558.5 fA and its common part 81 fA against 17 fA. The trim takes both out, and the
rows judge the trimmed error.

22. Noise bench: gain of the frozen loop and the bench's own resistors
----------------------------------------------------------------------

The first noise bench checked that the frozen Howland case gains 2 from the amplifier's input to VO, as
the clocked loop does. It read 3.2 down to 1 mHz, because the closed switch hangs the plate of arm A or B
on N. The source sits in series with the + input, so its input-referred density is unaffected, and the
check now accepts 1.8 to 4. The bench resistors of ``howland_case.spice`` (the 100 GOhm path on N, the DC
aid, the 100 MOhm bias stand-in, Rvref and Rvin) made noise of their own, and at 500 Hz an arm is
10 GOhm, so the 100 GOhm pair was not negligible. They carry ``noisy=0``, which leaves AC and transient
results as they were. ngspice leaves the totals plot current after ``noise``, so the spectra were missing
until ``setplot previous`` came before ``wrdata``. The first band integration took the trapezoid of S f
over ln f, exact only for a 1/f density, and read 16 % high on a white one in its test. Each piece is
now integrated exactly as a power law. The first estimate of the folded noise read 44 fA at 500 Hz,
because it integrated the input-referred density up to 1 GHz, where it rises as the loop gain falls.
It now takes the output density above half the clock divided by the low-frequency gain.

23. Electrode record: start of a small double layer
---------------------------------------------------

The point decks start the double layer at its steady value times exp(t/tau), because it discharges
through Rct until EN. With 1 pF, tau is 0.2 us against the 1.7 us to EN, and the start came to about
980 V. A double layer whose tau is shorter than the time to EN now starts at its steady value, and a
deck without one gives ``dl`` no initial value. With 10 pF, ELEC still sits 117 mV high at EN, because
GUARD charges its 20 pF slowly after the supply ramp and pushes several pC through the 5 pF shield into
ELEC. That start-up is part of the 0.6 % of the 10 pF load and is left in the record, because an
electrode on the chip sees the same. Without a double layer, ELEC, VO and GUARD ring for about 20 CLK
periods after EN through the shield and the guard driver's lag on a node held by 201 kOhm alone, and
settled the current is 10 % high, because ELEC jumps 340 mV every period as the plates of arms C and D
land on it. The datasheet therefore asks for at least 10 pF at ELEC (section 4.6).

Four full runs of ``.ci/run`` on clean clones, HOME empty, followed these changes. The first (7c0c332,
8 cores) exited 2 after 2232 s, because hr_nonlin had no value at ss_cold and ff_hot (above). Its run
folders showed that ``make signoff`` had queued the drawn blocks one after another on a single job, so
gs_nol's nol_gap at a 0.1 ns step held that queue for 25 minutes. The blocks now run beside the channel
with a job for every four cores each, and nol_gap takes 0.5 ns. The second (0bcad03) was stopped after
27 minutes to take the faster steps of ``scquad_arms`` and ``hamp_step``. The third (65a23ee, 8 cores)
exited 0 in 1615 s with every configuration at SIGNOFF PASS, and its hr_rout moved the windows back
to five periods. The fourth (0728f5d, pinned to two cores with ``taskset -c 0,1``) exited 0 in 5364 s (89 minutes),
with every configuration at SIGNOFF PASS and all four planted faults caught.

The table gives the run time of each bench's simulations at each corner in the fourth run, summed over
its temperatures, samples and decks, from the file times of the run folders. Two cores carried up to
nine simulations at once, so each time is longer than the CPU time of its runs by the load of that
moment. Their sum of 330 minutes against the 179 CPU-minutes that the two cores gave over the run
shows the size of that factor.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Bench (configuration)
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
   * - bias_dc
     - 0.0
     - 0.0
     - 0.0
   * - channel
     - 6.1
     - 6.1
     - 7.2
   * - channel_lr
     - 0.9
     - 0.9
     - 0.9
   * - ctrl_flow
     - 2.7
     - -
     - -
   * - ctrl_reset
     - 0.0
     - -
     - -
   * - ctrl_tb
     - 0.4
     - -
     - -
   * - fault bridge_b_one_unit: build
     - 0.4
     - -
     - -
   * - fault bridge_b_one_unit: loop_dt
     - 0.1
     - 0.1
     - 0.1
   * - fault ctrl_en_before_strobe: ctrl_tb
     - 0.3
     - -
     - -
   * - fault ctrl_en_before_strobe: build
     - 0.3
     - -
     - -
   * - fault quad_on_hold: build
     - 5.4
     - -
     - -
   * - fault quad_on_hold: model
     - 2.6
     - 3.0
     - 3.3
   * - guard_ac
     - 0.2
     - 0.2
     - 0.2
   * - hamp_ac
     - 2.2
     - 2.0
     - 2.0
   * - hamp_step
     - 0.4
     - 0.4
     - 0.5
   * - hold
     - 0.1
     - 0.1
     - 0.1
   * - hr_linearity
     - 14.4
     - 16.6
     - 15.3
   * - hr_rout
     - 54.8
     - -
     - -
   * - hr_trim
     - 5.9
     - 4.7
     - 5.0
   * - inbuf_ac
     - 0.5
     - 0.6
     - 0.6
   * - loop_dt
     - 0.1
     - 0.1
     - 0.1
   * - lr100_trim
     - 28.5
     - -
     - -
   * - lr_trim
     - 12.8
     - 15.9
     - 10.4
   * - model
     - 3.6
     - 6.1
     - 4.2
   * - n_leak
     - 0.0
     - 0.0
     - 0.0
   * - noise
     - 0.4
     - 0.4
     - 0.3
   * - power
     - 1.6
     - -
     - -
   * - rbk_ac
     - 1.0
     - 1.1
     - 1.0
   * - rbk_trim
     - 0.0
     - 0.0
     - 0.0
   * - gs_hamp hamp_dc
     - 1.1
     - 0.8
     - 0.1
   * - gs_nol nol_gap
     - 13.2
     - 20.0
     - 10.2
   * - gs_scquad fault scquad_long_top_route: build
     - 2.4
     - -
     - -
   * - gs_scquad fault scquad_long_top_route: scquad_arms
     - 1.2
     - 1.0
     - 1.3
   * - gs_scquad scquad_arms
     - 19.7
     - 1.6
     - 1.9

24. Bias distribution: NMOS mirror that moved with the corner
-------------------------------------------------------------

The first gs_ibdist used a plain NMOS mirror into a stacked-diode PMOS reference copied from gs_bias. Its
outputs read +0.11 % at tt, -0.40 % at ss_cold and +0.42 % at ff_hot, and 1.38 % in the worst of ten
mismatch samples. The PMOS cascode diode sat with its bulk on VDDA, 1.15 V above its source, and the body
effect raised its gate-source voltage to 1.37 V at ss_cold. The cascode node then sat at 0.48 V at
ss_cold against 1.45 V at ff_hot, so the drain of the mirror's output device differed from that of the
input diode and nearly left saturation. An NMOS cascode, self-biased by a 60 kOhm rhigh resistor in the
input, now copies the input diode's drain voltage onto the mirror, and the PMOS cascodes sit in wells of
their own. The corner error is below 0.06 %. A 90 kOhm resistor gave the same mismatch figures, so 60 kOhm
stays. The IBIAS pin now sits at 0.95 to 1.31 V, which the chip's 5 uA source must allow.

25. Readback multiplexer: PMOS GIDL onto the line
-------------------------------------------------

The first gs_rbkmux used plain transmission gates (NMOS 1 um, PMOS 0.5 um, gates at the rails). Its seven
off gates leaked 19.07 pA onto RBK at ff_hot, against the 1 pA budget. The kit models gate-induced drain
leakage for the sg13_hv PMOS only, about 5.4 pA per um of width and diffusion at ff and 70 C with the gate
at VDDA and the line at 0.3 V, and it hardly depends on the gate voltage, so neither a narrower device nor
another gate bias could reach 1 pA. The PMOS path is now split at a node that an NMOS clamps to VSSA
while the gate is off, and the line-side PMOS has its gate tied to the line, so it neither conducts nor
sees a gate-drain field. What remains is mostly junction leakage, 0.385 pA at ff_hot with all eight gates
off. The review of the array plan found the multiplexer's leakage sound without the GIDL term.
The PMOS that ties the line-side gate to the line while the gate is off (XMGkU) has its n-well on RBK, a
well that the layout must draw for each gate and whose diode to the substrate the MOS model does not hold.
The line-side PMOS itself (XMGkQ) has its n-well on VDDA.

26. Channel bench: strobe on the first CLK edge
-----------------------------------------------

With the slot sequence, the channel bench's controller wrapper first had a lead of one master cycle
before SAMPLE. CLK starts one cycle into slot 0, so the strobe began on the same master edge as the first
CLK rise, and the power-up window, which ends at the strobe, caught part of the current of the CLK start
(``ramp_current_ua`` 13.3 uA against 5.27 uA, set only by the bridges' delays). A lead of three cycles puts
the CLK start wholly into the power-up window (17.6 uA, ELEC still within 37.3 mV), and
``strobe_plus_ff`` no longer holds the start charge of arms A and B of note 16 (200.3 fF/V at tt).

27. Array bench: the DAC offset and the step control of .ic
-----------------------------------------------------------

The first array run put 3.24 uA into each electrode. Its DAC source was written as one controlled source
with the offset appended (``E... vdda 0 0.5 1``), which ngspice does not read as gain plus offset, so the
line sat near VDDA. The DAC now follows VDDA/2 through a controlled source in series with a 0.5 V source,
as in the channel benches. The same run took 29 CPU-minutes because ngspice reduced trtol to 1, as it does
for XSPICE devices, once the deck set the initial voltage of eighteen electrode nodes. The deck now sets
``xtrtol=7``, the channel benches' step control.

28. DAC line bench: bias loads at a fixed voltage
-------------------------------------------------

The first dac_line run stopped at 10 ps with a time step too small in the bias bank of channel 0. The
unused outputs of the eight gs_bias were held at 1.0 V by a source that did not ramp with the supplies,
so at the start every output PMOS had its drain 1 V above a VDDA of zero. The source now ramps with VDDA.

29. Array bench: the bias distribution still starting in the window
-------------------------------------------------------------------

The first array bench strobed at 0.6 us after a 0.5 us supply ramp, raised EN at 1.7 us and measured from
2.0 to 3.0 us. Every array channel read 1.01627 uA and the same channel alone 1.01342 uA, an array effect
of +0.285 % against the limit of 0.1 %. One run at tt for each suspect, each changing one thing in both
the array and the lone channel, gave the effects below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change
     - Array (uA)
     - Effect (%)
   * - none
     - 1.01627
     - +0.285
   * - VREF from an ideal source, no 100 Ohm
     - 1.01629
     - +0.289
   * - supplies without their 1 Ohm
     - 1.01676
     - +0.360
   * - CLK from an ideal source, no buffers
     - 1.01765
     - +0.516
   * - the lone channel on the array's DAC line
     - 1.01627
     - +0.294
   * - gs_array8 without multiplexer and wire loads
     - 1.01687
     - +0.376
   * - an ideal 5 uA source for each array channel in place of gs_ibdist
     - 1.01097
     - -0.243

Only the bias source moved the array's current by much. The channel alone, fed from one output of a
gs_ibdist, read 1.01768 uA against 1.01237 uA from an ideal source, while 5 % more bias current moved it by
0.003 %. The output of gs_ibdist was 3.47, 4.94 and 5.02 uA at 1, 2 and 3 us: its 2.5 uA reference charges
the gates of eight 128 um2 outputs after the supply ramp, which takes about 2 us, so the strobe and the
first periods after EN ran on a bias still rising. With the strobe at 2.0 us, EN at 3.1 us and the window
from 3.4 to 4.4 us, the channel alone read 1.01227 uA from an ideal source and 1.01231 uA from gs_ibdist,
and a second window of ten periods gave the same to 0.001 %. The clocked part of the run is as long as
before, and the quiet power-up costs little, so the bench keeps its time. gs_ibdist was not changed: a
chip powers up over far more than 2 us.

The runs also show the numerical floor of the comparison. The channel alone read 1.01237 uA in a deck of
its own and between 1.01311 and 1.01342 uA beside the array, with nothing of its own changed, because the
array's edges set the common time steps. At ``reltol=3e-4`` a current of one channel is therefore known
to about 0.1 %, and the array effect, a difference of two channels in one run, to better than that only
as far as both see the same steps.

30. Sign-off time with the array
--------------------------------

The array adds about 20 CPU-minutes of transient at tt and three short benches at every corner to a
sign-off that already filled 89 minutes on two cores. Each setting below was compared at one corner, by
``signoff sim`` or by the bench's own deck run by hand with ngspice, and kept where the figure moved by
less than a tenth of its row's limit.

.. list-table::
   :header-rows: 1
   :widths: 20 10 30 14 16 10

   * - Bench (row)
     - Corner
     - Present setting, faster setting
     - Time
     - Figure, present and faster
     - Tenth of limit
   * - nol_gap (nol_gap_min, nol_gap_max, nol_edge)
     - tt
     - Sparse solver, KLU
     - 211 s, 170 s
     - identical to four digits
     - 0.2 ns, taken
   * - rbk_mux, slots deck (rbk_mux_settle)
     - ss_cold
     - Sparse solver, KLU
     - 124 s, 37 s
     - 1.6e-6 mV, the same
     - 0.01 mV, taken
   * - rbk_mux, step (rbk_mux_step)
     - ss_cold
     - 0.1 ns step cap, 0.5 ns
     - 140 s, 35 s
     - 1.706 %, 1.706 %
     - 1 %, taken
   * - rbk_ac, guard_ac, inbuf_ac (step rows)
     - ss_cold
     - 0.1 ns step cap, 0.5 ns
     - 71, 19, 21 s; 20, 6, 7 s (bench)
     - identical
     - 1 %, taken
   * - dac_line (dac_line_prev, dac_line_strobe)
     - tt
     - ``reltol=1e-5``, 20 MHz master clock, trtol 1
     - 537 s
     - 0 uV, 0 uV
     - 5 uV, 2 uV
   * - dac_line
     - tt
     - ``reltol=1e-4``
     - 366 s
     - 1 uV, 0 uV
     - taken
   * - dac_line
     - tt
     - ``reltol=1e-4``, KLU
     - 331 s
     - 1 uV, 0 uV
     - taken
   * - dac_line
     - tt
     - ``reltol=1e-5``, 5 MHz master clock
     - 398 s
     - 0 uV, 0 uV
     - taken
   * - dac_line
     - tt
     - ``reltol=1e-4``, KLU, 5 MHz, trtol 7
     - 180 s
     - 2 uV, 1 uV
     - taken

The dac_line bench's first deck set ``xtrtol=1`` itself, which ngspice otherwise takes for the XSPICE
bridges of d_cosim. With a 5 MHz master clock the controller runs the same RTL with a slot of five cycles
(1 us), a one-cycle lead and a two-cycle strobe.

31. Array effect: three attempts, still 0.104 %
-----------------------------------------------

Row ``array_effect`` asks that a channel's current in the array differ from the same channel alone by at
most 0.1 % of full scale, with all eight channels at VREF + 0.5 V. The table lists the attempts, each one
run of bench ``array`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Change
     - Array, alone (uA)
     - Effect (%)
   * - 1
     - First bench: strobe at 0.6 us, window 2.0 to 3.0 us
     - 1.01627, 1.01342
     - +0.285
   * - 2
     - Strobe at 2.0 us, window 3.4 to 4.4 us, once gs_ibdist has settled (note 29)
     - 1.01090, 1.01320
     - -0.232
   * - 3
     - One sg13g2_buf_4 for each channel's CLK inside gs_array8
     - 1.01158, 1.01264
     - -0.106

The runs of note 29 at the first timing showed that CLK driven from ideal sources in place of the
buffers moved the effect by +0.23 %: one buffer driving eight gs_nol slowed the CLK edge, and the
channel's current follows the edge of CLK by about 0.1 % (the channel alone read 1.01342 uA from a
buffer and 1.01251 uA from an ideal source). A buffer for each channel gives every gs_nol the edge it has
alone, which took the effect from -0.232 to -0.106 %. With attempt 3 and VREF from an ideal source the
effect read -0.100 %, so VREF's 100 Ohm takes 0.006 %. Removing the 1 Ohm of supply wiring at the first
timing moved the effect by +0.075 %: the bench gives the array and the lone channel each 1 Ohm of
wiring without decoupling, so eight channels' edge currents on the array's wiring bounce VDDA and VDDD
eight times as far. The rest, about 0.025 %, lies within the numerical floor of note 29.

The next step is decoupling of VDDA and VDDD inside gs_array8, sized from the edge charge of eight
channels, with the bench's 1 Ohm left as it is. It was not tried here, so the row stays open in
``signoff/pending``. The hand run of attempt 3 read -0.106 %, and the CI run of the committed gs_array8,
whose buffers stand in another order in the netlist, read -0.104 %. ``make array_corners`` on the same
commit read -0.151 % at ss_cold and -0.167 % at ff_hot.

32. Sign-off time with the array on two cores
---------------------------------------------

``.ci/run`` of c0eec92 pinned to two cores ran beside a run of the same commit on cores 2 to 7 for its
first 45 minutes and beside ``make array_corners`` on cores 6 and 7 for 19 more. It exited 0 in 6842 s (114 minutes), with the same verdicts and figures as the six-core run (2721 s). The run
before the array (0728f5d) took 89 minutes alone. The array adds the 21-minute transient of
``signoff/gs_array8.toml`` and, at every corner, ``dac_line`` (3 minutes), ``rbk_mux`` (under 2) and
``ibdist`` (seconds), against the savings of note 30 (about 8 CPU-minutes). The faster settings of note
30 do not bring the sign-off back under 100 minutes, so the time stays open in ``signoff/pending`` as
``ci_time``. Longer steps in the trim benches were tried in note 21 and moved their figures too far, and
``hr_rout``'s 20 samples, about a third of the whole, are set by the locked row.

33. Array effect: decoupling of VDDA, and the lone channel's clock path
-----------------------------------------------------------------------

The fourth attempt on row ``array_effect`` first located the effect. Each run below is the array deck at
tt with ``reltol=1e-4``, the lone channel's CLK passed through the two buffers of an array channel (see
below), and one of the array's shared sources made ideal. Every run read the same current in all eight
array channels.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Array deck
     - Effect (%)
   * - As in attempt 3
     - -0.100
   * - Supply wiring of the array 1 mOhm in place of 1 Ohm
     - -0.035
   * - VREF of the array through 1 mOhm in place of 100 Ohm
     - -0.090
   * - An ideal 5 uA source for each channel in place of gs_ibdist
     - -0.099
   * - DAC line of the array through 1 mOhm in place of 1 kOhm
     - -0.099
   * - All four
     - -0.032

The supply wiring takes 0.065 %. A lone channel behind 8 Ohm of wiring carries the same bounce as one of
eight channels behind 1 Ohm, and decks of one channel (1e-4) then split it. With 1 Ohm on both supplies
the current read 1.01352 uA, with 8 Ohm on VDDA 1.01313 uA, with 8 Ohm on VDDD 1.01352 uA, and with 5.6 mV
of extra DC drop on VDDA 1.01354 uA. The cause is therefore the bounce of VDDA at the clock edges, not
its DC drop. With 8 Ohm on VDDA and a capacitor from VDDA to VSSA of 12.5, 25, 50, 100 and 250 pF and
1 nF, the current read 1.01330, 1.01345, 1.01348, 1.01354, 1.01361 and 1.01364 uA. gs_array8 now holds one
25 pF MIM plate a channel (``cap_cmim``, 129 um square, 0.133 mm2 in all), to be laid over the channels.
In the array it recovered less than the single-channel decks promised: the effect went from -0.100 % to
-0.077 % at 1e-4, while ideal wiring gives -0.035 %.

The step control moves the absolute current of a channel more than the row's limit. A channel alone
read 1.01227, 1.01352, 1.01510 and 1.01648 uA at ``reltol`` 3e-4, 1e-4, 3e-5 and 1e-5, and 1.01303,
1.01509 and 1.01645 uA at 3e-4 with ``chgtol`` 1e-15, 1e-16 and 1e-17, in place of the default 1e-14. No
setting tried brought the current to a limit. A difference of two channels in one deck is better known,
but only where both switch at the same instants. In the earlier bench the lone channel's CLK came from
one buffer and an array channel's from two. With that bench the effect moved by up to 0.035 % between
3e-4 and 1e-4. The lone channel's CLK now passes the same two buffers as an array channel's, the second
one supplied from the lone channel's own VDDD. On its own, that second buffer moved a lone channel's
current by 0.007 % (3e-4). The table lists the comparisons of the bench's step control, each one run of
the array deck at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Bench and array
     - 3e-4 (%)
     - 1e-4 (%)
     - Tenth of limit
   * - Lone CLK from one buffer, no decoupling (attempt 3)
     - -0.104
     - -0.108
     - 0.01 %
   * - Lone CLK through two buffers, no decoupling
     - -0.066
     - -0.100
     - not kept
   * - Lone CLK from one buffer, 25 pF a channel
     - -0.127
     - -0.092
     - not kept
   * - Lone CLK through two buffers, 25 pF a channel (committed)
     - -0.075
     - -0.077
     - kept

The committed bench keeps ``reltol=3e-4`` (1017 s of CPU against 1426 s at 1e-4), since its figure moved
by 0.002 %. The spread of the other rows shows that the effect is known to a few hundredths of a percent
only, so the row's margin of 0.023 % is not large. Larger plates would widen it (50 pF a channel gave
0.003 % more than 25 pF in the single-channel decks). The array's power did not change (21.26 mW).

34. Sign-off time on eight cores, and what two cores would take
---------------------------------------------------------------

``.ci/run`` of f3effcd on a clean clone with HOME empty, alone on the eight cores, exited 0 in 2025 s
(34 minutes) with every configuration at SIGNOFF PASS. ``/usr/bin/time`` around it counted 14588 s of
user and 80 s of system CPU time, 244 CPU-minutes, so two cores need at least 122 minutes for the same
work, past the 100 minutes that the sign-off must keep. That time was not run for this commit. The
eight-core run also misses 30 minutes by four. Both stay open as ``ci_time``.

Single runs at tt, each alone on one core, give the main costs: one ``hr_rout`` sample 148 s (20 samples,
about 50 CPU-minutes), ``channel`` 374 s a corner, ``hr_linearity`` 407 s, ``hr_trim`` 264 s (both
temperatures), ``lr100_trim`` 487 s, ``lr_trim`` 368 s at ss_cold, ``model`` 211 s, ``dac_line`` 167 s
and the array transient 1017 s. The settings below were tried at one corner and none was taken.

.. list-table::
   :header-rows: 1
   :widths: 24 10 30 36

   * - Bench
     - Corner
     - Setting tried
     - Result
   * - hr_rout, sample 2
     - tt
     - ``method=trap``
     - 121 s against 158 s, 476 MOhm against 147 MOhm, not taken
   * - hr_rout, sample 2
     - tt
     - 10 ns maximum step before CLK starts (deck cut at 1.5 us)
     - 18 s against 14 s for that part, slower
   * - lr100_trim
     - tt
     - ``reltol=3e-4``
     - stopped with a time step too small at VREF
   * - lr_trim
     - ss_cold
     - ``reltol=3e-4``
     - 280 s against 368 s, 0.632 % against 0.298 % (tenth of limit 1 %), not taken without lr100_trim
   * - nol_gap
     - ss_cold
     - 2 ns maximum step in place of 0.5 ns
     - 143 s against 157 s, figures within 0.001 ns, not taken for under one CPU-minute

The aligned clock edges of note 33 made the array transient cheaper (1017 s against 1290 s). The
remaining cost lies in benches whose step control notes 21 and 30 already set at the fastest setting that
holds their rows, and in the 20 samples of the locked ``hr_rout`` row. Two cores within 100 minutes need
about 50 CPU-minutes less.

35. Charge taken with ``meas integ`` followed the step control
--------------------------------------------------------------

Every current of the channel was read with ``meas tran ... integ i(vam)``, the trapezoid of the
ammeter's current at the solver's time points. At the switch edges that current is a train of spikes,
and the gear solver's samples of it do not add up, by the trapezoid rule, to the charge that the solver
moved. The sum therefore followed the step control: on an hr_trim corner deck at tt it read 1.00705,
1.01174, 1.01307 and 1.01479 uA at reltol 1e-3, 3e-4, 1e-4 and 3e-5, while the charge read 1.01851 to
1.01862 uA at all four. The studies of notes 21, 30, 33 and 34 had judged the measurement, not the
circuit. On a switched 1 pF capacitor of plain elements (``tests/cases/charge/switched_cap.spice``)
``meas integ`` reads 4.64 pC over five periods where 5 pC moved.

Every deck now takes its charge from an ideal integrator on the ammeter, a current-controlled current
source into a capacitor on a node of its own (``scripts/charge.py``, and the same two cards in the plain
decks). The capacitor is scaled so that a full-scale period moves the node by 0.1 V (1 pF at 10 MHz,
0.2 pF at 500 Hz, 50 fF at 100 Hz), and each window reads the node at its two ends. The power benches
take each supply's charge the same way, and ``scquad_arms`` the charge of each arm. Test
``tests/test_charge.py`` runs the switched capacitor at reltol 1e-3 and finds 5 pC within 0.05 %, and
a deck without the integrator fails.

With the integrator, each setting was judged again against the tightest one tried. The reference runs
used reltol 1e-4 with the former windows (five periods to settle, five measured) and ran in a copy of
the tree beside the candidate, through ``signoff sim`` at one corner. CPU time is the user time of the
whole ``signoff sim`` and was taken with eight to twelve runs sharing the eight cores, so it compares
the two settings of a row better than it gives absolute costs. A setting is kept where its row's figure
moved by less than a tenth of the row's limit.

.. list-table::
   :header-rows: 1
   :widths: 18 9 31 14 18 10

   * - Bench (row)
     - Corner
     - Reference, candidate
     - CPU time
     - Figure, reference and candidate
     - Tenth of limit
   * - hr_trim (hr_error)
     - ss_cold
     - reltol 1e-4 with 5 and 5 periods; reltol 1e-3, ``vntol=1e-5``, 3 and 2
     - 785 s, 274 s
     - 0.0351 %, 0.0288 %
     - 0.2 %, taken
   * - hr_linearity (hr_nonlin)
     - tt
     - the same
     - 1188 s, 420 s
     - 0.0907 %, 0.0913 %
     - 0.05 %, taken
   * - hr_rout (hr_rout), 20 samples
     - tt
     - the same, with ten periods after the far end's step and a window of five; candidate ten and two
     - 4723 s, 2078 s
     - 143.09 MOhm, 142.75 MOhm (sample 19 both)
     - 2 MOhm, taken
   * - model (model_agreement)
     - ss_cold
     - the same
     - 328 s, 150 s
     - 0.128 %, 0.130 %
     - 0.3 %, taken
   * - lr_trim (lr_error)
     - ss_cold
     - reltol 1e-4; reltol 1e-3, ``vntol=1e-5``
     - 524 s, 270 s
     - 0.017 %, 0.053 %
     - 1 %, taken
   * - lr100_trim (fa500)
     - tt
     - reltol 1e-4; reltol 1e-3
     - 879 s, stopped
     - 509.9 fA half difference; a time step too small at VREF 0.12 us into the ramp, and at 10 ms with
       3e-4
     - not taken
   * - power (power)
     - tt
     - reltol 1e-4; reltol 1e-3, ``vntol=1e-5``
     - 237 s, 122 s
     - 2.653 mW, 2.658 mW
     - 0.33 mW, taken
   * - array (array_effect, array_function_tt)
     - tt
     - reltol 1e-4; reltol 1e-3, ``vntol=1e-5``
     - 2172 s, 1207 s
     - -0.0326 %, -0.0306 %; 1.824 %, 1.819 %
     - 0.01 %, 0.5 %, taken
   * - channel (function, en rows)
     - tt, ss_cold, ff_hot
     - reltol 3e-4; reltol 1e-3, ``vntol=1e-5``
     - 893 s (three corners)
     - tt only: 1.772 % at 1e-4; ss_cold and ff_hot stopped with a time step too small at VREF
     - not taken
   * - channel_lr (en_first_lr)
     - tt, ss_cold, ff_hot
     - reltol 1e-4; reltol 1e-3, ``vntol=1e-5``
     - 124 s (ss_cold), 76 s
     - 12.24 % at 1e-4; tt and ff_hot stopped in the supply ramp
     - not taken
   * - scquad_arms (scquad_epsilon, model_agreement)
     - all three
     - 0.05 ns maximum step; 0.1 ns and 0.5 ns
     - 111 s; 225 s and 20 s
     - arms 203.71, 222.53 and 184.87 fF at all three steps, one arm 203.72 fF at 0.5 ns
     - 0.125 %, 0.5 ns taken

The per-period charges of an hr_rout deck with nominal devices at tt (reltol 1e-3 and 1e-4 read the
same to 0.07 nA) set the windows. From power-up the charge is settled to five digits three periods after
EN, so every high-range point settles for three periods and measures two. After the far end's 0.6 V
step the current moved by 0.2 nA in the ninth period and by 0.02 nA in the twelfth, so a point that
keeps its input still settles for ten. ``hr_trim``, ``hr_linearity``, ``hr_rout``, ``model`` and the
records share this one setting, which replaces the two of note 21.

Two of the twenty hr_rout samples at reltol 1e-3 stopped with a time step too small at VREF. Neither
``itl4=50`` nor the default sparse solver helped, while ``vntol=1e-5``, ``trtol=5``, ``abstol=1e-11``
or reltol 7e-4 each ran them, and ``vntol=1e-5`` moved the nominal deck's currents by under 0.002 %.
The high and 500 Hz ranges take ``vntol=1e-5``, and a point deck that still stops on a time step too
small runs once more at reltol 1e-4 (``scripts/channel_sim.py``). At 100 Hz reltol 1e-3 stopped in the
supply ramp, so that range keeps 1e-4. The plain decks cannot run again, so ``channel`` keeps reltol
3e-4 and ``channel_lr`` 1e-4, each of which ran at all three corners with the integrator. A maximum step
of 10 ns before CLK starts cut that part of a point deck to a third, but the whole deck at that step
moved the current by 0.03 % and stopped in the supply ramp in another deck, so the 1 ns step stays.

Arm C of the planted fault ``quad_on_hold`` drains HOLD in every period. It was aimed at row
``function_tt``, which runs bench ``channel`` once, in place of ``model_agreement``, which reruns the
model bench at every corner. The slip still moves the model's figure: with the patch applied to a copy,
``model`` at tt read a transistor gain 36 % low and model_agreement 59.6 %. Note 36 aims it at
``model_agreement`` again, now that the model bench is the shorter of the two.

36. Sign-off size with the charge from the integrator
-----------------------------------------------------

With the settings of note 35 (commit e9ed2b8) ``.ci/run`` alone on the eight cores counted 169.4
CPU-minutes, against the 160 that the sign-off may use. Each setting below was tried at one or three
corners through ``signoff sim`` in a copy of the tree, with the reference and the candidate started
together, and a setting was kept where its row's figure moved by less than a tenth of the row's limit
against the tightest setting tried. CPU time is the user time of ``signoff sim`` or ngspice's analysis
time, taken with three to fourteen runs sharing the eight cores, so it compares the two settings of a
row better than it gives absolute costs.

.. list-table::
   :header-rows: 1
   :widths: 18 9 31 14 18 10

   * - Bench (row)
     - Corner
     - Reference, candidate
     - CPU time
     - Figure, reference and candidate
     - Tenth of limit
   * - planted fault ``quad_on_hold``
     - all three
     - rerun of ``channel`` (row ``function_tt``); rerun of ``model`` (row ``model_agreement``)
     - 422 s (tt); 262 s (three corners)
     - caught by both; model_agreement 59.6 % with the patch
     - model_agreement taken
   * - nol_gap (nol rows)
     - tt
     - reltol 1e-4, 0.5 ns step cap; reltol 1e-3, 2 ns cap (each alone: 77.7 s, 127.8 s)
     - 139.0 s, 66.4 s
     - gap_min 3.575, 3.547 ns; gap_max 3.658, 3.662 ns; edge 0.267, 0.294 ns; overlap 0.111, 0.107 V
     - 0.2, 0.5, 0.1 ns, 0.03 V, taken
   * - dac_line (dac_line_prev, dac_line_strobe)
     - tt
     - reltol 1e-4; reltol 1e-3
     - 114.3 s, 75.4 s
     - prev 2, 7 uV
     - 5 and 2 uV, not taken
   * - dac_line (dac_line_prev, dac_line_strobe)
     - all three
     - reltol 1e-4; reltol 3e-4
     - 194.6 s, 162.2 s (tt)
     - prev 2/3.4/1, 2/3/3 uV; strobe 1/0/1, 0/1/1 uV
     - 5 and 2 uV, taken
   * - hamp_ac (pm_hamp)
     - tt, 0 C
     - Newton from the initial guess, then gmin stepping; ``noopiter`` (gmin stepping at once); KLU
     - 92.7 s, 75.5 s; KLU over 150 s
     - all 20 phase margins equal to 0.01 deg
     - 6 deg, ``noopiter`` taken
   * - hamp_step (hamp_step)
     - tt
     - the same; ``noopiter``
     - 43.7 s, 39.5 s
     - every overshoot equal
     - 1 %, taken
   * - channel (function, en rows)
     - all three
     - reltol 3e-4; reltol 6e-4
     - 558.8 s, 499.1 s (tt)
     - function 1.771/11.094/-7.587, 1.769/11.092/-7.589 %; en_first 0.251/0.260/0.221, 0.252/0.260/0.223 %
     - 0.5 and 1.5 %, 0.5 %, taken
   * - channel
     - ss_cold
     - reltol 1e-3, ``vntol=1e-5``, ``abstol=1e-11``
     - stopped
     - a time step too small at VREF at 6.96 us
     - not taken
   * - channel
     - all three
     - 1 ns step cap; 2 ns
     - 321 s (tt, 2 ns)
     - en_first 0.252, 0.253 % at tt; ff_hot stopped with a time step too small at VREF at 9.66 us
     - not taken
   * - channel_lr (en_first_lr, en park rows)
     - all three
     - reltol 1e-4; reltol 3e-4, ``vntol=1e-5``
     - 67.8/68.0/62.9 s, 38.7/38.8/36.7 s
     - en_first_lr 2.568/12.242/8.297, 2.614/12.259/8.332 %; park levels within 0.5 mV
     - 2 %, 0.04 V, taken
   * - power (power)
     - tt
     - 1 ns step cap; 2 ns
     - 84.4 s, 70.6 s
     - 2.6579, 2.6577 mW
     - 0.33 mW, taken
   * - lr_trim (lr_error)
     - all three
     - reltol 1e-3, ``vntol=1e-5``; reltol 3e-4
     - 243/288/324 s, 195/387/430 s
     - 0/0.053/0.005 %, 0/0.039/0.0005 %; still 4 of 10 decks ran again at 1e-4
     - 1 %, not taken
   * - lr_trim (lr_error)
     - all three
     - the same; with KLU
     - 193/224/242 s; over 540 s for one deck
     - not finished
     - not taken
   * - lr_trim (lr_error)
     - all three
     - the same; with ``trtol=5``
     - 193/224/242 s, 189/162/358 s
     - 0/0.053/0.005 %, 0/0.042/- %; 2, 0 and 4 decks ran again at 1e-4 against 2, 1 and 1
     - 1 %, not taken
   * - lr100_trim (fa500)
     - tt
     - reltol 1e-4; reltol 1e-3, ``vntol=1e-5``, a deck that stops runs again at 1e-4
     - 508.9 s, 402.3 s
     - 0 % both; half difference 509.94, 511.06 fA
     - 1 %, taken
   * - lr100_trim (fa500)
     - tt
     - the same; reltol 5e-4 and ``vntol=1e-5``, or 1e-3 with ``trtol=5``, or with KLU
     - 467 s (``trtol=5``)
     - one deck stopped at the first strobe (5e-4) or in the ramp (``trtol=5``) and ran again; KLU
       passed the ramp but ran over 540 s
     - not taken
   * - hr_rout (hr_rout), samples 19 and 1
     - tt
     - 1 ns step cap; 2 ns; 4 ns
     - 77.6/84.4 s, 64.1/70.4 s, 59.7/66.7 s
     - 142.63/371.3, 142.66/374.7, 140.18/353.7 MOhm
     - 2 MOhm, 2 ns taken
   * - hr_rout (hr_rout), 20 samples
     - tt
     - 1 ns step cap; 2 ns
     - -
     - 142.748 MOhm both (sample 19)
     - 2 MOhm, taken
   * - hr_linearity (hr_nonlin)
     - tt, ss_cold
     - 1 ns step cap; 2 ns
     - 351.2 s, 303.8 s (tt)
     - 0.0913/0.1525, 0.0929/0.1498 %
     - 0.05 %, taken
   * - hr_trim (hr_error)
     - ss_cold, ff_hot
     - 1 ns step cap; 2 ns
     - -
     - 0.0288/0.0290, 0.0270/0.0246 %
     - 0.2 %, taken
   * - model (model_agreement)
     - ss_cold
     - 1 ns step cap; 2 ns
     - -
     - 0.1302, 0.1347 %
     - 0.3 %, taken
   * - array (array_effect, array_function_tt, array_power)
     - tt
     - 1 ns step cap; 2 ns
     - 932.6 s, 828.1 s
     - -0.0306, -0.0312 %; 1.819, 1.815 %; 21.2913, 21.2906 mW
     - 0.01 %, 0.5 %, 2.6 mW, taken

``hr_rout`` computes each sample's resistance from the two currents as ngspice prints them, to six
digits, so a current of 1 uA moves in steps of 0.01 nA, 0.24 % of the 4.2 nA that the far end's step
moves at sample 19 and up to a third of it at the samples above 1 GOhm. The figures of the samples
above 1 GOhm therefore move between settings while the row, the least sample, does not. One of the 20
samples at the 2 ns cap stopped with a time step too small and ran again at reltol 1e-4.

The retry at reltol 1e-4 of the point decks found one more fault: a deck that measures up to its stop
time failed its last ``find`` where the last step landed a rounding error short of that time. Every
point deck now runs a fiftieth of a period past its last window (test
``test_run_goes_on_past_the_last_window``).

Every figure that moved against the CI run of f3effcd, whose charges ``meas tran ... integ`` took,
is listed below. The sign-off rows give tt / ss_cold / ff_hot from the CI run of 8c1f0aa, the records
the datasheet's figures from ``make sweeps`` and ``make electrode`` of 87c6285 and d87480f. The other 40
rows read the same to four digits. ``hr_rout``, the untrimmed gains and the model's arm charge moved
most, because ``meas`` had read the current low by 0.5 to 1.7 % and the difference of two currents
further (design note 35).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row or record figure
     - Before
     - After
   * - lr_error (%)
     - 0 / 0.2977 / 0.09451
     - 0 / 0.05304 / 0.005192
   * - hr_rout (MOhm)
     - 105.8
     - 142.7
   * - hr_nonlin (%)
     - 0.1093 / 0.09152 / 0.08844
     - 0.0929 / 0.1498 / 0.03115
   * - hr_error (%)
     - 0.08499 / 0.1494 / 0.1142
     - 0.01473 / 0.02697 / 0.02456
   * - power (mW)
     - 2.655
     - 2.658
   * - function_tt, function (%)
     - 0.9263 / 10.09 / -8.421
     - 1.769 / 11.09 / -7.589
   * - model_agreement (%)
     - 0.3921 / 0.4366 / 0.0837
     - 0.09444 / 0.1347 / 0.05901
   * - dac_line_prev (uV)
     - 2 / 3.4 / 1
     - 2 / 3 / 3
   * - dac_line_strobe (uV)
     - 1 / 0 / 1
     - 0 / 1 / 1
   * - rbk_mux_settle (mV)
     - 5.1e-06 / 1.6e-06 / 0.0003084
     - 5e-06 / 1.6e-06 / 0.0003085
   * - rbk_mux_power (uW)
     - 0.01168 / 0.009967 / 0.01499
     - 0.01169 / 0.009971 / 0.01499
   * - en_first (%)
     - 0.1836 / 0.1466 / 0.1962
     - 0.2524 / 0.2595 / 0.223
   * - en_first_lr (%)
     - 1.388 / 10.77 / 8.759
     - 2.614 / 12.26 / 8.332
   * - array_function_tt (%)
     - 1.172
     - 1.815
   * - array_effect (%)
     - -0.0748
     - -0.03118
   * - array_power (mW)
     - 21.26
     - 21.29
   * - Charge into ELEC per volt of HOLD step, EN low (fF/V, datasheet 4.5)
     - 205.9 / 226.3 / 185.4
     - 206.0 / 226.3 / 185.7
   * - Error after trim, 10 pF double layer, tt and ss_cold (%, 4.6)
     - +0.59, +0.61
     - +0.47, +0.51
   * - The same, 1 pF (%)
     - -7.2, +8.7
     - -10.1, -9.8
   * - The same, no double layer (%)
     - +22.7, +25.4
     - -27.6, -62.0
   * - Output resistance between neighbouring points of V(ELEC), tt (section 7)
     - 125 to 911 MOhm
     - 834 MOhm to 3.3 GOhm from VREF - 0.1 V up, at least 1.4 GOhm negative below
   * - First period after EN against a settled one, +0.5 V (section 7)
     - 0.13 % less
     - 0.14 % less
   * - Model's untrimmed gain error over 0 to 70 C and 3.0 to 3.6 V (section 7)
     - +1.72 to +1.83 %
     - +1.85 to +1.88 %
   * - Model's I0 over the same (section 7)
     - -1.80 to -2.44 nA
     - -1.80 to -2.43 nA
   * - C_ARM, C_RATIO of the model at tt (section 8)
     - 203.0 fF, -0.13 fF
     - 203.7 fF, 0.001 fF
   * - Model's Rout at 10 MHz (section 8)
     - -770 MOhm
     - 100 GOhm

CPU time of each bench and fault rerun at each corner, in CPU-minutes, from the run folders of the
eight-core run of 8c1f0aa alone on the machine (``cpu_s`` of a command bench, ngspice's analysis time of a
plain deck; a corner's figure sums its temperatures and samples). The controller's benches run
Icarus, Yosys and OpenROAD, which print no CPU time, and are left out.

.. list-table::
   :header-rows: 1
   :widths: 16 40 11 11 11 11

   * - Configuration
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - Sum
   * - gs_channel
     - ``channel``
     - 7.87
     - 7.81
     - 7.71
     - 23.38
   * - gs_channel
     - ``hr_rout``
     - 23.18
     - -
     - -
     - 23.18
   * - gs_array8
     - ``array``
     - 17.02
     - -
     - -
     - 17.02
   * - gs_channel
     - ``hr_linearity``
     - 4.48
     - 4.53
     - 4.37
     - 13.38
   * - gs_channel
     - ``lr_trim``
     - 3.79
     - 4.47
     - 4.81
     - 13.06
   * - gs_channel
     - ``hamp_ac``
     - 3.03
     - 3.53
     - 2.96
     - 9.52
   * - gs_channel
     - ``hr_trim``
     - 2.99
     - 3.04
     - 2.89
     - 8.93
   * - gs_channel
     - ``lr100_trim``
     - 8.46
     - -
     - -
     - 8.46
   * - gs_channel
     - ``dac_line``
     - 2.55
     - 2.47
     - 2.75
     - 7.78
   * - gs_nol
     - ``nol_gap``
     - 2.86
     - 2.38
     - 2.14
     - 7.38
   * - gs_channel
     - ``model``
     - 1.11
     - 1.08
     - 1.13
     - 3.33
   * - gs_channel
     - ``rbk_mux``
     - 1.03
     - 1.16
     - 1.13
     - 3.32
   * - gs_channel
     - fault ``quad_on_hold`` (``model``)
     - 1.07
     - 1.06
     - 0.99
     - 3.12
   * - gs_channel
     - ``channel_lr``
     - 0.88
     - 0.91
     - 0.83
     - 2.62
   * - gs_channel
     - ``hamp_step``
     - 0.69
     - 0.59
     - 0.59
     - 1.86
   * - gs_channel
     - ``power``
     - 1.69
     - -
     - -
     - 1.69
   * - gs_channel
     - ``rbk_ac``
     - 0.23
     - 0.26
     - 0.26
     - 0.75
   * - gs_channel
     - ``noise``
     - 0.19
     - 0.20
     - 0.18
     - 0.57
   * - gs_channel
     - ``ibdist``
     - 0.33
     - 0.03
     - 0.04
     - 0.40
   * - gs_channel
     - ``inbuf_ac``
     - 0.14
     - 0.08
     - 0.11
     - 0.34
   * - gs_channel
     - ``hold``
     - 0.14
     - 0.12
     - 0.07
     - 0.32
   * - gs_hamp
     - ``hamp_dc``
     - 0.12
     - 0.12
     - 0.07
     - 0.32
   * - gs_channel
     - ``loop_dt``
     - 0.09
     - 0.08
     - 0.10
     - 0.28
   * - gs_channel
     - fault ``bridge_b_one_unit`` (``loop_dt``)
     - 0.10
     - 0.09
     - 0.08
     - 0.28
   * - gs_channel
     - ``guard_ac``
     - 0.05
     - 0.05
     - 0.06
     - 0.16
   * - gs_scquad
     - ``scquad_arms``
     - 0.13
     - 0.00
     - 0.01
     - 0.14
   * - gs_channel
     - fault ``ibdist_short_finger`` (``ibdist``)
     - 0.01
     - 0.02
     - 0.02
     - 0.05
   * - gs_channel
     - ``rbk_trim``
     - 0.01
     - 0.01
     - 0.01
     - 0.04
   * - gs_scquad
     - fault ``scquad_long_top_route`` (``scquad_arms``)
     - 0.01
     - 0.01
     - 0.00
     - 0.02
   * - gs_channel
     - ``n_leak``
     - 0.00
     - 0.01
     - 0.00
     - 0.01
   * - gs_channel
     - ``bias_dc``
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - all
     - sum
     - -
     - -
     - -
     - 151.7

The benches sum to 151.7 CPU-minutes, 5 % above the 144.6 that ``/usr/bin/time`` counted around the
whole run; the difference was not traced.

The attempts to bring the sign-off within 160 CPU-minutes, each ``/usr/bin/time`` around ``.ci/run``
on a clean clone with HOME empty, alone on the eight cores:

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Commit
     - Change
     - CPU-minutes
     - Time
   * - e9ed2b8
     - charge from the integrator, settings of note 35
     - 169.4
     - -
   * - 1632d62
     - ``quad_on_hold`` on the model bench, ``nol_gap`` at reltol 1e-3 with a 2 ns step cap
     - 169.9
     - 1415 s
   * - 87c6285
     - 2 ns step cap of the high range and the array, ``channel`` at 6e-4, ``dac_line`` at 3e-4,
       ``noopiter``
     - 167.2
     - 1349 s
   * - 8c1f0aa
     - 100 Hz range at 1e-3 with the retry, ``channel_lr`` at 3e-4, ``power`` at a 2 ns step cap
     - 144.6
     - 1173 s

The settings of 8c1f0aa saved about 5 CPU-minutes in the bench times (``lr100_trim`` 691 to 508 s,
``channel_lr`` 263 to 157 s, ``power`` 126 to 101 s). The rest of the drop from 167.2 is the machine's:
the benches whose settings did not change took 7 to 16 % less CPU time than in the run of 87c6285
(``channel`` 1593 against 1403 s, ``hr_rout`` 1510 against 1391 s, the array 1164 against 1021 s), and
``hamp_ac`` 11 % more. The count therefore varies by about a tenth between runs of the same work.

Pinned to two cores with ``taskset -c 0,1``, ``.ci/run`` of 8c1f0aa on a clean clone with HOME empty
exited 0 in 3817 s (63.6 minutes) and counted 126.0 CPU-minutes, with every configuration at SIGNOFF
PASS and the same ``values.csv`` as the eight-core run. The sign-off thus stays within 160 CPU-minutes
in both counts, within 90 minutes on two cores and within 25 minutes on eight, and ``ci_time`` leaves
``signoff/pending``. The eight-core count keeps a margin of about a tenth, no more than the spread
between runs, so a slower run of the same work may count close to 160 CPU-minutes.

37. Output noise with the folded part: a load on the input buffer
-----------------------------------------------------------------

The arms sample the outputs of gs_hamp and gs_inbuf in every phase, so the amplifiers' wideband noise
folds into the band. Bench ``noise`` printed that part beside the rows and left it out of them. Taken
into the total, the 100 Hz figure read 5.33 fA at ff_hot against the row's 5 fA (the CI run of
8c1f0aa). At ff_hot the folded part was 3.34 fA, of it 2.1 fA from gs_hamp and 2.6 fA from gs_inbuf.
The buffer's output noise at quarter bias was flat at 32 nV/rtHz up to 30 MHz, because its single stage
drove only the 0.45 pF of arm C, its bridge and the wire, and that load also set its noise bandwidth.

Each noise row now takes the folded part into its total, and VIN has 3 pF of MIM to VREF in gs_channel,
which narrows the buffer's noise bandwidth. The table lists what was tried, each read with ``signoff sim signoff/gs_channel.toml noise --corner
ff_hot`` on the schematic of gs_inbuf and the extracted gs_hamp and gs_scquad.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Output load of gs_inbuf
     - Folded (fA)
     - 100 Hz total (fA)
   * - 0.45 pF, as before (CI run of 8c1f0aa)
     - 3.34
     - 5.33
   * - 3 pF MIM, switched in for the low ranges by a select from gs_bias
     - 2.41
     - 4.81
   * - 6 pF MIM, switched in the same way
     - 2.34
     - 4.77
   * - 3 pF MIM, fixed, to VSSA
     - 2.32
     - 4.76

6 pF gained only 0.04 fA, because gs_hamp's folded part (2.1 fA) is then the larger one. The switched
plate floated in the high range and needed a select at VDDA level from gs_bias, a port more on two
blocks. The fixed plate moved the high range little at tt (``function`` 1.769 to 1.733 %,
``hr_nonlin`` 0.093 to 0.103 %, ``en_first`` 0.25 to 0.22 %), and the 100 Hz row read 4.34, 4.11 and
4.76 fA at tt, ss_cold and ff_hot. On the array bench with VSSA wired, however, the plate on VSSA passed
the bounce of VSSA on to VIN (note 38). The same 3 pF now runs from VIN to VREF, which is the same AC
ground for the noise, and sits in gs_channel, since gs_inbuf has no VREF pin. The noise figures of the
final circuit are those of the CI run named in ``README.md``.

Every form of the larger load stopped ``channel_lr`` at reltol 3e-4 in a run at tt, with a time step
too small at VREF in the supply ramp or at the first CLK edge. The fixed plate stopped while gs_bias
still held the unused select, and ran through without it. An ideal 3 pF capacitor in place of the MIM,
and the deck at reltol 1e-4, ran through. The point decks of the low ranges already run once more at
1e-4 when they stop (note 35). ``channel_lr`` first got the same retry in its control block, which did
not serve (note 39).

38. Array effect with VSSA wiring and ELEC at VREF + 0.3 V
-----------------------------------------------------------

Bench ``array`` now gives each side's VSSA its own 1 Ohm to the ideal ground, as VDDA and VDDD have. The
references, the controller's buffers and the electrodes stay on the ideal ground, and the counter
electrodes sit 0.1 V above VREF, so that ELEC runs at VREF + 0.30 V with 1 uA (``elec_over_vref_v``
reads 0.3045 V). With VSSA wired, ``array_effect`` read up to +0.73 % at tt, against the limit of 0.1 %
and -0.031 % on the former bench. The array's channels carried more current than the lone one.

Each run below is the array deck at tt (reltol 1e-3, 2 ns step cap), changed in one item at a time,
through ``signoff sim signoff/gs_array8.toml array --corner tt`` in a copy of the tree. The load on VIN
differs between the groups: in the first group it was the low-range plate of note 37, floating in the
high range, in the second the fixed 3 pF from VIN to VSSA, and in the third the 3 pF from VIN to VREF.

.. list-table::
   :header-rows: 1
   :widths: 70 16

   * - Array deck
     - Effect (%)
   * - VIN plate floating: no VDDA decoupling
     - +0.728
   * - VIN plate floating: 25 pF of MIM a channel in gs_array8
     - +0.343
   * - VIN plate floating: 50 pF a channel in gs_array8
     - +0.212
   * - 3 pF from VIN to VSSA: 25 pF a channel in gs_array8
     - +0.544
   * - The same, VSSA of the array through 1 mOhm
     - -0.148
   * - The same, 10 nF from the array's VSSA to the ideal ground
     - -0.113
   * - The same, ELEC at VREF + 0.2 V
     - +0.576
   * - The same, 25 pF inside gs_channel, so the lone channel has it too
     - +0.556
   * - The same, 50 pF inside gs_channel
     - +0.382
   * - The same, 100 pF inside gs_channel
     - +0.217
   * - The same, the clock buffers of both sides on the ideal ground
     - +0.530
   * - The same, gs_nol of every channel on the ideal ground
     - -0.188
   * - The same, gs_hamp of every channel on the ideal ground
     - +0.554
   * - The same, gs_guard, gs_rbk and gs_bias on the ideal ground
     - +0.559
   * - The same with gs_scquad from its schematic
     - +0.518
   * - The same, the arms' bottom plates on VREF in place of VSSA
     - +0.463
   * - 3 pF from VIN to VREF: 25 pF a channel in gs_array8
     - +0.023
   * - 3 pF from VIN to VREF: 50 pF a channel in gs_array8
     - -0.023
   * - 6 pF from VIN to VREF: 25 pF a channel in gs_array8
     - -0.023

The drivers of gs_nol take most of it: their edge currents return through VSSA, and eight channels
switch on the same edges. VSSA then bounces at the instants at which the switches open. Neither more
decoupling nor the arms' bottom plates on VREF removed the effect, so the bounce does not enter mainly
through the arms' plates. It enters through VIN. The hold capacitor's bottom plate is on VSSA, so HOLD carries every
bounce of VSSA, and gs_inbuf, which follows HOLD up to tens of MHz, passes it on to VIN, where arm C
samples it. The plate of note 37 from VIN to VSSA made this stronger. The 3 pF now runs from VIN to
VREF in gs_channel and holds VIN to VREF above the buffer's bandwidth, where the bounce lies. The effect
reads +0.023 % with the 25 pF a channel of design note 33, which stays, and is within the limit with
either decoupling. The lone channel's current moved from 1.0195 to 1.0186 uA. ``make array_corners``
on commit fe052f5 read -0.0005 % at ss_cold and +0.078 % at ff_hot.

Three runs of this study stopped on a time step too small in the supply ramp (at 0.15 to 0.38 us, VDDA
at 1.0 to 2.5 V) with reltol 1e-3, with and without KLU. The deck of one of them ran through the ramp at
3e-4 and at 1e-4. Two of them (gs_scquad and gs_inbuf on the ideal ground) were not run again and are
not in the table. The final circuit ran through at 1e-3 in every run made of it (the study at tt, the CI
runs and ``make array_corners``), and the deck stays at 1e-3 with KLU (note 39). The runs with KLU took
1407 to 1620 s of analysis time and those without 1609 to 1671 s, all on a loaded machine and with no
pair of the same circuit, so the comparison is rough. The CI run of 8c1f0aa took 1021 s on the former
bench.


39. A retry inside a deck does not serve the sign-off
-----------------------------------------------------

``channel_lr`` and the array deck first ran again at a tighter reltol inside their control block when a
run stopped. In the two-core ``.ci/run`` of commit fe052f5, ``channel_lr`` at tt stopped at 0.68 us
(time step too small at VREF), ran again at 1e-4 and printed every figure, but signoff counts a run
whose log holds a stop as one that gave no value, and rows ``en_park_low_lr``, ``en_park_high_lr`` and
``en_first_lr`` failed. The point decks retry from ``scripts/channel_sim.py`` as a second ngspice run, so
their logs hold no stop. ``channel_lr`` now runs at reltol 1e-4 from the start, which ran through at
every corner, and the in-deck retry of the array deck is gone. The array deck at 1e-3 can still stop in
its supply ramp, which would fail its rows. It ran through in every run of the final circuit.

40. Readback multiplexer: latch state without VDDD
--------------------------------------------------

Without VDDD neither pull-down of a gate's level shifter (XMSkA, XMSkB) conducts. During a VDDA ramp
sel_b rose through XMSkC, which turned XMSkD off and left sel floating where the ramp put it (1.52 to
1.58 V at tt, 1.32 to 1.39 V at ss_cold, 1.72 to 1.78 V at ff_hot). All eight NMOS halves then conducted
(``rbk_mux.vddd_off_on`` 8 at every corner), and a gate that was selected when VDDD fell stayed on
(``vddd_drop_on`` 1), figures of the ``rbk_mux`` bench of commit 0b1be08 run on the cell of 42b7bbf. A
weak pull-down on sel alone would not serve, because XMSkD overrides it in the selected state. XMSkE
(PMOS 0.35/20 um, VDDA to sel_b, gate on VDDD) and XMSkF (NMOS 0.35/0.45 um, sel to VSSA, gate on sel_b)
make the deselected state the only stable one without VDDD. Both rows read 0 gates at every corner and
crossing. The selected channel draws 0.55 uA through XMSkE, which raises ``rbk_mux_power`` from 0.01 to
1.84 uW at tt.

41. Controller parameter rules and the settle comparison
--------------------------------------------------------

gs_ctrl accepted CONVERT before RSEL rises (SLOT_CYCLES 640, LEAD_CYCLES 1, STROBE_CYCLES 1, GAP_CYCLES
3, CONVERT_LEAD_CYCLES 638) and a select window that never opens (GAP_CYCLES 320, CONVERT_LEAD_CYCLES
321). Two elaboration rules now refuse both, ``GAP_CYCLES <= CONVERT_AT`` and ``2 * GAP_CYCLES <
SLOT_CYCLES``, and ``tests/test_ctrl_rules.py`` elaborates a refused set for every rule in Icarus and
Yosys. The second rule cannot fail alone, since the others imply it.

``rbk_mux_settle`` compared RBK with the selected buffer's own output, which the 10 pF line kicks along
with RBK, so the two cancelled. It now compares RBK at CONVERT with that output at the start of the
slot, before the gate opens. The figure stayed at or below 0.0003 mV, because the buffer recovers within
3.2 us, and ``tests/test_rbk_mux_bench.py`` holds a kicked buffer for which the old comparison read 0.
