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

The enable rework below shortened it, because the common-mode loop no longer
pushes the gates while the IF nodes recover: 44.6, 94.9 and 53.6 ns at tt,
ss_cold and ff_hot (bench latch, before the gain changes).

Wrong quadrature sense stays stable
-----------------------------------

After the coupling tail was cut to 0.3 mA, bench startup run b (tanks driven
into the wrong sense for 20 ns, then released) stayed at +90 degrees with a
lower amplitude, at tt and ff_hot. The coupling lag of about 35 degrees was
too small for the weaker coupling. Raising the series rppd of the coupling
gates from 3 to 5.9 kohm (about 55 degrees) fixed it: run b locks to -90
degrees within 27 ns at every corner. Raising the tail back to 0.4 mA also
fixed it in a hand run, but costs gain.

LO drift after start-up (corrected)
-----------------------------------

An earlier note put a 15 to 20 MHz LO drift over the first 200 ns down to the
bias settling, and 3 MHz of pulling down to the RF tone. Both were the solver.
A reset in a deck restores the configuration's options, so in bench rx only
the code search ran by the trapezoidal rule and the settle and main runs ran
by gear at 10 ps, which reads the LO about 0.6 percent low and takes longer
steps with the tone on. With the trapezoidal rule at 5 ps and no RF, the LO
at code 3 falls by 2.1 MHz over the first 260 ns (2444.9 MHz from 25 to
50 ns, 2442.8 MHz from 200 to 260 ns), 0.7 MHz of it after 100 ns, and the
-50 dBm tone pulls it by 0.02 MHz. Bench rx kept a settle run for that
reason, because the search read each code 12 to 22 ns after its step, until
the study under "Length of the bench runs" removed it.

Integration method and step
---------------------------

The study (``make convergence``, a copy of bench rx's settle and main runs at
tt, code 3, vtune 0.6 V, -50 dBm, the tone 20 MHz above each setting's own
settled LO) halves the step from 20 to 2.5 ps for both methods.

========  ======  ===============  =========  ================  ==========
method    step    LO, RF on (MHz)  gain (dB)  pull by RF (MHz)  CPU (s)
========  ======  ===============  =========  ================  ==========
gear      20 ps   2371.46          15.698     -55.90            127
gear      10 ps   2424.95          15.626     -3.02             149
gear      5 ps    2439.23          15.672     -0.01             212
gear      2.5 ps  2442.84          15.679     -0.01             456
trap      20 ps   2425.27          15.727     -9.75             97
trap      10 ps   2439.30          15.680     -0.02             132
trap      5 ps    2442.83          15.680     -0.02             211
trap      2.5 ps  2443.73          15.680     -0.01             440
========  ======  ===============  =========  ================  ==========

Halving the trapezoidal step from 5 to 2.5 ps moves the LO by 0.037 percent
and the gain by 0.001 dB, so the trapezoidal rule at 5 ps is the cheapest
setting within 0.1 percent and 0.05 dB (at 10 ps the LO still moves by
0.14 percent). Both configurations set the method in their options, so
every reset keeps it, and every tran line steps at 5 ps. A 260 ns
whole-receiver transient then takes about 105 CPU seconds, about 35 percent
over the 1.5 CPU minutes budgeted for it. Note that ngspice keeps options as
variables of the same name, so a control variable called method is
overwritten by every reset.

Step of the start-up, receiver and compression benches
-------------------------------------------------------

A second study (``study/step.sp`` and copies of benches rx, startup and lo,
run by ``signoff sim signoff/dev_step.toml`` on 60ad577's parent) compared
5 ps with 10 ps by the trapezoidal rule. Each figure's change is given
against its row's margin at that corner.

=============================  =========  ========  =========  ===============
figure                         corner     5 ps      10 ps      share of margin
=============================  =========  ========  =========  ===============
conv gain (dB)                 tt         17.069    17.071     0.06 percent
I/Q phase error (deg)          tt         0.375     0.358      0.66 percent
drop (mV)                      tt         188.17    188.20     0.23 percent
headroom (mV)                  ss_cold    378.16    377.28     0.49 percent
lock from en, run a (ns)       ss_cold    136.1     136.6      0.73 percent
wrong-sense lock, run b (ns)   ss_cold    41.6      37.4       2.6 percent
lo_high (MHz)                  ss_cold    2522.2    2518.3     10.1 percent
=============================  =========  ========  =========  ===============

The trapezoidal rule reads an oscillator low by f (2 pi f h)^2 / 12, 0.20
percent at 10 ps and 0.05 percent at 5 ps, so 10 ps reads 0.14 percent under
5 ps. The integration study's readings at 2.5, 5 and 10 ps (2443.73, 2442.83
and 2439.30 MHz) extrapolate to 2444.03 MHz at no step and to 0.196 percent
low at 10 ps. Every
figure of bench rx moves by under 0.7 percent of its margin, and the start-up
figures by under 3 percent, for 0.5 to 0.7 of the CPU time. Benches rx,
startup, latch, p1db and the core's start deck now step at 10 ps. Bench lo
stays at 5 ps, because lo_high moves by just over a tenth of its margin. A
copy of bench s11 at 10 ps read -11.10 and -11.02 dB at tt for the 0.5 and
2.5 nH bond wires against -10.84 dB for the worse one at 5 ps, 9 percent of
the margin at tt and more than a tenth of the smaller margin at ss_cold, so
bench s11 stays at 5 ps too, as do the model's block runs.

The start-up decks seed both tanks with fixed-seed random currents. At a new
value every 20 ps each value is a breakpoint, and the start-up runs took
about three extra points per breakpoint at either step. A 60 ns start from
the operating point at ss_cold took 75 CPU s with a value every 20 ps, 61 s
every 50 ps and 49 s with a single kick in place of the seed (run at the same
time on the shared machine). A value every 50 ps is still white over the
tank's band (its hold shapes the seed 0.2 dB down at 2.44 GHz), so the decks
now use 50 ps, with the seed's size taken from ``.noise`` as before. With
both changes the 20 mismatch samples at ss_cold (``signoff sim ... startup
--corner ss_cold --samples 20`` with the benches of 6b16dad) locked within 96.0 to
172.4 ns, against a worst of 178.5 ns at 5 ps and a seed every 20 ps, with a
worst phase error of 2.84 deg against 2.85 deg. The runs took 210 CPU s
each against about 630 s.

Length of the bench runs
------------------------

Bench rx ran a 200 ns code search, a 260 ns run at the chosen code that
only placed the RF tone, and a 260 ns main run analysed over its last two IF
periods after 160 ns. The main run measures its own LO over the analysed
window and analyses the IF that it shows, so the tone is now placed 20 MHz
above the search's reading of the chosen code and the run that placed it is
gone.

To size the main run, bench rx was run once at each corner with a 260 ns
settle (``signoff sim`` with ``tsettle`` at 260 ns, on the deck of 98e2778
with its settle run removed and the tone placed from its 25 ns search). ``python3 -m study.settle rx FOLDER``
cuts each main run where a run with a shorter settle would end (the settle
plus 100 ns) and measures the cut record as bench rx does. The table gives
the change of each figure against the 260 ns settle. The tolerance is a tenth
of each row's margin at that corner, at least 0.108 dB of gain, 0.26 deg,
0.94 mV of drop, 17.8 mV of headroom and 0.68 mW.

========  =========  ========  ========  =======  ========  ========  ========
settle    corner     gain      I/Q       drop     headroom  power     LO
========  =========  ========  ========  =======  ========  ========  ========
60 ns     tt         +0.010    -0.012    +0.68    -0.47     +0.016    +0.27
60 ns     ss_cold    +0.008    +0.006    +0.79    -0.17     +0.018    +0.03
60 ns     ff_hot     +0.016    +0.016    +0.68    -0.63     +0.017    +0.34
80 ns     tt         -0.003    +0.020    +0.12    +0.35     +0.002    +0.03
80 ns     ss_cold    -0.004    +0.002    +0.12    +0.27     +0.001    -0.01
80 ns     ff_hot     -0.001    +0.024    +0.18    +0.27     +0.004    +0.09
========  =========  ========  ========  =======  ========  ========  ========

