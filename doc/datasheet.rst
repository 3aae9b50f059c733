kagami-quad datasheet
=====================

kagami-quad is the quadrature receiver front end of a low-power 2.4 GHz ISM
radio, hard IP on IHP SG13G2 at 1.2 V with sg13_lv devices. Two
LNA-mixer-VCO cells share the RF input. In each cell one bias current
amplifies the RF signal, sustains the LO and commutates the RF current to the
IF, so one cell gives the I output and the other the Q output. Coupling
transistors lock the two oscillators in quadrature. You supply the bias
reference, the common-mode reference and the tuning voltage, and you take I
and Q at the IF pins.

Block diagram
-------------

::

                    vdd                                   vdd
                     |                                     |
              +-------------+                       +-------------+
   ifip, ifin | lmv_load I  |            ifqp, ifqn | lmv_load Q  |
       <------+-------------+                <------+-------------+
                 4 nH | | 4 nH                         4 nH | | 4 nH
              +-------------+                       +-------------+
    vtune --->| lmv_tank I  |                       | lmv_tank Q  |<--- vtune
    b0 to b2  +-------------+                       +-------------+   b0 to b2
              +---------------------------------------------------+
              | lmv_core    pair I <-- coupling pairs --> pair Q  |
              +---------------------------------------------------+
                  taili |                                 | tailq
              +-------------+                       +-------------+
              |  lmv_gm I   |--- src ---+--- src ---|  lmv_gm Q   |
              +-------------+           |           +-------------+
                     | gi               Ls                  | gq
                     |                  |                   |
                     |                 vss                  |
              +---------------------------------------------------+
    rfin ---->| rx_input and Lg: pad and ESD, Lg, CB to gi and gq |
              | RB from outi to gi and from outq to gq            |
              +---------------------------------------------------+
                     ^ outi                                 ^ outq
              +-------------+       +-----------+     +-------------+
              | cmfb_ota I  |       |  rx_bias  |     | cmfb_ota Q  |
              +-------------+       +-----------+     +-------------+
                                          ^
                                   vcmref, iref, en

Each cmfb_ota senses the IF common mode of its own cell. lmv_core holds both
cross-coupled pairs and both coupling pairs, and is the drawn and extracted
part of the IP. Every other block is a schematic. The inductors (Lg, Ls and
the tank halves) are lumped models with a Q of 10, placed outside the core.

Operation
---------

The transconductor M1 of each cell is a common-source sg13_lv NMOS, 48 um
wide. Both gates are fed from one gate inductor Lg through their own DC-block
MIM, and both sources return to vss through one degeneration inductor Ls, so
each cell receives half of the matched input current. M1's drain is the tail
of an NMOS cross-coupled pair, which is the negative resistance of the LC
oscillator and, because it switches at the LO, the current-commutating mixer.

The tank inductor is split into two 4 nH halves. Each half returns from its
tank node to an IF node, which returns to vdd through 200 ohm of rsil in
parallel with 0.5 pF. rsil is used because its resistance rises with
temperature and spreads less than rppd, which holds the gain up at the fast
and hot corner. The IF network is part of the LO loop, so the LO frequency
moves with the capacitance that you load the IF pins with. The pair's gates
are AC-coupled to the opposite tank nodes through 0.4 pF MIMs and biased
through 5 kohm rppd resistors, because a DC-coupled pair would latch at DC.

Each cell also has a coupling pair on its own 0.2 mA tail, driven from the
other cell's tank nodes, direct in cell I and crossed in cell Q. An rppd in
series with each coupling gate lags the injection by about 55 degrees, which
leaves one stable mode, with LO Q lagging LO I by 90 degrees.

The LO is tuned by sg13_lv NMOS varactors (gate on the tank, source and drain
on vtune) and a 3-bit MIM bank. Each bank bit is a pair of MIMs with one NMOS
switch between them, pulled to vdd by PMOS devices when off.

Each cell's IF common mode is held at vcmref by its own five-transistor OTA,
which sets M1's gate bias through a 20 kohm rppd (RB). The OTA senses the IF
common mode and vcmref through equal dividers of one half. Its loop gain is
above 30 dB at every corner, so the IF common mode sits within a few mV of
vcmref, and the drop across each IF load is vdd less vcmref.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.32 V
     - supply and ground
   * - rfin
     - input
     - pad
     - RF input from a 50 ohm source through a 0.5 to 2.5 nH bond wire
   * - ifip, ifin
     - output
     - vcmref
     - I output, differential, for 2 pF in parallel with 50 kohm across the pair
   * - ifqp, ifqn
     - output
     - vcmref
     - Q output, same load. For RF above the LO, Q leads I by 90 degrees
   * - vtune
     - input
     - 0.1 to 1.1 V
     - fine tuning, higher is a higher LO
   * - b0, b1, b2
     - input
     - 0 or vdd
     - bank code, b2 most significant, a set bit adds capacitance
   * - en
     - input
     - 0 or vdd
     - enable, high is on; hold it low for at least 42 us after vdd is up
       before the first edge (see Enable)
   * - iref
     - input
     - 50 uA into the pin
     - bias reference current
   * - vcmref
     - input
     - vdd - 0.19 V
     - IF common-mode reference, loaded by about 50 kohm to vss while en is high

