kagami-quad LTV model
=====================

The model predicts the receiver's conversion gain, IF pole, I/Q imbalance,
noise figure and phase noise from block simulations that the model bench
runs at the corner it is run at. No parameter comes from a run of the whole
receiver: the one whole-receiver transient of the bench is the comparison.
The model follows the linear time-variant (LTV) analysis of the LMV cell in
"Design of a low-power LNA-mixer-VCO cell for 2.4 GHz wireless
communications" (section 2.4), solved as a conversion matrix over the
frozen switching states of one LO period, with the cell's own NMOS-only
topology in place of the thesis's.

You run it as bench ``model`` of ``signoff/kagami_quad.toml``::

    signoff sim signoff/kagami_quad.toml model --corner tt

The code is in three parts. ``kagami/ltv.py`` holds the equations, which
take numbers and return numbers. ``kagami/blocks.py`` writes and runs each
block deck through the sign-off header and netlist (so the core is the drawn
core as extracted) and returns what it measured. ``kagami/model.py`` joins
the two and prints the figures. The bench exits non-zero when any
simulation, record or solution fails.

Block runs
----------

Every block holds vtune at 0.6 V and the bank code that the code search
chooses, the one nearest 2.442 GHz. The search has bench rx's timing but
steps at 5 ps with M1's gate bias held, where bench rx steps at 10 ps with
the loops closed, so the two read the codes a few MHz apart and can choose
different codes near a boundary. ``make model-predict`` therefore runs bench
rx at the model's code. Every
instance of the oscillator block is taken from the receiver top, so a
changed coil, device or load reaches every block.

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
     - What the model takes from it
   * - ``operating_point``
     - DC operating point of the whole receiver with both common-mode loops
       closed
     - the M1 gate bias that every other block holds
   * - ``code_search``
     - the oscillator block below stepped through the eight bank codes,
       15 ns each, read over 10 LO cycles from 8 ns after each step
     - the bank code of every later block and of the comparison, and its
       margin to the code boundary
   * - ``oscillator``
     - transient of the oscillator alone: core, tanks, coils, loads, bias
       and both M1 held at their operating-point gate bias (so the tails are
       fed at their operating-point current), no RF and no common-mode
       amplifiers; 40 ns from a 0.2 ns kick, read over the last 20 LO
       periods
     - the LO frequency, the 32 frozen states (every held net at 32 instants
       of the last LO period), the tank swing, the coupling gates' lag, and
       the tail and coupling-tail currents
   * - ``states``
     - the open receiver with the 16 held nets held at each state in turn
       and at the off state (every switching gate low), an AC run at f_LO
       for each held net
     - the admittance matrix of the held nets at each state
   * - ``sweep``
     - the off state, each held net and then the RF source driven in turn,
       100 kHz to 9 f_LO
     - the time-invariant network at every sideband, the RF source's
       short-circuit currents into the held nets, and the IF voltage that
       each held net's voltage gives
   * - ``tail_noise``
     - tails held at their mean, pairs off, ``.noise`` of each tail's
       short-circuit current at f_LO, 3 f_LO and 5 f_LO
     - the tail noise that the pair folds to the IF
   * - ``noise``
     - each state held, the switching gates at their state's DC only
       (through 1 H), M1 off and the tails fed noiselessly, ``.noise`` of
       the held tank current at 1 MHz
     - the IF noise of the pairs, their gate-bias resistors and the loads
   * - ``tank_noise``, ``tank_noise_off``
     - the tank's noise at f_LO + 1 MHz at each state, and with the pairs
       off
     - the phase-noise terms
   * - ``tank_place``, ``tank``
     - the tank's impedance with the pairs off, first over 35 percent either
       side of the LO in 1 percent steps, then over two 3 dB half-bands
       either side of the resonance that the first sweep places
     - the tank's R_p, Q and resonance
   * - ``mismatch``
     - 20 receivers with every device drawn once (fixed seed), each tank
       swept over two 3 dB half-bands either side of the nominal tank's
       resonance
     - each tank's resonance and resistance
   * - ``comparison``
     - the whole receiver with a -50 dBm tone 20 MHz above the oscillator
       block's LO, 60 ns to settle and two periods of a 19 MHz IF
     - the transistors' gain, against which the model is compared

