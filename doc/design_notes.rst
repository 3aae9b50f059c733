Design notes
============

Failures met while the first cut was designed, each with its cause and fix.
Figures are from hand runs of ngspice at tt unless a bench is named.

Conversion gain short by 5 dB
-----------------------------

The first receiver, with a 120 um transconductor, gave 10.2 dB. A probe of
the gate voltage showed only 2.6 times the available source voltage across
Cgs, because the wide device and its Miller capacitance leave too little
reactance for a gate inductor of Q 10. M1 was cut to 64 um and Lg raised to
15.8 nH, which gave 12.8 dB.

Tank too lossy to switch the pair
---------------------------------

With grounded bank switches and a 7 nH tank the passive tank resistance was
290 ohm at code 6 and the LO swing 0.37 V peak differential, so the pair did
not commutate hard. The bank switches were made differential (one switch
between the two MIMs, for twice the Q at the same width), the tank was raised
to 8 nH and the RC lag of the coupling gates lost its MIM, which gave a
0.6 V swing, 0.87 of ideal commutation and 14.3 dB.

Gain margin at typical
----------------------

The IF gain is set by R_L times the M1 transconductance, and R_L times the
cell current is fixed by the IF common-mode level. Three changes took the
gain from 15.1 dB to about 15.9 dB in hand runs: R_L 180 ohm, the coupling
tail cut from 0.5 to 0.3 mA so that M1 takes more of the cell current, and
vcmref at vdd - 0.18 V. The coupling factor is then near 0.18, still above
sin of the coupling lag needed to reject the wrong sense (see the design
review, Q1), but it leaves less margin against tank mismatch. The gain at
slow and fast corners is in the README's table.

Operating point of the wrong-sense drive
----------------------------------------

The first start-up deck drove the Q tank with a cosine from t = 0, so the
operating point carried 2 mA of DC across the Q tank, and the coupling pair
copied 72 mV of offset onto the I cell's IF pins. The bench correctly failed
on its 5 mV check. The drive now rises with a 1 ns envelope from zero.

Latched start is slow
---------------------

From 225 mV forced between the IF nodes the receiver oscillates and locks,
but only after about 150 ns at tt, because the IF nodes must first discharge
through R_L and the 2 pF load while the AC-coupled pair gates recover. The
row latch_start holds it to 200 ns.
