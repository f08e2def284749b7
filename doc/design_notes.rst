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
0.36 % lower. The sign-off therefore holds about 300 CPU-minutes, and the 30-minute aim stays open in
``signoff/pending`` after the three recorded attempts (67, then 51 minutes, then the tolerances above).