Units are dB, deg, mV, mV, mW and MHz. Every longer settle stays within the
tolerance as well, while a 40 ns settle leaves a record shorter than the
analysis accepts (two IF periods and 50 ns). The main run therefore settles
for 60 ns. After 60 ns every figure errs on the pessimistic side except the
gain, which reads at most 0.016 dB high, and the I/Q phase error at tt,
which reads 0.012 deg low. The device voltages of the records
cut at 165 ns equal those of the whole 360 ns runs at tt and ss_cold.

The search only has to find the code nearest 2.442 GHz, and the codes lie
about 50 MHz apart. In the same runs a reading of 10 cycles from 8 ns after
a step of the code lay within 0.45 MHz of the reading from 12 ns, while
code 0, which is read as the oscillator starts, read up to 2.4 MHz high.
Each code is now held
15 ns and read over 10 cycles from 8 ns after its step, 120 ns in all. The
main run recorded two periods of a 19 MHz IF after its settle. Both the
0.45 MHz figure, which compares two readings of one stepped run, and the
19 MHz record were replaced after settled references at every corner (see
"Search error and the main run's record").

Bench rx as committed in 5d081e6 (the tt run made before one comment of the
deck was reworded) then read a gain of 17.08, 17.80 and 16.09 dB, an I/Q
phase error of 0.40, 0.34 and 0.43 deg and a drop of 188.7, 187.5 and
191.0 mV at tt, ss_cold and ff_hot, 378.0 mV of headroom at ss_cold and
4.74 mW at tt, each within the tolerance of the 260 ns settle's figure. The
IF came out at 20.9, 19.9 and 20.7 MHz. The runs took 305, 217 and 202 CPU s
while other runs shared the machine.

Bench startup recorded 250 ns in both runs. Run a, the start from en at 5 ns,
now records 225 ns, which is en plus the 200 ns limit plus the 20 ns final
window that the lock is judged against, so a lock at the limit can still be
read. Run b is released at 20 ns and locked 36 to 42 ns later at the corners,
so it records 100 ns, room for a lock 60 ns after the release. A lock inside
the last 20 ns of a record is judged against values that have not settled,
so it counts as no lock, as does a record whose last cycle is out of its
band or whose final sense is wrong. Such a record prints a lock time of 1 ms,
which fails every row that judges it whatever the record's length. A record
that stops while the tanks still run at two frequencies in its last 20 ns
still fails the measurement, and its rows read "not measured".

