kagami-quad LTV model
=====================

The model predicts the receiver's conversion gain, IF pole, I/Q imbalance,
noise figure and phase noise from a handful of parameters, each taken from a
block simulation that the model bench runs at the corner it is run at. It
follows the linear time-variant (LTV) analysis of the LMV cell in "Design of
a low-power LNA-mixer-VCO cell for 2.4 GHz wireless communications"
(section 2.4), with the cell's own NMOS-only topology in place of the
thesis's.

You run it as bench ``model`` of ``signoff/kagami_quad.toml``::

    signoff sim signoff/kagami_quad.toml model --corner tt

The bench (``python3 -m kagami.model``) writes every block deck into its run
folder, simulates each through the sign-off header and netlist (so the core
is the drawn core as extracted), and exits non-zero when any simulation, any
record or any fit fails. The equations are in ``kagami/ltv.py``.

Conversion gain
---------------

The gain from the available source voltage to the differential IF of one
cell is

.. math::

   A(f_{IF}) = G_m \, c \, |Z_{IF}(f_{IF})|

:math:`G_m` is the RF current that M1 delivers into its tail per volt of
available source voltage, at the RF frequency of the transistor run. It
includes the input network (pad, ESD, the shared gate inductor Lg of Q 10,
the DC blocks and gate bias, both cells' M1 and the shared degeneration Ls),
so each cell's figure carries the other cell's loading of the match.

:math:`c` is the commutation factor, the share of the tail's RF current
that reaches the IF as differential current. An RF current 30 MHz above the
LO is injected into both tails of the running receiver (no RF at the input),
and :math:`c` is the differential IF voltage it gives over the IF impedance
that the same run measures at that frequency. An ideal square-wave
commutation gives :math:`2/\pi`.

The shape of the time-variant transconductance comes from N = 16 frozen
switching states, equally spaced over the last LO period of the transistor
run. At each state every net of the core (tank nodes, pair gates, coupling
gates) is held at its instantaneous value and an RF current is injected into
the tail. The differential drain current per unit tail current, :math:`g_k`,
gives the coefficients

.. math::

   X_{-n} = \sum_{k=0}^{N-1} g_k \, e^{\,j 2\pi n k/N} \, \frac{1 - e^{\,j 2\pi n/N}}{-j 2\pi n}

in which each state stands for its own interval of the period, so that an
ideal square wave gives exactly :math:`|X_{-1}| = 2/\pi`. With RF above the
LO the IF is carried by :math:`X_{-1}`. The frozen states are quasi-static,
and their :math:`|X_{-1}|` comes out above the running receiver's
commutation (see the design notes), so the model takes the size of the
commutation from the running receiver and only the shape (the harmonics for
the noise folding, and the I/Q sense) from the frozen states. The bench
prints both (``commutation`` and ``commutation_frozen``).

:math:`Z_{IF}(f)` is the IF load of one side, seen by the commutated current.
The thesis (section 2.4.1, equations 2.8 to 2.10) treats the switching pair
as sharing the charge of a capacitance :math:`C_{sh}` with the IF node
capacitance :math:`C` at every half period, and the load resistance
:math:`R` as discharging :math:`C` in between:

.. math::

   \alpha_R = \frac{C}{C + C_{sh}} \, e^{-T/(2 R C)}, \qquad
   H(f) = \frac{1}{(\omega_0 + \omega)(C + C_{sh})}
          \left(\frac{2\alpha_R}{e^{\,j\omega T/2} - \alpha_R} + 1 - j\frac{2}{\pi}\right),
   \qquad Z_{IF} = \frac{\pi}{2} H

with :math:`T = 1/f_0` the LO period and :math:`\omega = 2\pi f`. For
:math:`C_{sh} = 0` and :math:`RC \gg T`, :math:`Z_{IF}` is the plain
:math:`R \parallel C`, and :math:`A = (2/\pi) G_m R` is the classical result.
The IF pole is the frequency at which :math:`|Z_{IF}|` falls 3 dB below its
value at 100 kHz, and the same :math:`Z_{IF}` gives the gain at the 1 MHz IF
of the specification and at the bench IF.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - Block run that gives it
   * - :math:`f_0`, waveforms
     - LO frequency; the core's nets over the last LO period; means over 20
       periods
     - ``receiver``: the rx deck, whole receiver, RF tone 20 MHz above the LO
   * - :math:`G_m`
     - RF tail current per available volt
     - ``gm_held`` and ``gm_loaded``: the receiver with every core gate low,
       each tail held at its running voltage (for the tail's own shunt
       admittance and the tail noise), then loaded by the branch that makes
       up the mean tail impedance of the switching states, so that M1 sees
       its running RF drain voltage
   * - :math:`c`
     - commutation factor
     - ``injection``: the running receiver at the chosen code, no RF at the
       input, 10 uA at 30 MHz above the LO into both tails, and 20 uA at 20
       and 40 MHz into each cell's IF pins, Q leading I by 90 degrees
   * - :math:`g_k`, :math:`X_{-n}`
     - time-variant transconductance at each state and its harmonics
     - ``states``: every core net held at state k, RF current into each
       tail, drains held
   * - :math:`\Delta Y`
     - mean IF admittance of the switching core, less that of the core
       with its gates low
     - ``states``: 0.5 V in antiphase on the two drains at the bench IF
   * - :math:`R`, :math:`C`
     - per-side resistance and capacitance of the IF node
     - ``if_load``: the receiver with every core gate low, differential
       current into the IF pins from 100 kHz to 1 GHz, plus :math:`\Delta Y`
   * - :math:`C_{sh}`
     - charge-sharing capacitance
     - fitted so that :math:`|Z_{IF}|` meets the IF impedances that
       ``injection`` measures at 20 and 40 MHz
   * - :math:`Q`, :math:`R_p`
     - tank quality factor and parallel resistance
     - ``tank``: the receiver with the core's tails lifted to vdd (pairs
       off, gates free), differential current into the tank
   * - :math:`S_{t,k}`
     - noise current density across the tank at :math:`f_0 + 1` MHz
     - ``tank_noise``: every core net held at state k, gates through 1 H
       chokes, M1 at its running gate bias; ``tank_noise_off``: the same with
       the tails lifted to vdd, for the scaling check
   * - :math:`K`, :math:`\varphi`
     - coupling factor (coupling tail current over pair tail current) and
       the coupling gate's lag at :math:`f_0`
     - ``gm_held`` (currents) and ``receiver`` (lag)
   * - tank offsets
     - resonance and peak resistance of both tanks in 20 receivers with
       every device drawn once (fixed seed)
     - ``mismatch``: the ``tank`` fixture with the kit's mismatch models

