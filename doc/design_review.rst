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
     - Bench lo at every corner, and the row if_pole of bench model (135.0 MHz
       at the worst corner in the sign-off run of 6a501f7).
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
       bench fails when the operating point shows a latched pair between ifp
       and ifn (see D8), or when nothing oscillates.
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
     - Bench s11 trims vtune to put the LO near 2457 MHz (see D14) and always
       drives 2.40 and 2.48 GHz. Its measurement fails when either is missing.
     - ``tests/test_s11.py``; bench s11 at both bond wires.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists and benches, by its
waveforms at tt, and by runs at crossings of the operating range, from en, on
the image side and with independent readings of gain and S11. Each finding
was fixed at its cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - D1
     - 15.62 dB at tt and 14.66 dB at ff_hot, 0.62 dB over the limit at best.
     - M1 cut to 48 um with a 20.5 nH gate inductor, the coupling tails cut to
       0.2 mA, R_L of 200 ohm in rsil, vcmref at vdd - 0.19 V. The attempts are
       in the design notes.
     - Rows function_tt and conv_gain, bench rx on the extracted core at every
       corner; bench s11 for the match.
   * - D2
     - The receiver locked 720 ns after en at tt, because the M1 gates were held
       at 0 V and recharged by the amplifier's slew.
     - A weak replica holds bi, bq and the M1 gates near their bias while off, a
       PMOS pulse lifts vgp after en rises, and the amplifiers start and the hold
       is released about 30 ns after en.
     - Bench startup run a starts from en rising and counts lock from the en
       edge (rows osc_start, mc_lock, mc_phase, core_lock);
       ``tests/test_startup.py`` (``test_late_start_counts_from_enable``).
   * - D3
     - At ss_cold the amplifier's output PMOS had 109 mV across it, the loop's DC
       gain was 16.5 dB and the IF common mode sat 9 mV off vcmref.
     - Sense and reference dividers halve instead of dividing by 3, which lifts
       the pair's tail, and the pair and mirror were resized.
     - Project rows cm_loop_gain (at least 30 dB) and cm_amp_saturation (every
       amplifier device saturated), bench cmfb at every corner.
   * - D4
     - kagami/cmfb.py read 252 degrees of margin for T = -1000/((1 + s/w1)(1 + s/w2)).
     - The measurement fails when the loop gain at the lowest frequency is not
       positive.
     - ``tests/test_cmfb.py`` (``test_wrong_feedback_sign_fails``).
   * - D5
     - A reset restored the configuration's gear, so rx's settle and main runs
       read the LO 0.6 percent low and the RF tone moved it by 3 MHz.
     - A convergence study chose the trapezoidal rule at 5 ps. The
       configurations set the method in their options, so every reset keeps it,
       and every tran line steps at 5 ps.
     - ``make convergence``; the study is in the design notes.
   * - D6
     - Bench lo read each state 12 to 22 ns after its step, and state 0 while
       the oscillator started.
     - A 28 ns lead before state 0, and settled runs of the best code at both
       tuning ends, which must agree with the stepped readings within 2 MHz.
     - ``tests/test_lo.py`` (``test_settled_run_far_from_stepped_fails``,
       ``test_held_code_with_less_margin_fails``); bench lo at every corner.
   * - D7
     - The pair's gate-coupling corner (69 MHz) is about three times the bench
       IF, and a hand estimate gave 0.4 dB of IF regeneration.
     - No change. Runs at a 5 MHz and a 20 MHz IF on the same circuit differ
       by under 0.2 dB at every corner, and the 5 MHz run reads higher.
     - ``make if5`` (bench rx with a 5 MHz IF at every corner), recorded in the
       design notes.
   * - D8
     - The 5 mV operating-point bound refused samples that oscillate and lock
       (up to 16 mV from mismatch alone).
     - The bound is a quarter of the pair current times R_L (63 mV), and the
       offset is printed as op_offset_mv.
     - ``tests/test_startup.py`` and ``tests/test_rx.py`` (a latched 252 mV
       fails, 9 mV passes); rows mc_lock and mc_phase over 20 samples.
   * - D9
     - With en low the IP drew 32 uA from vdd and 27 uA from vcmref.
     - Every divider has its own en switch at its foot, and the bias mirror's
       sources return through one en switch.
     - Bench off and project row off_current (at most 5 uA, iref's own
       current excluded); ``tests/test_off.py``.
   * - D10
     - At 1.32 V the tank nodes reach 1.62 V and the varactors see up to
       1.47 V from gate to vtune.
     - Bench rx prints the largest gate-oxide, drain-source and junction
       voltage of each device class at vtune 0.6 V, and bench lo the
       varactors' over every state. The datasheet states those figures, and
       that an off bank bit's switch exceeds the 1.6 V flag at 1.32 V with
       vtune near 1.1 V or at low codes, and the 1.65 V limit at -20 C.
     - ``tests/test_rx.py`` and ``tests/test_lo.py``; benches rx and lo at
       ff_hot. No bench prints the bank switches away from vtune 0.6 V.
   * - D11
     - About 81 mV peak per IF pin at f_LO at tt.
     - Stated in the datasheet with what it asks of the next stage.
     - Bench rx record (tanks and IF pins).
   * - D12
     - benches/cmfb.sp held a line-for-line copy of the receiver top.
     - The top kagami_quad_open brings each amplifier output and gate-bias
       input out as two ports, and kagami_quad joins them. Bench cmfb drives
       kagami_quad_open.
     - Bench cmfb.
   * - D13
     - Every run warned that ind_q10 was redefined, because rx_input used it.
     - The gate inductor is placed in the top, so rx_input uses no cell of the
       project.
     - Run logs of every bench.
   * - D14
     - The tones' images about the LO fell 0.44 Hann bin from the tones.
     - A 250 ns window, tones at 2400, 2408, 2416 and 2480 MHz, and an LO
       trimmed into the 2454 to 2460 MHz range where every image is at least
       3 bins from every tone. The measurement fails otherwise.
     - ``tests/test_s11.py`` (``test_image_near_a_tone_fails``); bench s11.