The code search prints ``code_margin_mhz``, the shift of every reading (or
of the target) that would make another code the nearest one. For the chosen
code c with reading f_c and the target T it is the least of
:math:`(|f_n - T| - |f_c - T|)/2` over the other codes n. The readings
2418.67 and 2465.65 MHz about 2442 MHz give 0.16 MHz.

The oscillator block settles quickly. Held for 400 ns at tt, ss_cold and
ff_hot (``make model-settle`` on e56d177), a record cut at 30 ns reads the tank
amplitude and the tail currents within 0.022 percent of the 400 ns reading,
always low, and the LO within 0.035 MHz. The block stops at 40 ns, where
the worst corner reads the amplitude 0.019 percent low (ff_hot) and the LO
0.017 MHz high (ss_cold). The bench fails when the amplitude differs by more
than 0.2 percent between the halves of the read window, which no corner
shows after 25 ns.

The whole receiver's LO sits under the oscillator block's (see below), so
the comparison's IF comes out above 20 MHz. Its record holds two IF periods
after the settle for a receiver LO up to 1 MHz above the block's, and the
bench fails with the offset it found beyond that. It prints the offset as
``comparison_lo_offset_mhz``.

Conversion gain
---------------

The pairs, the coupling pairs and the varactors change their small-signal
admittance over the LO period. Every net on such a device (the four tank
nodes, the two tails and two coupling tails, and the eight pair and coupling
gates) is held in the frozen states and is a node of the conversion matrix.
The bank switches are not: their drains and sources sit behind the bank
MIMs, so in every frozen state they keep their own DC level and enter the
time-invariant part with the bank's capacitance. At state k the held-net
admittance matrix is split into the off state's matrix and a time-variant
part, taken at f_LO as a conductance and a capacitance,

.. math::

   Y_k(f_{LO}) - Y_{off}(f_{LO}) = G_k + j \omega_{LO} C_k

and the time-variant current into the nodes is :math:`G(t) v + d(C(t) v)/dt`.
Everything else (coils, tank capacitors, loads, M1 with its input network,
the source) is time-invariant and enters as the off state's admittance
matrix :math:`Y_0(\omega)` swept over frequency. With the node voltages at
the sidebands :math:`\omega_m = \omega_{RF} + m \omega_{LO}`,
:math:`|m| \le M`,

.. math::

   Y_0(\omega_m) V_m + \sum_n \left(G_{m-n} + j \omega_m C_{m-n}\right) V_n = I_m

where :math:`G_p` and :math:`C_p` are the Fourier coefficients of the
states, each state standing for its own interval of the period, so that an
ideal square wave gives exactly :math:`2/\pi`. The RF source drives
:math:`I_0`, its short-circuit currents into the held nets. The IF voltage
of each cell is the sweep's transfer from the held nets' voltages at
:math:`m = -1`, and the gain is that voltage over the available source
voltage. M1's output admittance, its Miller path to the input network, the
shared degeneration and the tail capacitance are all in :math:`Y_0`, so the
RF current that reaches each pair is solved, not assumed.

The bench uses N = 32 states and M = 7 sidebands a side. At tt, with the
tone 21.9 MHz above the LO, the gain of cell I reads 16.77, 17.28, 17.23 and
17.23 dB with 1, 2, 3 and 5 sidebands a side, and 17.20 dB with 16 states
and 3 sidebands against 17.23 dB with 32 (block runs of the model at tt on
the working tree after 98e2778). The coefficients up to order 2M must be
free of the staircase's own error, so the solver refuses fewer than 4M + 1
states, and M = 7 is set by the tail noise at 5 f_LO, whose sidebands are
m = 4 and m = -6.

The frozen states alone (each state's share of the tail current into held
drains, summed over the period) read 18.20 dB against the transistors'
17.11 dB at tt. That sum is quasi-static: it lets the tail current split at
each instant as if the tail node had no capacitance and as if the current at
one sideband stayed there. The conversion matrix keeps the tail capacitance
at every sideband, the tail's own swing at 2 f_LO, which moves the split
with the RF, and the IF feedback of the pair through its gate couplers and
of the coupling pairs between the cells.

The model's figures are complete before the comparison run starts. That run
only gives the transistors' gain and the IF at which it shows it (21.7 MHz
at tt, since the whole receiver's LO sits 1.7 MHz under the oscillator
block's, bench model on 43ef800), and the model's curve is read at that IF
for the comparison.
Between 20 and 22 MHz the curve moves by about 0.01 dB at tt.