Bench startup as committed in a4b2fd5, with its 20 mismatch samples at
ss_cold (``signoff sim`` with ``--samples 20``), locked run b 29.9 to 44.9 ns
after the release and read a worst lock of 172.3 ns from en (sample 17) and a
worst phase error of 2.86 deg. The nominal runs read 78.4 and 35.8 ns at tt
and 136.1 and 41.6 ns at ss_cold for runs a and b. Sample 17 starts late and
its amplitude overshoots its final value by about 5 percent near 260 ns, so
its lock time follows the record's length. One run a of that sample recorded
for 400 ns and cut at 205, 225, 250, 275, 300 and 400 ns reads 163.1, 172.3,
178.5, 180.2, 179.4 and 174.8 ns, where 178.5 ns is also the worst figure
of the sign-off run of 76ba9da with the former 250 ns record. The 225 ns
record thus reads this sample up to 8 ns earlier than a longer one. A sample that a longer record reads up to about
8 ns over the limit could therefore pass on the 225 ns record. The records
now run on until their reading is settled (see "Start-up read on settled
records"), which closes this gap.

The planted fault q_coupling_direct, applied to a copy of 26d5bac with its
layout rebuilt, locks the cells in antiphase at tt (+178.7 deg in run a), and
bench startup prints 1 ms for both runs, so osc_start fails by its figure. Since
records run on until they settle, a core that never locks runs every
start-up record to its last checkpoint, so the fault is now aimed at the
latch start, one record where bench startup has two. On a copy of 50dc17b
with the patch applied and the layout rebuilt, bench latch at tt runs to
300 ns, never locks and prints 1 ms, so latch_start fails by its figure, in
146 s against about 400 s for bench startup's two records.

Stepped LO readings
-------------------

Bench lo read each 22 ns state 12 to 22 ns after its step and read state 0
while the oscillator started. With the trapezoidal rule at 5 ps a stepped
state settles within 0.1 MHz 12 ns after its step, so the states stay 22 ns
long and a 28 ns lead now holds state 0. The bench then holds its best code
at each tuning end from power-up, and fails when the settled and stepped
readings differ by more than 2 MHz (at most 0.49 MHz at any corner before
the gain changes).

S11 tone images
---------------

The images of the tones about the LO fell 0.44 Hann bin from the tones. With
the old tones no LO 20 MHz clear of every tone keeps the images 3 bins away
in a 200 ns window. The window is now 250 ns and the tones are at 2400, 2408,
2416 and 2480 MHz. The trim aims at 2458 MHz, inside the 2454 to 2460 MHz
range that is free of images, and the measurement fails outside it. The aim
sits 1 MHz above the middle because the LO falls by up to 1.5 MHz between
the trim window and the analysed window, and the trim's second step follows
the slope of a parabola through its three points, because a straight secant
left the LO 0.1 MHz from the limit at ff_hot. Since the trim and the record
share one transient, the trim aims at 2457 MHz (see "Bench s11 in one
transient").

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

The 5 mV bound itself was the fault: a latched pair puts the pair current on
one side, about 250 mV, while mismatch alone puts up to 16 mV there in
samples that lock. The bound is now a quarter of the pair current times R_L
(63 mV), every bench prints the offset (op_offset_mv), and the pairs keep
their 0.13 um units.

Input compression not measurable
--------------------------------

This note and the bound of -19 dBm in it are withdrawn. They rest on a lock
that accepted any lag of Q from 0 to 180 degrees, and on gains read at IFs
from 21.4 to 32.7 MHz. See "Input level under a strict lock" below.

Bench p1db steps the RF from -50 to -20 dBm at tt, and the gain moves by
+0.35 to -0.06 dB, so there is no 1 dB compression. The study ``make
lock-loss`` continues in 1 dB steps to -15 dBm. The lock holds at -19 dBm
(16.71 dB) and is lost from -18 dBm, where Q slips cycles against I. The gain
falls by more than 1 dB only on unlocked records (15.83 dB at -17 dBm), so
the stretch row p1db is not measured. A strong tone also swings the LO phase
of Q against I within each IF period, by 1 deg at -50 dBm, 17 deg at
-28 dBm and from -168 to -47 deg at -20 dBm, while the mean stays within
1.3 deg of quadrature.

The row is now decided as a lower bound. Bench p1db steps the available
power through -50, -30, -24, -20, -19 and -18 dBm within one run and prints
the highest level at which the gain is within 1 dB of the -50 dBm figure and
the lock holds (ip1db_dbm), with the lowest level at which the lock is lost
(lock_lost_dbm). When no level loses the lock, the bench says so and prints
no lock_lost_dbm. The lock is judged as in the lock study, which now takes
the judgement from the bench.

To size the holds, the bench of 26d5bac was run once at tt with a 260 ns
first settle and 100 ns after each step, and ``python3 -m study.settle p1db FOLDER`` cut
each level where a shorter settle would end. After a step the tone's pull on
the LO settles slowly, by 3.9 MHz over 100 ns at -20 dBm, and while the LO
moves the two IF periods of the window are not whole, so the crossing
frequencies of I and Q can part by more than 0.1 percent without a slipped
cycle (at -20 dBm 60 ns after the step). Each later level therefore settles
for the shortest time, and at least 20 ns, after which the lock verdict stays
as after 100 ns and the gain stays within a tenth of its margin to the 1 dB
line. The first level settles for 60 ns, as in bench rx.

======  ======  ==================================
level   settle  gain against the 100 ns settle
======  ======  ==================================
-30     20 ns   +0.037 dB
-24     20 ns   +0.099 dB
-20     80 ns   +0.024 dB
-19     60 ns   +0.032 dB
-18     20 ns   lock lost at every settle, 0 to 100 ns
======  ======  ==================================

In bench p1db at tt (``signoff sim`` on 26d5bac) the small-signal gain is
17.09 dB, the gain is 17.24, 17.53, 17.03 and 16.71 dB at -30, -24, -20 and
-19 dBm with the lock held, and the lock is lost at -18 dBm, so the bench
prints -19 dBm. The stepped levels agree with the separate runs of the lock
study at -20 and -19 dBm within 0.03 dB. The run took 737 CPU s for 942 ns
of transients while other runs shared the machine, well over the 4 CPU
minutes budgeted, because the holds at -20 and -19 dBm need 80 and 60 ns of
settling.

Gain margin at fast and hot
---------------------------

The first cut gave 14.66 dB at ff_hot. A probe of the tt run found the gate
at 4.6 times the available source voltage, where a matched input with the
transconductor's own Cgs would give 7.9, because the Miller share of Cgd
(the tail swings 1.2 times the gate at the RF) adds about 50 fF to each
83 fF gate. About 83 percent of M1's RF current reached the IF. Because the
common-mode loop fixes the drop, R_L times the cell current is constant, so
the gain follows gm/I of M1, the share of the cell current that carries
signal, and the RF input's gate capacitance. The attempts, each a settled
run at ff_hot with the RF tone 20 MHz above the LO (trapezoidal rule, 10 ps):

* vcmref at vdd - 0.19 V instead of vdd - 0.18 V, nothing else: +0.23 dB.
  The loop only raised the current.
* R_L 198 ohm with the same drop: +0.46 dB (15.23 dB).
* Then M1 cut from 64 to 48 um with the gate inductor raised to 20 nH:
  15.46 dB. At 22 nH the input passed its resonance and gave 14.98 dB.
* Then the tank inductor raised from 8 to 10 nH for a larger LO
  (0.87 V against 0.65 V peak): about +0.1 dB, not kept, because the
  commutation was already near its limit and the tank swing adds device
  stress.
* Then the coupling tail cut from 0.3 to 0.2 mA: 15.94 dB. Less of the
  cell current in R_L carries no signal, so R_L rises at the same drop.
* Then R_L drawn in rsil (200 ohm at tt) in place of rppd: 16.22 dB. rppd
  falls by 9 percent at the fast corner and 85 C while rsil rises by
  2 percent, and the loop holds the drop, so M1 runs at a lower current
  density where its gm/I is higher.

The kept design is the last one with the gate inductor at 20.5 nH for the
input match (16.17 dB at ff_hot and 16.86 dB at tt in the same kind of run).
With the 48 um transconductor the match narrowed, and a 19 nH gate inductor
gave -7.6 dB at 2.40 GHz with the 0.5 nH bond wire at ss_cold. At 20.5 nH
the input is centred on the 1.5 nH bond wire and bench s11 gives at worst
-11.1 dB (ss_cold, 2.5 nH) and -11.2 dB (ff_hot, 0.5 nH).

The weaker coupling (m near 0.12) still leaves a wrong-sense start: bench
startup run b locked in 35 ns at tt and 31 ns at ff_hot.

IF regeneration of the pair
---------------------------

The pair's gate coupling corner (5 kohm, 0.46 pF, about 69 MHz) is about
three times the bench IF. A hand estimate gave the pair a loop gain near 0.1
at the bench IF, which would raise the gain there by about 0.4 dB over the
1 MHz figure. ``make if5`` runs bench rx with a 5 MHz IF at every corner.
On the final circuit with the extracted core it gave 17.13, 17.87 and
16.17 dB at tt, ss_cold and ff_hot, against 17.07, 17.79 and 16.08 dB at the
20 MHz bench IF (bench rx in the sign-off run of the same commit). The lower
IF reads higher by 0.06 to 0.09 dB, which is the IF pole's roll-off, so no
regeneration lifts the bench figure. The corner was kept, since raising it tenfold would have loaded the
tank with the gate resistors or divided the LO at the pair gates.

Coupling gates routed through the tank crossing
-----------------------------------------------

The first drawing of the core placed all four phase resistors across the
centre, so cell I's coupling-gate wires climbed through the tank crossing
while cell Q's ran straight. Extraction gave kia and kib about 7.2 fF against
6.4 fF on kqa and kqb, and 0.65 fF from tip straight onto kia, and the start-up
bench read an I/Q phase error of 1.38 degrees at tt against 0.015 degrees on
the schematic. Each cell's phase resistors now lie in line with its own
coupling-gate buses and the crossing is made on the tank feeds, where the node
impedance is low. The coupling-gate nets agree within 0.01 fF between the
cells, and the error is 0.26 degrees (bench startup of the core's own
configuration at tt).

Rule misses in the first drawing
--------------------------------

Two phase resistors stacked above each other had their salicide blocks
0.37 um apart (Sal.b asks for 0.42 um), and the single drain landing of the
two-finger coupling unit had 0.09 um2 of Metal2 (M2.d asks for 0.144 um2).
The resistor rows were moved apart and the landing widened to 0.5 um.

What the core row can see
-------------------------

core_lock reacts to anything that detunes one tank against the other and to
tank signal that reaches a coupling gate of the same cell. It does not react
to loads that both cells get alike. End dummies tied to tip and tqp alike,
about 25 fF on each, left the phase error at 0.12 degrees, while the same
dummies on cell Q alone gave 14 degrees and no lock, and 20 fF on tqp in the
schematic gave 7.1 degrees. Both cells therefore get identical wiring on their
tank and coupling-gate nets, not only the two sides of each tank. The slip
that moves both cells alike stays as a planted fault that is not caught, and
is listed in ``signoff/pending``.

What LVS compares here
----------------------

A phase resistor drawn at half its length is refused by LVS (L 5.6 um against
11.2 um), so that slip needs no planted fault. A shorted dummy is dropped, and
a dummy whose gate is on another net is refused.

The circuit fault once the core is drawn
----------------------------------------

The receiver simulates the extracted core, so a patch to the core's schematic
alone makes LVS refuse the layout, and the fault run fails to run instead of
being caught. The planted coupling fault therefore also moves each cell Q
coupling unit's gate to the opposite bus in the layout script, and its build
remakes the layout.

Mismatch on the extracted core
------------------------------

The extracted netlist has one device for each finger (16 for each pair side
instead of 4 units), and the PDK draws its length mismatch once for each
instance. The rows under mismatch therefore see about half of the
schematic's pair mismatch spread when they simulate the extracted core.

Common-mode amplifier output in triode
--------------------------------------

The amplifier's inputs sat near 0.33 V, so its tail sat only about 0.8 V above
ground. With the output at the M1 gate voltage of ss_cold (0.70 V), the output
PMOS had about 0.11 V across it and left saturation, which cut the loop gain
to 16.5 dB. The dividers now halve instead of dividing by three, which lifts
the inputs to 0.48 to 0.57 V and the tail to 0.94 to 0.98 V. Longer pair and
mirror devices then give 32.3 to 33.9 dB (bench cmfb), and every device keeps
at least 41 mV of saturation margin.

Shared divider foot
-------------------

A first version opened both dividers with one shared switch. That left a path
from the IF nodes (at vdd) through both dividers into vcmref, which carried
1.8 uA while off. Each divider now has its own switch.

Coupling-tail leakage while off
-------------------------------

With en low the coupling pairs' gates sit at vdd through the tank and the tail
sinks see about 20 mV on their gates, which leaked about 4 uA at ff_hot. All
mirror sources now return through one en-gated foot switch, so the sinks are
stacked while off and the mirror ratios are unchanged.

Slow bias start
---------------

The replica feed needed 160 ns to charge vgp, and the M1 gates started from
0 V. The gates are now held near their bias by a weak replica while off, and
vgp at 0 V keeps M1's current at zero. A PMOS pulse lifts vgp in about 20 ns
after en rises. It leaves vgp up to 0.13 V high at ff_hot, which decays over
about 200 ns.

Amplifier acting during the turn-on transient
---------------------------------------------

An amplifier running from en integrated the turn-on transient of the IF common
mode and pushed the gates about 30 mV too high, so the tank amplitude
overshot by 21 percent. The amplifier now starts, and the hold is released,
at an internal delayed enable about 30 ns after en. The dividers close at en,
so they have settled by then.

Start kick from the amplifier's mirror
--------------------------------------

While the mirror's diode node charged at the amplifier's start, the output side
took the whole half tail current, and at tt the M1 current rose by about a
fifth. Mirror units of 1.2 um2 instead of 3 um2 cut this, and the lock time
from en at tt fell from 105.8 to 25.6 ns at a loop-gain cost under 0.5 dB.
The mechanism was read from the waveforms.

Hold accuracy at the corners
----------------------------

The weak hold tracks the M1 gate within -10, -21 and +29 mV at tt, ss_cold and
ff_hot. That error sets the lock time from en at the extreme corners, where
the common-mode loop must trim it after the delayed enable (25.6, 83.9 and
102.2 ns from en at tt, ss_cold and ff_hot, before the gain changes).

Core row held to layouts never drawn
------------------------------------

The core's configuration first listed every block of the receiver, the ones
outside the core as schematics with no layout. Its row core_lock was met on
the extracted core at every corner (77.5, 136.1 and 89.3 ns), but the
sign-off refused it because the other listed blocks had no layout. Those
blocks are now left out of the core's configuration, where the deck's own
include of the top brings their schematics, and the receiver's configuration
judges them. A run of the spec group alone then passed the row with the
same figures.

Parallel layout builds
----------------------

Two planted layout faults are built at once, and the PDK's PCell library
writes and removes fixed file names in the temporary folder, so one build
failed with a missing file. The Makefile now gives each build its own
temporary folder under build/.

Model gain from frozen states alone
-----------------------------------

The first model took the commutation factor from the frozen switching states
alone (0.567 at tt, 16 states; 0.569 with 64, so the sampling is not the
cause), M1's transconductance into a held tail (84.0 mS) and the IF load from
the block runs (180.6 ohm and 6.41 pF a side). It read 18.20 dB against the
transistors' 17.11 dB at tt, 1.1 dB high. A charge-sharing capacitance
estimated as the tail's capacitance times the span of the tail's IF swing
over the states (86 fF) brought it to 0.85 dB, but only by lowering the IF
impedance below what the running receiver shows, so that estimate was
dropped. Two runs of the receiver with an RF current injected into the tails
located the error. With 10 uA into both tails in phase, as M1 delivers it,
the differential IF is 84.8 ohm per unit tail current at tt, and the IF
impedance at the same frequency is 173.7 ohm a side, so the running
commutation is 0.488, 1.3 dB under the frozen states' figure. The frozen
states are quasi-static, while the pair switches within a fraction of the RF
period and its transfer at the LO carries a 36 degree lag. The model now takes
the size of the commutation from a run of the receiver with the tail current
injected, and only the shape of the time-variant transconductance from the
frozen states. It then reads 17.34 dB at tt against 17.11 dB.

Model fitted to the receiver it was compared with
-------------------------------------------------

The model above still took the commutation and the charge-sharing
capacitance from a 360 ns injection run of the whole running receiver, and
its frozen states from the waveforms of the rx flow. The product of the two
fitted terms is the measured tail-to-IF transimpedance, so the 1 dB
comparison tested M1's transconductance alone, and a changed design needed a
new whole-receiver run before the model could say anything. The quasi-static
sum of the frozen states (18.20 dB at tt) missed the tail capacitance and the
pair's finite switching. The model now solves the conversion matrix of every
net on a switching device over 32 states of a block transient of the
oscillator alone, with the admittances at each state from AC runs and the
time-invariant network swept over every sideband (see the model's document).
At tt it reads 17.23 and 17.20 dB for cells I and Q at a 21.9 MHz IF against
the transistors' 17.11 and 17.08 dB in the same bench, an error of 0.13 dB
(bench model by signoff sim at tt on 21d4a73). The oscillator block reads
the LO 1.9 MHz above the whole receiver, because it holds M1's gate bias at
the DC operating point and its IF common mode sits 4 mV under the closed
loops' level. At ff_hot one of the 20 drawn receivers, with its tanks only
0.3e-4 apart, stopped the quadrature solver on slow progress although it sat
on the solution; the solver now judges its result by the residual. The
first sweep of the time-invariant network also ended at 8.5 f_LO, exactly
where the IF-pole search put its highest sideband at f_LO / 2, so ff_hot
failed on a sideband 0.04 MHz past the sweep; the sweep now ends at 9 f_LO.

Model held at one bank code
---------------------------

The first prediction on a changed design missed its goal. With both IF load
resistors halved, the model read 13.93 dB at code 3 against 13.42 dB from
bench rx, +0.51 dB (``make model-predict`` on 345d524), while its own
comparison run at code 3 read 14.00 dB. The halved load doubles the current
that the common-mode loop sets, which lowers the LO by about 20 MHz, so bench
rx chose code 2, and the gain at code 2 is 0.6 dB lower. The model now
searches the bank code in its oscillator block as bench rx does and runs
every block at that code. The same change then reads 13.35 dB at code 2
against 13.42 dB, -0.07 dB, and Lg of 15 nH reads 16.05 dB against 15.91 dB
(``make model-predict`` on b785854).

Miller feedback in the transconductance
---------------------------------------

Loading M1 with the mean tail impedance of the switching states first gave
62.6 mS against 84.0 mS into a held tail, which looked like Miller feedback
through M1's gate-drain capacitance. The branch added to the tail had counted
the tail's own shunt (M1's drain, the off pair and the wiring) a second
time, and the current was read in the branch alone. With the branch made up
to the mean impedance less the shunt, and M1's drain current taken as the
branch's plus the shunt's, the figure is 84.04 mS: the feedback is
negligible, and the model keeps the loaded figure.

IF carried between the cells
----------------------------

IF currents injected into both cells in phase gave 132 ohm on cell I and
221 ohm on cell Q at 20 MHz, and 10 uA into cell I's tail alone gave cell Q
two thirds of cell I's IF. Each coupling pair's gate is tied to the other
cell's tank through its rppd, so it carries that cell's IF into its own. In
reception the two IFs are in quadrature, and with Q leading I by 90 degrees
the two cells read alike (173.7 ohm at 20 MHz). The IF impedance run now
drives the cells in quadrature, as the commutated IF does.

A failed operating point read as a result
-----------------------------------------

A model block with two capacitors in series on the tail's AC load left a
node with no DC path. ngspice gave up on gmin and source stepping, fell back
to a transient operating point, and the block read 5 uA of M1 current
without an error line. The model's runner now fails on "transient op
started", and the load is a resistor to a single capacitor.

Phase-noise estimate from the IF band
-------------------------------------

The first phase-noise estimate read -105.7, -107.2 and -104.7 dBc/Hz at tt,
ss_cold and ff_hot (bench model on a7725bd), 0.3 dB short of the stretch row
at ff_hot. Its excess noise factor came out near 35, which no LC oscillator
of this kind shows. It took the frozen states' noise at 1 MHz, which is the
IF band that the noise figure needs: there the coil is a short, so the IF
loads' thermal noise and the pair's flicker noise reach the held tank in
full. It also took the whole noise of i(tip) - i(tin) as the tank's
current, four times the noise of the tank's differential current (half the
difference). The estimate now takes the noise across the held tank at
f_LO + 1 MHz at each state, with M1 running and the gates free at the LO, and
weighs each state by its phase sensitivity (Hajimiri and Lee's form). With
the pairs off, the same run reads 0.98, 0.91 and 1.01 times 4kT/R_p of the
tank run, where the old scaling would read four times that, and the bench
now fails outside 0.8 to 1.25. The estimate reads -111.0, -111.5 and
-110.5 dBc/Hz with excess noise factors of 11.8, 15.3 and 9.9 (bench model by
signoff sim at each corner on f1f614a). The thesis reports -112.6 dBc/Hz at
1 MHz for its cell from periodic noise analysis with ideal passives
("Design of a low-power LNA-mixer-VCO cell for 2.4 GHz wireless
communications", section 4.2.1). No circuit change was made for the row.

Model block runs on a changed design
------------------------------------

With all four tank coils at 3.6 or 4.4 nH in place of 4 nH, bench model
stopped at tt with "tank 3 dB band reaches the end of the sweep" (``signoff
sim signoff/kagami_quad.toml model --corner tt`` on copies of 5966989). Two
causes were found. The oscillator block wrote its own copy of the coils at
4 nH, so its code search and LO ignored the change (2424.76 MHz in both runs,
the nominal design's figure), while every AC block took the changed top. The
tank sweep also spanned a fixed 10 percent either side of that LO, while the
3 dB band of a tank with Q near 7 reaches 7 percent from its resonance, which
sat at 2457.5 and 2230.8 MHz. The oscillator block is now built from the
top's own instances (its deck for the nominal design is unchanged, compared by
text), and the tank is first swept over 35 percent either side of the LO in
1 percent steps. The phase zero and the phase slope there (a parallel tank's
phase falls at 2 Q / f_r) place the tank and mismatch sweeps two 3 dB
half-bands either side of the resonance. The band edges are now interpolated
between grid points, which moves the tank's Q at tt from 6.960 to 6.942.

On copies of 43ef800 with the changed coils, bench model at tt runs through:

==========  ====  ===========  ===============  ============  ======================
coils       code  code margin  gain, bench IF   gain, 1 MHz   model less transistors
==========  ====  ===========  ===============  ============  ======================
3.6 nH      5     13.76 MHz    16.712 dB        16.701 dB     0.116 dB
4 nH        3     7.65 MHz     17.196 dB        17.319 dB     0.116 dB
4.4 nH      1     5.90 MHz     17.235 dB        17.432 dB     0.113 dB
==========  ====  ===========  ===============  ============  ======================

The 4 nH row is the worktree itself on 43ef800. Bench rx was not run on the
changed copies.

Settling of the oscillator block
--------------------------------

The block's comment said that it settles within 1 percent in 30 ns, which
was checked only as 2 percent between the halves of its 8 ns read window.
``make model-settle`` (``signoff sim`` of the dev configuration's
oscillator_settle at tt, ss_cold and ff_hot, run on e56d177, where the
configuration was still named dev_model_settle) holds the block for 400 ns
at the model's own code and reads the record cut every 5 ns from 30 ns as the
model reads its block. Against the 400 ns reading:

=========  ====================  ================  ================  ==========================
corner     amplitude, 30/40 ns   LO, 30/40 ns      tails, 30/40 ns   drift over the last 100 ns
=========  ====================  ================  ================  ==========================
tt         -0.019 / -0.017 %     +0.025 / +0.003   -0.022 / -0.017   0.0000 %, +0.0005 MHz
ss_cold    -0.015 / -0.009 %     +0.035 / +0.017   -0.017 / -0.010   +0.0001 %, +0.0028 MHz
ff_hot     -0.020 / -0.019 %     +0.009 / -0.008   -0.022 / -0.017   -0.0003 %, -0.0007 MHz
=========  ====================  ================  ================  ==========================

LO in MHz, tail currents in percent. The coupling lag agrees within
0.0003 deg and the IF levels within 0.55 mV. The claim stands with room to
spare, while the LO's 0.01 MHz held only from 50 ns at ss_cold. The block now
stops at 40 ns, where the worst corner reads the amplitude 0.019 percent low
and the LO 0.017 MHz high, and the reader refuses a window whose halves
differ by more than 0.2 percent (a record cut at 20 ns differs by
1.24 percent at ff_hot, at 25 ns by at most 0.06 percent). Bench model at tt
on 43ef800 then read the same gain at the bench IF and at 1 MHz and the same
IF pole as on 5966989 (17.196 dB, 17.319 dB, 141.7 MHz), a noise figure
0.0003 dB higher, and an I/Q phase error of 1.946 deg against 1.952 deg
through the tank's Q and the new mismatch grid.

Comparison record and the receiver's LO
---------------------------------------

The comparison ran 60 ns and two periods of exactly 20 MHz, with the tone
20 MHz above the oscillator block's LO. The whole receiver's LO sits under
the block's (-1.69 MHz at tt, -1.39 and -1.46 MHz with 3.6 and 4.4 nH
coils, bench model on 43ef800), which raises the IF, but a receiver LO above
the block's would have left the analysed window inside the settle without
an error. The record now holds two periods of a 19 MHz IF, for a receiver
LO up to 1 MHz above the block's, and the bench stops with the offset it
found beyond that. The gain read at tt moved from 17.089 to 17.088 dB. At
the three corners the offset is -1.69, -0.56 and -1.66 MHz at tt, ss_cold
and ff_hot (bench model on 2ce9813), so the worst with its sign, at ss_cold,
leaves 1.56 MHz before the limit.

Bench model on 2ce9813 (``signoff sim signoff/kagami_quad.toml model
--corner tt,ss_cold,ff_hot -j 3``) against 5966989's figures as the sign-off
run of b890e3f gave them:

=====================  ===================  ===================  ===================
figure                 tt                   ss_cold              ff_hot
=====================  ===================  ===================  ===================
gain_error_db          0.116 (0.11)         0.092 (0.09)         0.153 (0.15)
gain_bench_if_db       17.196               17.892               16.244
gain_1mhz_db           17.319 (17.32)       18.042 (18.04)       16.390 (16.39)
if_pole_mhz            141.7 (141.7)        133.7 (133.8)        144.7 (144.7)
nf_dsb_db              4.69 (4.69)          4.28                 5.19
pn_dbc_hz              -111.1 (-111.1)      -111.5 (-111.6)      -110.5 (-110.6)
code                   3 (3)                2 (2)                3 (3)
code_margin_mhz        7.65                 10.15                4.20
=====================  ===================  ===================  ===================

The figures in parentheses are those of b890e3f; the noise figure was judged
at tt only there, and the code margin was not printed.

Sign of the RF currents in the sweep
------------------------------------

The sweep's reader gave the RF source's currents with the sign of the
holding sources, which take the short-circuit current back, so they were the
negative of what the model's document and the conversion matrix's equation
call the source current. Every figure takes a magnitude or a ratio of two
cells, so no figure moved; the reader now negates them, and a test of the
reader on an ngspice network of known admittance holds the sign.

Gain terms the model leaves out
-------------------------------

``make model-terms`` on 3fb998e sized the two largest terms at tt. The
oscillator block's IF common mode sits 3.0 mV under the running receiver's
(1.0084 against 1.0114 V), so M1 carries 1.709 mA instead of 1.679 mA, and
the model reads 0.087 dB high for it. M1's RF current, which the model takes
from the off state, spans 2.7 percent of its mean over the frozen states,
and leaving that modulation out reads 0.027 dB low. Together they account
for 0.060 dB of the model's 0.116 dB lead at tt. Neither was built into the
model, because the common mode of the running receiver comes only from the
comparison.

Run time of bench model
-----------------------

Bench model at tt took 340.4 CPU s on 5966989, with the test suite running
beside it for its first two minutes, 321.4 CPU s on 43ef800 beside two other
runs of the bench, and 295.9 CPU s on 9ded8ca alone on the machine (the user
and system time of ``signoff sim``). The shorter oscillator block saves about
15 s, the longer comparison record costs about 4 s, and the tank's placing
sweep about 1 s, so the bench is not slower than before.

Search error and the main run's record
--------------------------------------

Bench rx reads each bank code from 8 ns after its step, so the search reads
code k from 15k + 8 ns after power-up, while the receiver's LO is still
drifting. ``make search-error`` runs the search as bench rx does and
then holds the chosen code from power-up for 400 ns with no tone, reading the
LO in 20 ns windows. The held run is 400 ns long to pass bench rx's 20 MHz
record and its 1 MHz reading, with 200 ns more to show the drift after that
reading. The figures below are from ``make search-error`` on b944163. Each
error is the held LO less the search's reading, so a negative error puts the
IF above fif.

========  ====  ==============  ==============  ==============  =========  =========
corner    code  search (MHz)    held, 60 to     held, 380 to    error,     error,
                                160 ns (MHz)    400 ns (MHz)    60 to 160  settled
========  ====  ==============  ==============  ==============  =========  =========
tt        3     2420.590        2419.819        2419.571        -0.771     -1.019
ss_cold   2     2453.270        2453.398        2453.370        +0.128     +0.100
ff_hot    3     2418.670        2418.040        2417.741        -0.630     -0.929
========  ====  ==============  ==============  ==============  =========  =========

Between the 20 to 40 ns window and the last one the held LO falls by 2.25,
0.36 and 2.59 MHz at tt, ss_cold and ff_hot. It undershoots by 0.15, 0.04
and 0.10 MHz between 140 and 180 ns and stays within 0.01 MHz of its last
window from 260 ns on. The search error is therefore the receiver's drift
after power-up.

The bank bit's own settling was read by comparing the search with the held
code over the same 10 cycles after the chosen code's step. From 8 ns after
the step the search reads 0.40, 0.33 and 0.66 MHz under the held code. At tt
and ff_hot the step to code 3 turns bit 0 on, its plates reach ground within
2 ns, and the difference stays within 0.03 MHz of its 8 ns value from 6 to
10 ns. That difference comes from the receiver's state after the earlier
codes, not from the bit. At ss_cold the step to code 2 turns bit 0 off, and
its PMOS pull-up lifts the mean of tank I's plate a0 to 1.00 V at 8 ns
against 1.11 V in the held run. There the difference falls from -0.47 MHz at 6 ns to
-0.18 MHz at 10 ns. The statement in the section on the length of the bench
runs, that a code read 8 ns after its step lies within 0.45 MHz of its
settled LO, is withdrawn. It compared two readings of the same stepped run.
Against the settled LO the reading sits 1.02 MHz high, 0.10 MHz low and
0.93 MHz high at tt, ss_cold and ff_hot.

Bench rx prints the search's margin to its code boundary, code_margin_mhz:
half the least amount by which another code reads farther from 2442 MHz than
the chosen one. The search of the same runs gives 3.625, 14.030 and
0.160 MHz. At ff_hot the margin is smaller than the search error, so a
search read on the settled LO can choose code 2 there, as the design review
found. You can fix the main run's code
with ``--at code=N``. The search still runs, and bench rx prints its choice
as search_code. Without the parameter, bench rx fails when the main run's
code differs from the search's choice. With ``--at code=2`` at tt the
receiver reads 16.913 dB at an IF of 21.25 MHz, while the search chooses
code 3 (``signoff sim ... rx --corner tt --at code=2`` on bc18cae).

The main run now sizes its own record. With the tone on from the start, it
reads 100 LO cycles from the end of the 60 ns settle, pauses at 110 ns, and
resumes to the settle plus two periods of the IF that this reading gives.
In the held runs the LO over such a record sits 0.419, 0.067 and 0.428 MHz
under the reading at tt, ss_cold and ff_hot, so the error has the same sign
at every corner, and the record holds the analysed window with no allowance.
On b944163 the record ends at 158.2 ns at tt, where it ended at 165.3 ns
on 5966989, and bench rx reads 17.086 dB, 0.344 deg and 188.99 mV against
17.081 dB, 0.387 deg and 188.72 mV there. The LO over the analysed window
of bench rx sits 0.44 MHz under the reading at tt (lo_read_error_mhz). A run past the limit stops ngspice with an error that
names it. The record may not run past two periods of half of fif after the
settle, and the run fails when the search's reading misses the running LO by
more than fif. Neither stop was met in the runs below.

At fif of 16 MHz and under, the tone is placed from the main run's own
reading, because a tenth of fif then falls under the largest search error
seen, -1.53 MHz with 4.4 nH tank inductors (below). The LO runs free until
the main run reads 100 cycles from 250 ns, the tone starts at 300 ns, and the
record runs 20 ns more plus two periods of fif less 0.01 MHz. A reading from
150 ns, as first planned, is followed by a rise of up to 0.146 MHz at tt,
more than a tenth of a 1 MHz IF. From 200 ns the rise is 0.053 MHz, and from
250 ns it stays within 0.006 MHz at every corner. Bench rx fails when the IF
of such a run is not within 10 percent of fif.

``make rx-if1`` runs bench model at tt and then bench rx at a 1 MHz IF at the
model's code, through a configuration whose patience triples the time-out.
On b944163 the model chose code 3 and predicts 17.319 dB at 1 MHz. Bench rx
at code 3, which its own search chose as well, read the LO at 2419.57 MHz,
placed the tone at 2420.57 MHz and analysed 383 to 2340 ns. The LO over that
window sat 0.022 MHz under the reading, so the IF was 1.022 MHz. The gain was
17.198 dB, so the model reads 0.120 dB high. The I/Q phase error was
0.34 deg and the drop 188.3 mV. Bench rx by itself at that IF (``signoff sim
... rx --corner tt --at fif=1e6`` with the deck of bc18cae, which places the
tone in the same way) took 1072 CPU s, and its processes peaked at 2.5 GB of
memory. The whole target took 24 minutes.

Changed tank inductance
~~~~~~~~~~~~~~~~~~~~~~~

The design review found that with the four tank inductors changed from 4 to
3.6 nH the old bench's main run read an IF of 18.97 MHz, under the 19 MHz
whose two periods its record held, so bench rx stopped. Copies of b944163 with the four
``ind_q10 l=4n`` changed to 3.6 and 4.4 nH now run (bench rx at tt).

==========  ====  ============  ============  =========  =========  ========
tank        code  margin (MHz)  search error  IF (MHz)   gain (dB)  record
==========  ====  ============  ============  =========  =========  ========
3.6 nH      5     19.825        +0.988 MHz    19.012     16.582     168.3 ns
4.0 nH      3     3.625         -0.812 MHz    20.812     17.086     158.2 ns
4.4 nH      1     3.210         -1.529 MHz    21.529     17.124     154.2 ns
==========  ====  ============  ============  =========  =========  ========

The 4.0 nH row is bench rx on b944163 itself. The search error here is the
LO over the analysed window less the search's reading, with the tone on. With 4.4 nH the search reads code 1
at 23 ns, early in the drift after power-up, which gives the largest error.

With the IF loads halved (``make model-predict``, bench rx at code 2 on a
copy of d956079) the LO over the analysed window sat 0.03 MHz over the main
run's reading from 60 ns, so the record, sized with no allowance, held two
IF periods that began 0.14 ns before the settle, and bench rx failed. The
record now allows the LO 0.25 MHz of rise over the reading, which also
covers the held LO's rise of up to 0.15 MHz after its undershoot in the
settled references. It costs about 1.3 ns of record at a 20 MHz IF.

ngspice keeps a vector made with let in the plot that was current, so the
values computed before the main run's tran were not found after it, and the
first try of the new deck failed every measure. They now pass to the main
run as control variables.

Start-up read on settled records
--------------------------------

A start-up lock is the end of the last LO cycle whose amplitude or phase
lies outside its band, with the amplitude band taken about the mean of the
record's last 20 ns. When that mean still moves, the lock moves with the
record's length. Run a of sample 17 (seed 17 of the sign-off's draw at
ss_cold), rerun for 400 ns from the sign-off's own run folder of 3aad042 and
read on records cut every 10 ns, locks at 163.3 ns on a 205 ns record, 172.4 ns
on the 225 ns record that the sign-off used, 180.4 ns at 275 ns and 174.9 ns
at 395 ns. Its amplitude overshoots its final value, so the reading rises
and then falls slowly. The nominal corners and samples 6, 12 and 15 follow
the same course, and none of them settles before 255 ns.

A lock now counts only when the record and the same record cut 20 and 40 ns
short all read a lock and the three agree within 2 ns, which is 1 percent of
the 200 ns limit. A rule that compares the final window with the one before
measures the slope, not the reading: a window within 2 percent of the one
before refuses records that a longer run reads the same, and passes a
record that grows by 1.7 percent per 20 ns, as nominal run a at ss_cold did
on the 225 ns record. In the 400 ns runs, the cut rule first counts sample
17 at 290 ns (179.9 ns), samples 6, 12 and 15 at 270 to 275 ns, nominal
ss_cold at 255 ns, and tt and ff_hot at 225 ns. A record whose amplitude
settles with a 100 ns time constant, and so grows by about 1 percent per
20 ns over its last 100 ns, never locks (tests/test_startup.py).

The records are therefore no longer of one length. Each deck stops its
transient at a first checkpoint, writes the record and runs the same
judgement on it (``python3 -m kagami.startup settled``), which leaves a
one-point raw file that the deck loads. An unsettled record resumes for
another 25 ns, up to a last checkpoint, and the last record is the one the
bench's measurement judges, so a record still unsettled there reads no lock
(1 ms). The checkpoints are:

==================  ================  ===============
record              first and step    last
==================  ================  ===============
startup, run a      225 ns, 25 ns     350 ns
startup, run b      120 ns, 25 ns     220 ns
latch               225 ns, 25 ns     300 ns
core start, run a   80 ns, 25 ns      155 ns
core start, run b   120 ns, 25 ns     220 ns
==================  ================  ===============

Run b's first checkpoint leaves 100 ns after the release for a lock about
40 ns after it, the 40 ns of the shortest cut and its 20 ns final window. A
later lock runs on to the next checkpoint.

The first try of the checkpoints kept them as vectors made with let before
the transient, which ngspice files under the plot that was current then, so
after the first stop the deck found none of them and never cut the seed or
ran on. It now keeps them as control variables, as bench rx does. The same
trap hides the decision's one point once the deck has loaded it, so the
value is copied into a variable before the deck returns to the transient's
plot.

The tank noise seed sets 20 breakpoints a nanosecond, which cost a quarter
of run a (158 against 118 CPU s for run a with the seed and with none, in
copies of the sign-off's tt run folder of 3aad042). It matters only while the
oscillation grows out of it, so run a, the latch run and the core's run a
now cut it once the I tank swings 100 mV (below zero in the latch run,
which starts at +225 mV), about 250 times the noise the start grew from.
Against the 400 ns runs with the seed throughout, read on records of the
same length, the cut moves run a by +0.43 ns at tt, -0.38 ns at ff_hot and
+0.02 to +0.04 ns at ss_cold and in samples 6, 12, 15 and 17, and the final
phase by at most 0.05 deg. The latch run at ss_cold reads 116.46 against
116.44 ns, and the core's run a 14.23 ns as before. Each move is under a
tenth of its row's margin.

Run b keeps its seed. After the release the tanks hold the wrong sense, an
unstable state, until something pushes them off it, and without the seed
only the circuit's own asymmetry does. On 50dc17b, where run b had no seed,
the core's run b at tt locked at 50.9 ns against 38.3 ns with the seed, and
bench startup's run b at tt at 39.8 against 44.6 ns, so the escape from the
wrong sense is set by the noise and the seed stays on in both.

Bench startup on 50dc17b at ss_cold with the 20 samples (``signoff sim``
with ``--samples 20``, runs b then ending at 160 ns with no seed) read a worst lock of
179.5 ns (sample 17, record 300 ns) and a worst phase error of 2.81 deg
(sample 18). Sample 10 ran to the last checkpoint, 350 ns, because its
reading falls by about 1 ns for every 20 ns of record as its amplitude
decays from the overshoot. Thirteen samples settled at 275 ns, four at
250 ns and one at 225 ns.

Input level under a strict lock
-------------------------------

Bench p1db now counts a level only when every LO cycle of its window keeps Q
within 5 degrees of a 90-degree lag and the LO over each of the window's two
IF periods stays within 100 kHz of the -50 dBm reference's LO. Two failures
had to be met first.

The reference drifted more than the limit. The old bench read it from 74 ns
after a 60 ns settle, and its LO differed by 0.45 MHz between its two IF
periods (design review, H2). An
exploratory run of the bench with a 300 ns reference settle and levels -46,
-43, -40, -37, -34 and -30 dBm, 60 ns settle each (``signoff sim
signoff/kagami_quad.toml p1db --corner tt --samples 0 -j 1`` on daabacf with
that deck in the worktree, not committed), showed why. After power-up the LO
falls from +0.63 MHz over 60 to 105 ns to -0.14 MHz near 150 ns, against its
final value, and is flat within 4 kHz only from 265 ns. The reference now
settles for 260 ns, and the bench fails when the two IF periods of its window
differ by more than 10 kHz. No tone-off run is subtracted, because one as
long as the stepped run would double its cost.

The pull settles slowly after each step. Read over single IF periods in the
same run, the shift at -43 dBm grew from -28 to -89 kHz over the 160 ns after
its step. In the +20 MHz run of the cause study below, read over single beat
periods against the tone-off run, the step from no tone to -30 dBm settles
with a time constant of 40 to 50 ns and is within 5 percent of its final
-2.10 MHz from 125 ns after the step. With 2 dB steps and 60 ns of settle, each level's
window still misses a few percent of its shift (at -44 dBm the two IF periods
read -70.6 and -74.5 kHz), so the bench judges the larger of the two
readings, and the margins to the 100 kHz limit at -44 and -42 dBm are
several times what is left.

The exploratory run also placed the levels. The LO limit is crossed between
-43 and -40 dBm, well before the phase band, which the swing of Q against I
first leaves between -40 and -37 dBm.

======  =============  ================
level   LO shift       worst LO cycle
======  =============  ================
-46     -39.0 kHz      2.04 deg
-43     -89.2 kHz      2.82 deg
-40     -179.5 kHz     4.00 deg
-37     -383.4 kHz     5.85 deg
-34     -772.1 kHz     8.89 deg
-30     -1980.2 kHz    16.5 deg
======  =============  ================

The bench therefore steps -50, -46, -44, -42 and -40 dBm. On dbb8c48
(``signoff sim signoff/kagami_quad.toml p1db --corner tt --samples 0 -j 1``)
it reads -39.8, -74.5, -113.6 and -192.5 kHz of shift, counts -46 and
-44 dBm at 17.09 dB, within 0.01 dB of the reference, and loses the strict
lock at -42 dBm by the LO. It prints -44 dBm as the lower bound of the input
P1dB, so the stretch row p1db is not met. The run took 571 CPU s for 1076 ns
of transients, with other runs sharing the machine.

``make p1db-cause`` tells injection pulling, whose mean shift falls
as one over the offset and moves the LO toward the tone, from a bias shift by
the tone's rectified current, which does not depend on the offset or on the
side. Each run holds the tone off until 150 ns, steps it to -30 dBm and reads
the LO over whole beat periods, at least two, in the last 100 to 145 ns of a
400 ns record. A tone-off run over the same windows gives the drift, 0.03 MHz,
which each shift below has taken off. The runs are the sweep of that target
on 692b1ba (run as its ``signoff sim`` line with ``-j 1``), read by
``python3 -m study.p1db_cause summary`` of dbb8c48.

=========  =========  ===========  ==============  ===============  ============
tone       beat       LO shift     tail DC change  M1 gate change   pair gate IF
=========  =========  ===========  ==============  ===============  ============
+10 MHz    13.8 MHz   -1.752 MHz   +2.2 mV         -3.3 mV          11.9 mV
+20 MHz    24.2 MHz   -2.097 MHz   +2.0 mV         -3.2 mV          20.1 mV
+40 MHz    44.4 MHz   -2.353 MHz   +1.9 mV         -3.2 mV          33.9 mV
-20 MHz    17.9 MHz   -0.013 MHz   +2.6 mV         -3.7 mV          16.2 mV
=========  =========  ===========  ==============  ===============  ============

The tone is placed from the LO read at 25 ns, so each beat is about 2 MHz
above the nominal offset, or below it for the tone under the LO. Pulling is
ruled out, because the LO moves away from the tone and the shift grows with
the beat (shift times beat from 24 to 105 MHz squared). A bias shift is ruled
out as well. The tails rise by 1.9 to 2.6 mV and the common-mode loop lowers the
M1 gate bias by 3.2 to 3.7 mV on both sides alike, the tank amplitude moves by
under 0.2 percent and the tank common mode by under 0.05 mV, yet the tone
below the LO moves it by only 0.013 MHz. The tank's common mode is not the
path either. The IF at the load (72 to 77 mV) and
across the tanks (75 to 80 mV) is also alike on both sides, and the pair gates
carry a part of it through their 0.4 pF coupling MIMs. What differs between
the two sides is the sense in which the IF of Q follows the IF of I, so the
shift comes from the IF returning into the coupled oscillators, whose
quadrature coupling tells the two senses apart. Which device turns it into a
frequency shift was not isolated. The datasheet gives the input range that
follows.

Bench s11 in one transient
--------------------------

Bench s11 trimmed vtune in three separate 50 ns runs, each started again
from the kick and read over 50 LO cycles from 25 ns, and then ran a 310 ns
main record, 460 ns at 5 ps in all. The trim and the record now share one
transient of 394 ns. The deck pauses at the end of each reading with ``stop
when``, steps vtune with ``alter @vtn[dc]`` and continues with ``resume``.
``alterparam`` cannot be used there, because it needs a reset. The tones
stay on throughout.

=====================  ==============  ========  ========  ========================================
part                   vtune           from      to        length set by
=====================  ==============  ========  ========  ========================================
start from the kick    0.5 V           0         25 ns     the former trim runs' lead
reading 1              0.5 V           25 ns     47 ns     50 LO cycles down to 2.27 GHz
wait                   0.7 V           47 ns     62 ns     reading 2's place in the tones' period
reading 2              0.7 V           62 ns     84 ns     50 LO cycles
wait                   secant value    84 ns     112 ns    reading 3's place in the tones' period
reading 3              secant value    112 ns    134 ns    50 LO cycles
settle                 final value     134 ns    144 ns    the LO following the last step
analysed window        final value     144 ns    394 ns    the 4 MHz bin grid of the tones
=====================  ==============  ========  ========  ========================================

The waits were sized from a run with 30 ns after each step and a 100 ns
settle (``signoff sim signoff/kagami_quad.toml s11 --corner ss_cold,ff_hot
--samples 0 -j 2 --at lbond=0.5e-9``, with the deck of 8f8dcb3 as drafted
before its commit, with those waits and a parabola guard of 5 mV, read by
``python3 -m study.s11_settle FOLDER --steps 47e-9,99e-9,151e-9``). The LO
followed the 55 to 65 MHz step to 0.7 V to within about 1.5 MHz in 5 ns,
after which the tones' swing (below) is larger than what remains. From the last
step on, the worst tone's reflection over a 250 ns window stayed within
0.01 dB of its value after a 100 ns settle, so the settle only has to let
the LO follow the step.

Tones swing the LO during the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (8f8dcb3) read 8 ns after each step, so readings 2 and 3
began at 55 and 85 ns. Its study (``signoff sim signoff/kagami_quad.toml s11
--corner tt,ss_cold,ff_hot --samples 0 -j 2``) failed at ff_hot. The LO
landed at 2452.15 and 2452.28 MHz, below the image-free range, and the
measurement refused the image of 2416 MHz that fell 2.07 Hann bins from
2480 MHz. Reading 3 had read high, as a reading started there does (below).

Every tone lies on the 8 MHz grid, so the tones repeat every 125 ns. Their
envelope swings the LO at 8 MHz and its low multiples, beside faster swings
at the LO's offsets from the tones (40 to 56 MHz). A 50-cycle
reading averages the fast swings out, but not the slow one, so its error
against the analysed window's LO depends on where in the 125 ns period it
starts. The former trim runs all read from 25 ns, the same place, so the
error was alike in all three readings. ``python3 -m study.s11_settle
--phases`` gives the error by the reading's start within the period, for
readings taken from 8 ns after the last step of the six runs of 8f8dcb3:

==============  ========  ========  ========  ========  ========  ========
start (mod      tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
125 ns)         0.5 nH    2.5 nH    0.5 nH    2.5 nH    0.5 nH    2.5 nH
==============  ========  ========  ========  ========  ========  ========
25 ns           -0.67     -0.48     +0.11     -0.20     -1.09     -1.05
62 ns           +0.15     +0.06     -0.20     -0.21     +0.03     -0.01
85 ns           +1.09     +1.22     +0.34     +0.14     +2.48     +2.33
112 ns          +0.06     +0.10     -0.16     -0.13     -0.08     +0.13
==============  ========  ========  ========  ========  ========  ========

Errors in MHz, each the mean over start times within 1 ns. The sizing run
gave the same pattern (+0.30 and -0.29 MHz at 62 ns, +0.42 and -0.04 MHz
at 112 ns, for ss_cold and ff_hot). Readings 2 and 3 therefore start 62 and
112 ns into a period, where the slow swing crosses its mean at every
corner. Reading 3 sets where the LO lands, and a reading started there errs
by under 0.5 MHz. A reading over a whole period would average the slow
swing out wherever it started, but it costs 100 ns more, as much as the
change saves. The trim now aims at the middle of the image-free range,
2457 MHz, because the reading no longer needs the old allowance for the
drift after power-up.

In the sizing run reading 3 lay 12 mV from the 0.7 V point at ff_hot, and
the parabola through such close readings gave a slope of 820 MHz/V at the
third point against the secant's 294 MHz/V. Since 8f8dcb3 the last step
takes the secant slope when the third point lies within 50 mV of 0.5 or
0.7 V, as it does at tt and ff_hot. At ff_hot the secant is below the local
slope, and the LO lands about 1 MHz above the aim.

Note that the placing depends on tone set 0. The sweep sets of ``make
s11-sweep`` repeat every 250 ns with another envelope, and they were not
run with this deck. A reading that errs outside the range still stops the
measurement with the image it found.

Study against the separate trim runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench of 3346071 ran at every corner and both bond wires
(``signoff sim signoff/kagami_quad.toml s11 --corner tt,ss_cold,ff_hot
--samples 0 -j 2``). The former figures are those of the ``.ci/run`` of
3aad042, the same circuit and measurement. The change may land when every
figure moves by less than a tenth of its margin to the -8 dB limit.

=========  ======  =========  =========  ==========  ======  ======  =========  =========
corner     bond    3aad042    3346071    difference  margin  share   LO,        LO,
           wire    (dB)       (dB)       (dB)        (dB)            3aad042    3346071
=========  ======  =========  =========  ==========  ======  ======  =========  =========
tt         0.5 nH  -10.840    -10.852    -0.012      2.840   0.4 %   2457.12    2456.56
tt         2.5 nH  -11.237    -11.243    -0.006      3.237   0.2 %   2457.19    2456.61
ss_cold    0.5 nH  -11.703    -11.810    -0.107      3.703   2.9 %   2457.73    2456.07
ss_cold    2.5 nH  -10.342    -10.375    -0.033      2.342   1.4 %   2457.37    2456.04
ff_hot     0.5 nH  -10.228    -10.110    +0.118      2.228   5.3 %   2455.38    2458.09
ff_hot     2.5 nH  -12.104    -12.064    +0.040      4.104   1.0 %   2455.29    2457.99
=========  ======  =========  =========  ==========  ======  ======  =========  =========

LO in MHz, over the analysed window. Every figure moves by at most 5.3
percent of its margin, and the worse bond wire reads -10.85, -10.37 and
-10.11 dB at tt, ss_cold and ff_hot. The LO lands 1.9 MHz or more inside the
image-free range, where the separate runs left 1.29 MHz at ff_hot.

Most of each move follows the LO. The worst tone at 0.5 nH reads -11.64,
-11.70 and -11.81 dB at ss_cold with the LO at 2458.18, 2457.73 and
2456.07 MHz (8f8dcb3, 3aad042, 3346071), about 0.08 dB per MHz, and at
ff_hot -10.23, -10.19 and -10.11 dB at 2455.38, 2456.12 and 2458.09 MHz
(3aad042, the sizing run, 3346071), about 0.04 dB per MHz. The trim's
placing therefore bears on the figure by up to about 0.25 dB over the
image-free range.

Run time
~~~~~~~~

At tt with the 0.5 nH bond wire, the bench of 3346071 and the former bench
of 3aad042 ran side by side on an otherwise quiet machine (``signoff sim
signoff/kagami_quad.toml s11 --corner tt --samples 0 -j 1 --at
lbond=0.5e-9``, timed with ``/usr/bin/time``). They took 347.6 and 418.1 CPU
s and read -10.852 and -10.840 dB, the figures of the study and of the
``.ci/run``. The change saves 70.5 CPU s a run, 17 percent, and about
7 CPU minutes over the six runs of the sign-off. The six runs of the study
took 2211 CPU s in all, two at a time beside other work.