Review of the whole receiver
----------------------------

The landed receiver, with every row met and the core drawn, was reviewed by
reading its netlists, decks, model, layout script and documents, by hand
calculation, and by runs of altered copies at tt. Rows marked open are
planned work, and each names the part that will close it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - E1
     - The varactor gates sit on the tank, whose DC is the IF common mode,
       while vtune is referred to ground. +10 mV on vdd and vcmref moved the
       LO at tt (code 3, vtune 0.6 V) from 2422.8 to 2419.3 MHz, about
       -365 MHz/V, and the IF common mode's 75 nV/rtHz at 1 MHz alone would
       give about -94 dBc/Hz.
     - Open. The varactor gates are to be AC-coupled and biased from a level
       that follows neither vdd nor vcmref, with the coupling MIM sized for
       the fine range.
     - Open: a pushing bench with its rows, and the common-mode and bias
       terms in the model's phase-noise estimate.
   * - E2
     - The model's commutation and charge-sharing capacitance came from a
       360 ns injection run of the whole running receiver, so model_gain
       compared the transistors with a fit to themselves, and the frozen
       states themselves were read from the rx flow's waveforms.
     - The gain is a conversion-matrix solution over 32 frozen states of a
       block transient of the oscillator alone, with the admittances of every
       net on a switching device and the swept time-invariant network (see
       the model's document). No parameter comes from a whole-receiver
       transient; the bench's one such run is the comparison.
     - Row model_gain of bench model at every corner (0.11, 0.09 and
       0.15 dB in the ``.ci/run`` of b890e3f); the solver's tests in
       ``tests/test_model.py`` (2/pi, the plain transfer, the tail
       capacitance's closed form, a wrong harmonic count and a singular
       matrix); the block readers' known-answer tests in
       ``tests/test_blocks.py``; ``make model-predict`` on four changed
       designs, two of them predicted before any transistor run (+0.08 and
       +0.08 dB) and two run right after their prediction (-0.07 and
       +0.13 dB), recorded in the README.
   * - E3
     - The mismatch rows are judged on the extracted core, whose 16 finger
       devices average the kit's unscaled length mismatch, while the
       specification states the rows on the schematic.
     - Open. The mismatch rows' bench is to run on the schematic core with
       the sign-off's seeds and count, and each view's coupling strength is
       to be measured from an imposed tank detuning.
     - Open: ``make mc-schematic``, recorded in the README.
   * - E4
     - Start-up, latch, cmfb, off and s11 all run code 3 at vtune 0.6 V.
     - Open. The start from en under mismatch is to run at the bank codes and
       vtune ends that cover the band's edges at ss_cold and ff_hot, and the
       CI rows at the slowest of them.
     - Open: ``make start-band``, recorded in the README.
   * - E5
     - A broken common centroid or an asymmetric tank crossing passes LVS,
       the capacitance extraction and core_lock, and dummies_on_tank stands
       as a listed miss.
     - Open. A balance row on the extracted core's tank and coupling-gate
       capacitances, with a limit from the I/Q phase budget, and a planted
       slip that moves capacitance.
     - Open: the balance row of the lmv_core configuration.
   * - E6
     - CI took 86 minutes and 454 CPU minutes against a 30-minute aim: the
       model bench repeated rx's 720 ns flow and ran an injection run, rx's
       260 ns settle run only placed the tone, startup's wrong-sense run
       recorded 250 ns for locks near 40 ns, and p1db ran levels past what
       decides its row. A record that never locked read its own length as
       the lock time, which a shorter record would pass.
     - Every transient has the length that its measurement needs, stated
       beside it. The model takes its states from block runs and runs one
       short comparison. The receiver, start-up, latch and compression
       benches step at 10 ps and seed the tanks every 50 ps, each after a
       study in the design notes. The core's row runs its own deck. A record
       that never locks prints a lock time of 1 ms, which fails every row
       that judges it, whatever the record's length.
     - Open, listed as ci_time in ``signoff/pending``. The ``.ci/run`` of
       bbdf698 took 38.0 minutes and 250 CPU minutes, 101 to 110 runs of
       bench rx at tt alone, against 30 minutes and 85 runs (README, run
       time), mostly for the settled start-up records and the core deck's
       longer records. ``tests/test_startup.py`` (a record that never locks,
       cut short too, fails).
   * - E7
     - No 1 dB compression up to -19 dBm, and the quadrature lock is lost at
       -18 dBm, so the p1db row read "not measured".
     - Bench p1db prints the highest input level at which the gain is within
       1 dB of its small-signal figure and the lock holds, as a lower bound
       of the input P1dB, and the level at which the lock is lost.
     - Stretch row p1db (-19 dBm, lock lost at -18 dBm, in the ``.ci/run``
       of b890e3f); ``tests/test_p1db.py``. That bound is withdrawn (G5).
   * - E8
     - The datasheet left out the bank code that covers the band at each
       corner, the LO pushing, the LO at the RF port and the enable timing.
     - Open. Each figure is to be stated in the datasheet with the run that
       made it.
     - Open: the datasheet, with the pushing bench.
   * - E9
     - At ss_cold the start from en waits on the common-mode loop, which
       starts about 80 ns after en, and the lock time follows the held IF
       common mode set by one minimum-size hold device (about 18 mV sigma
       across samples).
     - Open. The hold is to be set by matched devices sized for the spread,
       and the loop started with the hold's release.
     - Open: the start from en under 100 ns at ss_cold under mismatch, on the
       schematic and the extraction.

Review of the model that predicts
---------------------------------

The first landing of the predicting model and the shorter CI was read
against its netlists, decks and measurement code. Rows marked open are
planned work, and each names the part that will close it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The model's code search and bench rx's could choose different bank
       codes, ``make model-predict`` compared them without a check, and both
       changed designs had run on the transistors before their predictions
       were recorded.
     - The prediction runs the model's block runs alone (bench predict of
       ``signoff/dev_model.toml``, no comparison run) and is kept before
       bench rx runs the same copy at the model's code (``--at code=N``).
       Bench rx prints its own search's choice (search_code) beside the code
       it ran, and both searches print code_margin_mhz.
     - ``make model-predict`` (README): two blind predictions, doubled
       coupling tails and a 0.3 nH degeneration inductor, committed in
       d956079 and run in 8a1f88e, read +0.08 dB each; the margin's
       known-answer tests in ``tests/test_rx.py`` and
       ``tests/test_blocks.py``.
   * - G2
     - The block runs' readers had no known-answer tests, and the model's
       document called the bank switches time-variant nodes and left terms
       out unlisted.
     - Each reader is split from its run. The document names the held nets
       only and lists every term left out with its size, from a run or a
       stated hand estimate.
     - ``tests/test_blocks.py`` (a state one place late, a reversed ammeter,
       a transposed entry, a swapped RF sign each fail); ``make
       model-terms`` for the two gain terms, recorded in the model's
       document.
   * - G3
     - Three claims stood on no run: a code read 8 ns after its step within
       0.45 MHz of its settled LO, the oscillator block settled within
       1 percent in 30 ns, and the LO 0.14 percent low at 10 ps.
     - The first is withdrawn: against a code held 400 ns the search reads
       1.02 MHz high, 0.10 MHz low and 0.93 MHz high at tt, ss_cold and
       ff_hot. The second is backed at every corner (0.022 percent at 30 ns
       against 400 ns) and the block now stops at 40 ns. The third now reads
       0.20 percent low, 0.14 percent under 5 ps.
     - ``make search-error`` and ``make model-settle``, recorded in the
       design notes; the datasheet and the design notes' integration study.
   * - G4
     - A start-up lock is read against a final window that may still be
       settling.
     - A lock counts only when the record and the same record cut 20 and
       40 ns short all read one within 2 ns. Each start-up, latch and core
       start record stops at checkpoints, runs that judgement there and goes
       on in 25 ns steps until it holds, up to a last checkpoint, after
       which it reads no lock.
     - ``tests/test_startup.py`` (a record settling with a 100 ns time
       constant, 1 percent per 20 ns over its last 100 ns, never locks; a
       lock inside the shortest cut's final window reads none; the
       checkpoint's decision file); the 400 ns runs and the draw at ss_cold
       in the design notes ("Start-up read on settled records"); rows
       osc_start, mc_lock, mc_phase, wrong_sense_start, latch_start and
       core_lock in the ``.ci/run`` of the README.
   * - G5
     - The p1db bound rests on a loose lock and on gains at different IFs.
     - Bench p1db counts a level only when every LO cycle of its window
       keeps Q within 5 deg of quadrature and the LO over each of its two
       IF periods stays within 100 kHz of the reference's. It prints each
       level's LO shift and IF. The 100 kHz limit holds every counted level
       within 0.1 MHz of the reference IF, so the gains are compared at one
       IF. Levels step by 2 dB about the loss. The bound is -44 dBm, the
       strict lock is first lost at -42 dBm by the LO, and the stretch row
       is unmet and listed in ``signoff/pending`` under its bare name, as
       the stretch rows were before, because an unmet stretch row fails
       nothing. The -19 dBm bound is
       withdrawn. ``make p1db-cause`` finds that the tone moves the LO
       through the IF it makes, not by pulling or by a bias shift.
     - ``tests/test_p1db.py`` (a cycle at -96 deg, a 12 deg swing and a LO
       120 kHz off are not counted, 80 kHz off is, a shift growing within
       the window is judged by its worse period, the bound is the last
       counted level under the first lost one); bench p1db at tt on
       dbb8c48 and ``make p1db-cause``, both recorded in the design notes;
       stretch row p1db in the ``.ci/run`` of 3ab5336 (-44 dBm).
   * - H1
     - A settled window judged by its change from the window before refuses
       good records and passes growing ones.
     - The rule compares the lock read on three cuts of one record, not the
       final window's slope. Run b's record runs 100 ns past its release at
       its first checkpoint, and on when its lock or phase needs more.
     - As G4. In the draw at ss_cold every sample's record settled by its
       third checkpoint but two (samples 17 and 10, at 300 and 350 ns).
   * - H2
     - The 100 kHz LO-shift limit is smaller than the p1db bench's own
       drift.
     - The reference settles 260 ns from power-up, past the LO's undershoot
       after power-up, and the bench prints its LO over the last four IF
       periods of its hold and fails when the two periods of its window
       differ by more than 10 kHz. Every shift is read against that
       reference's LO. No tone-off run is subtracted, so no corrected
       shift is printed, because such a run would double the bench's cost.
     - ``tests/test_p1db.py`` (a reference drifting 20 kHz an IF period
       fails, one drifting 5 kHz is shown and kept, the shift is read
       against a reference 30 kHz off); bench p1db at tt on dbb8c48
       (reference flat within 3.6 kHz).
   * - H3
     - The CPU budget left out what the settled start-up records add.
     - The budget is stated as 85 runs of bench rx at tt alone, timed on the
       machine of the run. Only records not yet settled run on, 25 ns at a
       time, and the cost was first read on the worst samples (sample 17 and
       three others, run for 400 ns). The noise seed of the start from en is
       cut once the tank swings, which takes back a quarter of those runs.
     - Open as ci_time: the ``.ci/run`` of bbdf698 (README, run time) with
       the settled records, 101 to 110 runs against 85; ``make
       startup-settle``.
   * - H4
     - At ff_hot the boundary between codes 2 and 3 lies 0.16 MHz from the
       search's target, so no common search condition can guarantee one
       code.
     - ``make model-predict`` runs bench rx at the model's code and prints
       rx's own choice beside it. Both searches print their margin to the
       code boundary (0.16 MHz at ff_hot in bench rx's search).
     - ``make model-predict`` (README); code_margin_mhz of benches rx and
       model.
   * - H5
     - The search error is the receiver's drift after power-up, which a
       settled reference at the slowest corner alone would measure where it
       is smallest.
     - Settled references at every corner. The main run sizes its record
       from its own LO reading, with 0.25 MHz allowed for the LO's rise, and
       at an IF of 16 MHz and under places the tone from a reading from
       250 ns, after which the held LO moves by at most 0.006 MHz.
     - ``make search-error`` (design notes); ``make rx-if1``, recorded in
       the README.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - K1
     - The state noise held the switching gates outright, so their bias
       resistors' noise never reached the pairs.
     - Gates held at their state's DC only, through 1 H.
     - ``tests/test_blocks.py`` (gates free at the IF); bench model, nf
       8.21 dB at tt (``.ci/run`` of bbdf698).
   * - K2
     - The datasheet let en rise once vdd was up, but after power-up the gate
       hold needs 41.5 us at ss_cold to charge its nodes.
     - The Enable section gives a 42 us wait with en low.
     - ``make powerup`` at ss_cold (5014fa5).