The IF pole is the frequency at which the IF voltage, for fixed RF tail
currents (the source's at the bench IF), falls 3 dB below its value at
100 kHz. Holding the tail currents keeps the input match's bandwidth out of
the figure.

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, so the DSB noise figure of cell I
at 1 MHz is an estimate. M1's tail noise current at :math:`n f_{LO}` (n = 1,
3, 5; source resistor, Lg, Ls, gate bias and M1) reaches the IF from both
sidebands, :math:`n f_{LO} + f_{IF}` (order n - 1) and
:math:`n f_{LO} - f_{IF}` (order -n - 1), each through the conversion matrix.
The pairs' and loads' IF noise at each state (``noise``, equal weights) is
a differential current at the tank nodes, carried to the IF voltage by the
same matrix at m = -1. It counts the gate-bias resistors of the pairs and
coupling pairs: each state holds the gates at their DC only, so a gate
carries its resistor's noise at 1 MHz (its 0.4 pF coupling MIM is about
400 kohm there) and the pair turns that voltage into IF current. The
reference is the source's own noise from :math:`f_{LO} \pm f_{IF}` through
the RF path. The noise figure is the total IF noise over the reference.
Bench model in the ``.ci/run`` of bbdf698 reads 8.21 dB at tt, and 7.57 and
8.78 dB at ss_cold and ff_hot, against the specification's 12 dB at
typical; the pairs, their gate-bias resistors and the loads give 0.78 of the
IF noise at tt (``nf_pairs_share``).

Phase noise estimate
--------------------

The phase noise at 1 MHz offset is Hajimiri and Lee's impulse-sensitivity
form for the :math:`1/f^2` region, with cyclostationary noise, as reviewed in
"Study of class-D radio-frequency oscillators" (chapter II):

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left[\frac{\frac{1}{N}\sum_k \Gamma_k^2 S_{t,k}}
   {2 q_{max}^2 (2 \pi \Delta f)^2}\right],
   \qquad \Gamma_k = -\sin\theta_k,
   \qquad q_{max} = C V,
   \qquad C = \frac{Q}{2 \pi f_r R_p}

:math:`S_{t,k}` is the differential noise current density across cell I's
tank at :math:`f_0 + 1` MHz in state k, with the tank nodes held and the
gates held at DC only (through 1 H chokes), a quarter of the noise of
:math:`i_{tip} - i_{tin}`. :math:`\theta_k` is the phase of the tank's
fundamental at state k and :math:`V` the smaller differential tank amplitude
of the oscillator block. With only the tank's own noise, :math:`4kT/R_p` at
every state, the form gives Leeson's figure with :math:`F = 1`. The bench
prints the excess noise factor (``pn_excess_factor``) and the noise across
the held tank with the pairs off over :math:`4kT/R_p`
(``pn_passive_ratio``), and fails when that ratio lies outside 0.8 to 1.25.

I/Q imbalance
-------------

Two hard-switched cells are locked by coupling pairs that carry a current
:math:`K` times the pair current, lagging the other cell's tank by
:math:`\varphi`, direct into cell I and crossed into cell Q (section 1.4.2 of
the thesis). The model solves for the common frequency and the phase error
at which both tank voltages are in phase with their own switching current,
with each tank written as :math:`R_p / (1 + j 2 Q (f - f_r)/f_r)`. K and
:math:`\varphi` come from the oscillator block, the tanks from ``mismatch``.
``iq_phase_err_deg`` is the largest phase error over the 20 drawn receivers.

What the model leaves out
-------------------------