Note the IF sense. The LO of cell Q lags that of cell I, so for an RF tone
above the LO the IF of Q leads the IF of I, and for a tone below the LO it
lags. Your image-reject combiner must use this sense.

Operating conditions
--------------------

Every figure in the results table was simulated under these conditions. The
corners are tt (1.2 V, 27 C), ss_cold (slow devices, worst-case passives,
1.14 V, -20 C) and ff_hot (fast devices, best-case passives, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - In the testbenches
   * - supply vdd
     - 1.14 to 1.32 V
     - the corner's supply at the pin
   * - temperature
     - -20 to 85 C
     - the corner's temperature
   * - RF source
     - 50 ohm with a 0.5 to 2.5 nH bond wire
     - 50 ohm and 1.5 nH, and bench s11 at 0.5 and at 2.5 nH
   * - IF load
     - 2 pF in parallel with 50 kohm across each pair
     - the same on both pairs
   * - iref
     - 50 uA into the pin
     - 50 uA from vdd
   * - vcmref
     - vdd - 0.19 V
     - vdd - 0.19 V through 50 ohm
   * - vtune
     - 0.1 to 1.1 V
     - 0.6 V through 1 kohm, and bench lo over the whole range
   * - b0, b1, b2 and en
     - 0 or vdd
     - through 1 kohm

Because the drop across each IF load is vdd less vcmref, you must keep
vcmref above vdd - 0.2 V to hold the drop within its limit, and the drop sets
the cell current.

Performance
-----------

The table below is generated by ``make datasheet`` from the reports of the
last whole sign-off runs of the two configurations. The receiver
configuration (kagami_quad) judges the specification's rows and the
project's own rows, and the core configuration (lmv_core) adds the drawn
core's own row, core_lock. A column gives the worst figure at each corner,
over every condition that the row sets (the bond wire of s11), and the
mismatch column gives the worst of the samples. A blank cell is a corner at
which the row is not required, and "not run" is a figure that the run did
not make. The margin is that of the worst point, in the row's unit.

The source of each figure is one of the following:

* extracted core: lmv_core is extracted from its layout (capacitance only)
  and the other blocks are their schematics, with estimated wire loads on the
  routes outside the core. The mismatch rows run on this netlist too.
* model: the LTV model of the receiver.

.. include:: results.rst

Enable
------

With en low every bias current and every common-mode divider is off, vgp is
held at vss so that M1 carries no current, and the M1 gates and the amplifier
outputs are held near their bias by a weak replica of about 1 uA. The IP then
draws at most a few uA from vdd and vcmref (row off_current, bench off). The
reference current keeps flowing into iref, into a switch that holds the pin
near vss, so you should turn the reference off with en where standby current
matters.

When en rises, the dividers close, a PMOS pulse lifts vgp within about 20 ns,
and about 30 ns later an internal delayed enable starts both common-mode
amplifiers and releases the gate hold. The tanks start from the noise and
lock in quadrature within the time that row osc_start gives, counted from
the en edge (bench startup).

After power-up, hold en low with vdd within its operating range for at
least 42 us before the first en edge. Over that wait the gate hold charges
the M1 gates and the amplifier outputs from 0 V through its 500 kohm feed.
At ss_cold, after a 1 ns supply ramp, they come within 5 mV of their hold
value 41.5 us after vdd is full, and a start from en at 42 us locks 135.4 ns
after the edge, where osc_start reads 136.5 ns (``make powerup``, run of
5014fa5). osc_start counts from an en edge after that wait. An earlier edge
leaves the common-mode amplifiers to slew those nodes up from far below
their bias, and the receiver locks much later than osc_start. The study ran
only ss_cold with a 1 ns ramp, neither the other corners nor slower ramps.

With en tied to vdd the receiver starts, but it locks later than osc_start:
the internal delayed enable is high from the first instant, so neither the
vgp pulse nor the gate hold acts.

osc_start holds for an en edge out of the settled off state: after the
power-up wait above, or after en has been low long enough for the bias to
discharge. Right after power-up the bias is discharged but the gate hold has
not yet charged its nodes, so that state is not yet the settled one. After a
low time of a few tens of ns the bias nodes are still charged when the vgp
pulse fires again, the LO overshoots, and the lock comes later than
osc_start. No bench characterises the restart after a short low time.

LO at the IF pins
-----------------

The LO current of each tank closes through the IF network, so each IF pin
carries about 84 mV peak at f_LO at tt (168 mV differential), 89 mV at
ss_cold and 82 mV at ff_hot. These figures are the amplitude at f_LO of each
IF pin over the analysed window of bench rx, read from that bench's records
in the sign-off runs of commits 44042ee and 6a501f7, which agree. The IF pins sit at vcmref, about 1 V,
so the next stage must take an input common mode near vdd less 0.19 V, and
its first pole or filter must reject about 180 mV differential at 2.4 GHz
without rectifying it or letting it through as offset. An IF amplifier with a
capacitive input and a pole below 100 MHz does both.

Input level and compression
---------------------------

A strong RF tone moves the LO long before it compresses the gain. With the
tone above the LO, the LO falls by an amount that grows about tenfold for
every 10 dB of input power. The wanted signal leaves its channel once the LO
has moved by a tenth of the 1 MHz IF, so bench p1db counts an input level only
while the LO stays within 100 kHz of its small-signal value and every LO
cycle keeps Q within 5 degrees of its 90-degree lag behind I, the band of the
start-up rows. The figure of the stretch row p1db is the highest counted
level at which the gain is also within 1 dB of its small-signal figure. The
LO ends the count well before the gain falls by 1 dB, so the figure is a
lower bound of the input P1dB.

At tt the row reads -44 dBm, and the strict lock is first lost at -42 dBm,
where the LO has moved by 0.11 MHz. The row's limit of at least -30 dBm is
not met. It gates nothing, because it is a stretch row, and it is listed in
``signoff/pending``. You can rely on an available input power up to -44 dBm.
Up to that level the gain stays within 0.01 dB of its small-signal figure and
the IF within 0.1 MHz of its small-signal value, so the gains below are
compared at one IF. The level was stepped at tt only, with the tone above
the LO.

The table is bench p1db at tt (``signoff sim signoff/kagami_quad.toml p1db
--corner tt --samples 0``) on commit dbb8c48. The LO shift is the larger of
the readings over the two IF periods of each level's window, and the phase
is the worst LO cycle's distance from a 90-degree lag.

.. list-table::
   :header-rows: 1

   * - Available power
     - LO shift
     - IF
     - Worst LO cycle
     - Conversion gain
     - Counted
   * - -50 dBm
     - reference, 2419.539 MHz
     - 22.101 MHz
     - 1.39 deg
     - 17.09 dB
     - yes
   * - -46 dBm
     - -39.8 kHz
     - 22.139 MHz
     - 2.04 deg
     - 17.09 dB
     - yes
   * - -44 dBm
     - -74.5 kHz
     - 22.172 MHz
     - 2.52 deg
     - 17.09 dB
     - yes
   * - -42 dBm
     - -113.6 kHz
     - 22.214 MHz
     - 3.16 deg
     - not taken
     - no, LO
   * - -40 dBm
     - -192.5 kHz
     - 22.288 MHz
     - 4.00 deg
     - not taken
     - no, LO

The bench places the tone 20 MHz above the LO that a 50 ns run with no RF
reads from 25 ns, and the LO then settles about 2 MHz lower, so the IF is
near 22 MHz. The -50 dBm reference is held for 260 ns from power-up, because
the LO undershoots by about 0.14 MHz near 150 ns and is flat from about
265 ns. The bench prints the reference's LO over the last four IF periods of
its hold (2419.461, 2419.522, 2419.542 and 2419.538 MHz in the run above) and
fails when the two IF periods of its window differ by more than 10 kHz
(3.6 kHz here). Each later level settles for 60 ns after its step. The pull
settles with a time constant of 40 to 50 ns, so the bench judges the larger of
the shifts over the two IF periods of each window, which is the later one
while the pull grows.

The LO is not pulled toward the tone, and it is not moved by the bias shift
that the tone's rectified current causes. At -30 dBm a tone 13.8, 24.2 and
44.4 MHz above the LO moves it down by 1.75, 2.10 and 2.35 MHz, while a tone
17.9 MHz below the LO moves it by 0.01 MHz. The tails, the M1 gate bias and
the IF amplitude move alike on both sides, and what differs is the sense in
which the IF of Q follows the IF of I. The shift therefore comes from the IF
that the tone makes, which returns to the tanks and the coupled pairs. The
design notes give the runs. A strong signal on the low side of the LO therefore moves the
LO far less, but only the high side was stepped in level.

The bench steps at 10 ps. The trapezoidal rule then reads the LO about
0.20 percent low, as f (2 pi f h)^2 / 12 gives at 2.44 GHz, and 0.14 percent
lower than at 5 ps (the integration study of the design notes, whose LO
readings at 2.5, 5 and 10 ps extrapolate to 0.196 percent at 10 ps). The same
study reads the pull of a -50 dBm tone as -0.02 MHz at both 10 and 5 ps, so
the step does not make the shift.

An earlier bound of -19 dBm is withdrawn. It counted a level as locked while
Q lagged I by anything from 0 to 180 degrees in every cycle, and at -19 dBm
the cycles ran from -176 to -43 degrees and the LO had moved by 11 MHz.
``make lock-loss`` still judges that loose sense of the lock in separate
runs from -20 to -15 dBm, where Q first slips cycles against I at -18 dBm.

Device voltages
---------------

The kit's process specification gives a gate-source limit of 1.65 V at 125 C
for the sg13_lv devices and a drain-source breakdown of at least 2.0 V, and
the kit's device models flag any terminal pair above 1.6 V. Bench rx prints
the largest gate-oxide, drain-source and junction voltage of each device
class at vtune 0.6 V, and bench lo prints the varactors' alone over every
code and both tuning ends. In the sign-off runs of commits 44042ee and
6a501f7 at ff_hot (1.32 V, 85 C), the largest in bench rx is 1.58 V, on the
switch of an off bank bit: its MIM plates are held at vdd by their pull-ups
and carry the tank swing, while its gate is at 0 V. The largest in bench lo
is 1.56 V, on a varactor from gate to bulk at the top of the tuning range.

These figures do not bound the whole operating range, and no bench prints
the bank switches away from vtune 0.6 V. At 1.32 V with vtune near 1.1 V, or
at a low code, the switch of an off bank bit sees more than the models'
1.6 V flag between its terminals. At 1.32 V and -20 C it also exceeds the
1.65 V gate-source limit at code 0, even at the bottom of the tuning range,
and the varactors' gate to bulk exceeds 1.6 V there too.

Changes from the published 90 nm design
---------------------------------------

The design follows the LMV quadrature receiver described in "Design of a
low-power LNA-mixer-VCO cell for 2.4 GHz wireless communications" (section
3.2), which carries the published 90 nm receiver to a 130 nm process. The
following changes were made for a 1.2 V supply and sg13_lv devices.