I/Q imbalance
-------------

Two hard-switched cells are locked by coupling pairs that carry a current
:math:`K` times the pair current, lagging the other cell's tank by
:math:`\varphi`, direct into cell I and crossed into cell Q (section 1.4.2 of
the thesis, with :math:`K = g_{mc}/g_{mn}`). Each pair current is limited, so
only its phase follows its tank. The model solves for the common frequency
and the phase error at which both tank voltages are in phase with their own
switching current, with each tank written as
:math:`R_p / (1 + j 2 Q (f - f_r)/f_r)`. The figure ``iq_phase_err_deg`` is
the largest phase error over the 20 drawn receivers, and
``iq_amplitude_err_db`` the largest amplitude ratio.

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, so the DSB noise figure is an
estimate from ``.noise`` at the frozen states. The differential IF noise
current of a cell is

.. math::

   S_{IF} = \sum_{n = 1, 3, 5} 2 |X_{-n}|^2 S_t(n f_0) + \frac{1}{N} \sum_k S_k

:math:`S_t(n f_0)` is the tail noise current density of M1 (with the source
resistor, Lg, Ls and the gate bias) from ``gm_held``, folded from both
sidebands of the first, third and fifth LO harmonics with the time-variant
transconductance at those frequencies. :math:`S_k` is the differential noise
current at 1 MHz of the pair, the coupling pair and the IF loads at state k,
with M1 off and its current supplied by a noiseless source (``noise``), so
that M1's low-frequency noise, which the pair moves to the LO, is not
counted. The states are weighted equally. The reference is the source
resistor's own noise at :math:`f_0 \pm f_{IF}`,
:math:`2 |X_{-1}|^2 \, 4kTR_s (G_m/2)^2`, and
:math:`NF = 10 \log_{10}(S_{IF} / S_{ref})`. The load impedance cancels.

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
tank at :math:`f_0 + 1` MHz in state k (``tank_noise``), with the tank nodes
held, so that it carries every source that reaches the tank: the tank's own
losses (coil, varactors, bank, the IF network behind the coil), the pair and
the coupling pair, M1 and the source resistor through the pair as the state
splits the tail, and the gate-bias resistors, whose gates are held at DC only
(through 1 H chokes). It is a quarter of the noise of
:math:`i_{tip} - i_{tin}`, since the tank's differential current is half the
difference. :math:`\theta_k` is the phase of the tank's fundamental at state
k, :math:`V` the smaller differential tank amplitude of the transistor run,
and :math:`R_p`, :math:`Q` and :math:`f_r` come from the tank run. With only
the tank's own noise, :math:`4kT/R_p` at every state, the form gives
Leeson's figure with :math:`F = 1`. The bench prints the excess noise factor
:math:`F = 2 \overline{\Gamma^2 S_t} / (4kT/R_p)` (``pn_excess_factor``) and,
as a check of the scaling, the noise across the held tank with the pairs off
over :math:`4kT/R_p` (``pn_passive_ratio``), and fails when that ratio lies
outside 0.8 to 1.25. No flicker corner is included, and the sensitivity is
that of a sinusoidal tank voltage. The Floquet treatment of the same
chapter is not used.

What the model leaves out
-------------------------

* The frozen states are quasi-static. They are used for the shape of the
  time-variant transconductance only, because their fundamental is 1.3 dB
  above the running receiver's commutation at tt.
* The IF feedback of the cross-coupled pair through its gate couplers, which
  makes the measured IF impedance rise from 20 to 40 MHz, and the IF carried
  between the cells by the coupling pairs are not in the equations. The
  charge-sharing fit takes up what it can of them, and the bench prints the
  largest misfit (``if_fit_error_i_db``, ``if_fit_error_q_db``).
* The noise of the pair's gate-bias resistors is not in the noise figure
  estimate, because its frozen states hold the gates. The phase-noise
  estimate includes it.
* The tail noise reaches the tank in the phase-noise estimate at the
  frequency at which it is injected, split by each frozen state. Folding from
  :math:`2 f_0` is counted as if the tail noise there were the same as at
  :math:`f_0`.
* The mismatch draw gives each tank's resonance and resistance with every
  device of its receiver drawn, but with the pairs off. The coupling factor
  and lag stay at their nominal values.