The table lists every term that the model leaves out, with its size at tt.
A size marked "run" comes from a recorded run, named below the table; one
marked "hand" is an estimate whose reasoning is given. A positive gain term
is one by which the model reads high.

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - The IF common mode under oscillation. The oscillator block holds M1's
       gate bias at the DC operating point, and under oscillation its IF
       common mode sits 3.0 mV under the running receiver's, with M1
       carrying 1.8 percent more current.
     - +0.087 dB of gain. A gate bias 2.16 mV lower puts the block's common
       mode on the receiver's and the gain at 17.109 dB against 17.196 dB.
     - run
   * - M1's transconductance modulated at 2 f_LO. Each tail swings by
       74 mV peak to peak at 2 f_LO, which moves M1's drain voltage; the
       model drives the RF current at the off state only, at sideband 0.
     - -0.027 dB of gain. The RF current into the held tail spans 2.7 percent
       of its mean over the states; driving every sideband with its
       Fourier coefficients reads 17.221 dB against 17.194 dB for the mean
       alone (the mean itself is 0.001 dB from the off state's current).
     - run
   * - Compression and pulling by the RF tone. The states come from the
       oscillator with no RF.
     - None at the -50 dBm of the comparison. Bench p1db holds the gain
       within 0.01 dB up to -44 dBm, the highest level at which the tone
       leaves the LO within 0.1 MHz, and the model does not apply above it.
     - run (the design notes, "Input level under a strict lock")
   * - The bank switches. Their nets sit behind the bank MIMs, so they keep
       their DC level in every frozen state and enter the time-invariant
       part.
     - Under 1 fF of capacitance modulation at each tank node, against about
       1.9 pF there (the tank run's R_p, Q and resonance). An off bit's plates follow the tank through its MIM, and
       their junction capacitance (about 10 fF a plate for bit 2, at 1.2 V of
       reverse bias) moves by about 7 percent for 0.3 V of swing. The
       varactors' own modulation, which the model keeps, is at least twenty
       times larger.
     - hand
   * - The time-variant part taken as a conductance and a capacitance from
       each state's admittance at f_LO, at every sideband.
     - Under 0.01 dB of gain. The devices' admittance departs from G + jwC
       by about (f/f_T)^2, a few percent at 7 f_LO, and the sidebands beyond
       the third carry under 0.01 dB of the gain (see the sideband count
       above).
     - hand
   * - The coupling factor and lag held at their nominal values in the
       mismatch draw, with the nominal tank Q.
     - Under 0.05 deg of the 1.95 deg I/Q phase error. The error scales with
       the inverse of the coupling factor, whose spread from the coupling
       tails' mirrors is about 2 percent; a 1 percent spread of the phase
       resistors moves the 62.6 deg lag by under 0.5 deg.
     - hand
   * - The pairs' noise folded from the LO harmonics through the tail
       capacitance. The frozen states count each pair's white noise through a
       memoryless gain, which already sums its folding over the harmonics.
     - At most 10 log(1 + 0.23 s) dB of noise figure, with s the pairs' and
       loads' share of the IF noise (``nf_pairs_share``); 0.23 is what the
       odd harmonics of an ideal switch add to the fundamental's folding
       (pi^2/8 - 1). With s at 0.78, 0.74 and 0.80 at tt, ss_cold and
       ff_hot (bench model in the ``.ci/run`` of bbdf698) that is at most
       0.72, 0.68 and 0.73 dB.
     - hand, with s from the bench
   * - The gate-bias resistors' noise held the same over the LO period.
       Each state counts it through that state's own gain from gate to IF
       current, as if it were new at every state.
     - Reads high for that share of the IF noise. At 1 MHz a gate's noise
       is the same over an LO period, so the running pair passes it through
       the period's mean gain, while the states' mean of each state's power
       takes the mean square gain. A pair gate moves the tail's split only
       while both sides conduct, so the gain is a pulse at each crossing
       and the mean square exceeds the squared mean about as the inverse of
       the fraction of the period that both sides conduct.
     - hand
   * - Flicker noise in the phase-noise estimate, and the tail noise folded
       from 2 f_LO counted at f_LO.
     - A 1/f^3 corner f_c adds 10 log(1 + f_c / 1 MHz) dB, 1 dB for a
       250 kHz corner. M1's noise at 2 f_LO is white but lacks the input
       match's peak near f_LO, so counting it at f_LO reads pessimistic.
     - hand
   * - The staircase of 32 states and 7 sidebands a side.
     - 0.03 dB of gain between 16 and 32 states, under 0.01 dB between 3 and
       5 sidebands a side.
     - run (see above)

The two gain terms from runs are from ``make model-terms`` (``signoff sim
signoff/dev_model.toml model_terms --corner tt``) on 3fb998e, which repeats
the model's blocks at tt, runs the RF source with the held nets at each
state, and runs the oscillator block, the states and the sweep again at the
gate bias that matches the common mode of the comparison's analysed window.
Together they take 0.060 dB off the model's 0.116 dB lead over the
transistors at tt (bench model on 43ef800).