* The oscillator is an NMOS-only pair. sg13_lv has one regular threshold, and
  a complementary pair under the IF load needs about two gate-source voltages
  plus the IF drop, which 1.14 V does not leave. Its LO amplitude is
  (2/pi) I R_p, half that of a complementary pair.
* The common-mode loop sets M1's gate bias. In the receiver that the design
  follows, the loop drives the gates of the PMOS pair (section 3.3), which
  the NMOS-only pair does not have.
* The pair's gates are AC-coupled, because gm R_L of the DC-coupled pair
  exceeds 1 and the pair would latch.
* The coupling path carries a phase lag, because the coupling sign alone
  admits both quadrature senses.

Plots
-----

The plots are drawn by ``make plots`` (``python3 -m kagami.plots``) from the
records of the sign-off run that ``.ci/run`` makes, and from ``make
s11-sweep``. A grey line under each plot names the run it was drawn from.

.. image:: gain_if.png

Conversion gain against IF frequency from the LTV model at tt, ss_cold and
ff_hot (bench model), with the transistor figure of each corner at the bench
IF (the model's own receiver run) and at 5 MHz (``make if5``, whose run is
named under the plot). At the specification's 1 MHz IF, bench rx at tt
reads 17.20 dB at code 3 against the model's 17.32 dB (``make rx-if1`` on
d956079, not drawn on the plot). The model is described in the model
document of this folder.

.. image:: lo_vtune.png

LO frequency of every bank code at vtune 0.1 and 1.1 V at each corner, from
bench lo. Only the marked points are measured, and the lines only join them.
The crosses are the settled runs of the held code.

.. image:: s11.png

S11 at tt for the 0.5 and 2.5 nH bond wires, measured with the oscillator
running, at four tones a run (``make s11-sweep``). Lines join measured tones
only. No tone can lie within 20 MHz of the LO (shaded), and the dotted line
is the in-band limit.

.. image:: startup_en.png

Start from en at tt (bench startup, run a): the tank envelopes, the IF
differential of each cell averaged over each LO cycle (about 169 mV of LO
ripple removed), and the phase of Q against I. The red line is the lock
instant, 78.6 ns after en rises at 5 ns (the sign-off run of 3ab5336).

.. image:: mismatch.png

Lock time against final phase error of the 20 mismatch samples at ss_cold
(bench startup, the sign-off run of 3ab5336). Each lock is read on a settled
record. Run a starts from en and run b is released from the wrong
sense. The dotted lines are the 200 ns and 5 degree limits.

.. image:: lmv_core_layout.png

The drawn core, cell I on the left and its mirror image, cell Q, on the
right (``make layout-png``).
