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
