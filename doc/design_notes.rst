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
vcmref at vdd - 0.18 V. The larger coupling lag described below took 0.2 dB
of it back (15.62 dB in bench rx at tt). The coupling factor is then near
0.18, which leaves less margin against tank mismatch. The gain at slow and
fast corners is in the README's table.

Operating point of the wrong-sense drive
----------------------------------------

The first start-up deck drove the Q tank with a cosine from t = 0, so the
operating point carried 2 mA of DC across the Q tank, and the coupling pair
copied 72 mV of offset onto the I cell's IF pins. The bench correctly failed
on its 5 mV check. The drive now rises with a 1 ns envelope from zero.

Latched start is slow
---------------------

From 225 mV forced between the IF nodes the receiver oscillates and locks,
but only after 168 ns at tt and 196 ns at ss_cold, because the IF nodes must first discharge
through R_L and the 2 pF load while the AC-coupled pair gates recover. The
row latch_start holds it to 200 ns.

Wrong quadrature sense stays stable
-----------------------------------

After the coupling tail was cut to 0.3 mA, bench startup run b (tanks driven
into the wrong sense for 20 ns, then released) stayed at +90 degrees with a
lower amplitude, at tt and ff_hot. The coupling lag of about 35 degrees was
too small for the weaker coupling. Raising the series rppd of the coupling
gates from 3 to 5.9 kohm (about 55 degrees) fixed it: run b locks to -90
degrees within 27 ns at every corner. Raising the tail back to 0.4 mA also
fixed it in a hand run, but costs gain.

LO drift after start-up
-----------------------

The LO drifts down by 15 to 20 MHz over the first 200 ns while the bias
settles, so a tone placed 20 MHz above the code search's frequency landed
35 MHz above the LO of the main run. Bench rx now settles 260 ns at the chosen
code with no RF, measures the LO where the main run is analysed, and places
the tone from that figure. The IF of the main run is then near 23 MHz, the
remaining 3 MHz being pulling by the RF tone.

Operating-point offset under mismatch
-------------------------------------

At ss_cold with mismatch, 5 of 20 samples show more than the 5 mV allowed
between the IF nodes at the operating point (up to 8.5 mV, sigma 2 mV). The
offset is the pair's current mismatch times R_L, with a smaller share from
the coupling pairs. Four attempts were run on an operating-point-only deck
over the same 20 samples:

* R_L at four times the area: 8.3 mV worst, so the load is not the cause.
* Coupling pairs at L 0.5 um: 7.5 mV worst.
* Pair units at L 0.2 um, coupling pairs at L 0.2 um: 6.3 mV worst.
* Pair units at L 0.3 um, coupling pairs at L 0.3 um: 4.5 mV worst (20 um
  units at L 0.3 um: 3.8 mV).

The longer pairs triple the pair's gate capacitance, which lowers its
switching speed and moves the tank, and they were not carried into the
design in this cut. The rows mc_lock and mc_phase stay pending.

Gain at ff_hot
--------------

At ff_hot the gain is 14.66 dB, 0.34 dB under the limit, because the
transconductor's fT falls at 85 C while the IF drop, and so R_L times the
cell current, is fixed by vcmref. The row conv_gain stays pending.

Input compression not measurable
--------------------------------

Bench p1db steps the RF from -50 to -20 dBm and the gain does not fall by
1 dB. Above about -17 dBm the two oscillators lose quadrature lock before the
gain compresses, so the stretch row p1db is not measured.
