Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked by reading and hand calculation. A second reading of the plan and
the specification added the cases Q1 to Q4. Each finding below is kept with
its failing case, its severity, the fix, and the test or run that covers it.
The runs named here are the benches of ``signoff/kagami_quad.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lg feeds both gates, so each cell sees half of the matched input
       current. Budgeted against the EMF, the gain looked 6 dB better than it
       is.
     - blocks conv_gain
     - Gain is quoted against the available source voltage (EMF/2) and
       re-budgeted per cell.
     - ``tests/test_rx.py`` (the EMF reference reads 6.02 dB low); bench rx
       at every corner.
   * - R2
     - The IF network is in series with the tank for the LO current, and the
       tank loads each IF node with 2 C_T, which moved the LO and the IF pole.
     - blocks lo_low, lo_high, if_pole
     - L_T 8 nH differential (two 4 nH halves), C_L 0.5 pF, tank capacitance
       set with the IF load in place.
     - Bench lo at every corner. The model's IF pole is not built yet and
       stands in ``signoff/pending``.
   * - R3
     - An NMOS-only pair swings (2/pi) I R_p, half of a complementary pair.
     - blocks osc_start, costs gain
     - Differential bank switches and 8 nH of tank inductance raise R_p. The
       start-up bench prints the final amplitude (amp_mv).
     - Bench startup (amp_mv), bench rx.
   * - R4
     - A DC-coupled pair with gm R_L above 1 is a latch, and an operating point
       or a slow start can settle there.
     - blocks osc_start, mc_lock
     - Pair gates AC-coupled through 0.4 pF MIMs with 5 kohm rppd bias. Every
       bench fails when the operating point shows more than 5 mV between ifp
       and ifn, or when nothing oscillates.
     - Bench latch (row latch_start): a start with 225 mV forced between the
       IF nodes of each cell must oscillate and lock within 200 ns.
   * - R5
     - The coupling sign alone admits two modes of opposite sense, and the seed
       decides which one wins.
     - blocks iq_phase, mc_phase
     - An rppd in series with each coupling gate lags the injection, which
       leaves only the mode with Q lagging I. Benches measure the LO sense in
       the run that they report and fail on the wrong sense.
     - Bench startup run b (wrong-sense drive, then release) and the signed
       phase tests in ``tests/test_rx.py`` and ``tests/test_startup.py``.
   * - R6
     - A binary bank misses equal steps at the top code, where the varactor is
       most diluted.
     - costs lo margin
     - Binary MIM weights with differential switches. Steps and fine range
       are printed for every code at every corner.
     - Bench lo (f_low_mhz_K, f_high_mhz_K for every code).
   * - R7
     - Sixteen serial lo runs per corner take too long for CI.
     - costs the CI aim
     - The lo bench and the rx search step the bank and vtune by PWL in one
       run.
     - CPU time of each bench in the README.
   * - R8
     - The kit draws its length mismatch once an instance, so a single-instance
       pair has no quadrature margin.
     - costs mc_phase margin
     - Pairs, coupling transistors and varactors are four repeated unit
       instances, varactors at L 0.5 um.
     - Rows mc_lock and mc_phase, 20 samples at ss_cold.
   * - R9
     - A rectangular two-period DFT lets the LO left on the IF pins move the
       I/Q phase by degrees.
     - can block iq_phase
     - Hann window on a uniform resampling of the last two IF periods.
     - ``tests/test_spectra.py`` and ``tests/test_rx.py``: a 200 mV
       incoherent 2.44 GHz tone moves the phase by less than 0.1 degree.
   * - Q1
     - With coupling factor m and a coupling phase shift phi, the wrong sense
       stays stable to first order while sin(phi) is under m, and a start
       seeded from one fixed noise pattern never shows it.
     - blocks iq_phase on silicon
     - The case held. With a 35 degree lag and m near 0.18 the wrong sense
       stayed stable at tt and ff_hot once the tanks were driven into it,
       although the first-order rule predicts otherwise. The lag is now about
       55 degrees (5.9 kohm into the coupling gates). Every start-up run also
       drives the tanks into the wrong sense and releases them, and lock_ns
       is the worse of the two starts.
     - Bench startup, lock_b_ns inside lock_ns (rows osc_start, mc_lock) and
       the project row wrong_sense_start.
   * - Q2
     - With LO Q lagging LO I and equal output polarity, the IF of Q leads the
       IF of I for RF above the LO, the opposite of the first port table.
     - wrong sideband for the user
     - The port table says that Q leads I at the IF for RF above the LO. Bench
       rx checks the signed IF phase against +90 degrees, apart from the LO
       sense.
     - ``tests/test_rx.py`` (wrong IF sense fails); bench rx.
   * - Q3
     - A signed phase error passes a maximum-only row at any negative value.
     - can hide an iq_phase miss
     - iq_phase_err_deg is the magnitude of the deviation from +90 degrees,
       and the wrong sense fails on its own.
     - ``tests/test_rx.py`` (82 and 98 degrees both give 8).
   * - Q4
     - The tone rule of the S11 bench could drop the band edges, where the
       match is worst.
     - can hide an s11 miss
     - Bench s11 trims vtune to put the LO near 2442.5 MHz and always drives
       2.40 and 2.48 GHz. Its measurement fails when either is missing.
     - ``tests/test_s11.py``; bench s11 at both bond wires.
