# kagami-quad

kagami-quad is the quadrature receiver front end of a low-power 2.4 GHz ISM
radio, built as hard IP on IHP SG13G2 (sg13_lv devices) at 1.2 V. Two
LNA-mixer-VCO cells share the RF input. Each cell reuses one bias current to
amplify the RF signal, to sustain its LC oscillator and to commutate the RF
current to the IF. Coupling transistors lock the two oscillators in
quadrature, so the cells deliver I and Q at the IF. The design and its ports
are described in [doc/datasheet.rst](doc/datasheet.rst).

```
 50 ohm   bond wire                        cell I                         ifip ifin
 source --- lbond --- rfin --+-- Lg --+-- CB -- gi -- M1 -- taili -- pair I --- tank I -- load I
                      pad    |        |                                 ^ coupling |
                      ESD    |        +-- CB -- gq -- M1 -- tailq -- pair Q --- tank Q -- load Q
                             |                   |            cell Q                  ifqp ifqn
                             |        src (both M1) -- Ls -- vss
        vcmref, iref, en --> rx_bias, cmfb_ota (one a cell, output to gi or gq through RB)
```

## Results

Every figure below, from the transistors or from the model, is from the run that `.ci/run` makes,
`signoff run signoff/kagami_quad.toml` and `signoff run signoff/lmv_core.toml`,
on a clean clone of commit bbdf698 with an empty HOME. The core lmv_core is drawn, extracted
(capacitance only) and simulated in every row; every other block is its
schematic, with estimated wire loads only on routes outside the core. Rows
not met, and parts not built yet, are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 15 dB | 17.08 dB | | | rx | met |
| conv_gain | at least 15 dB | 17.08 dB | 17.80 dB | 16.09 dB | rx | met |
| iq_phase | at most 3 deg | 0.35 deg | 0.34 deg | 0.39 deg | rx | met |
| s11, worse bond wire (0.5 / 2.5 nH) | at most -8 dB | -10.85 dB (0.5 nH) | -10.37 dB (2.5 nH) | -10.11 dB (0.5 nH) | s11 | met |
| lo_low, best code | at most 2400 MHz | 2329.7 MHz (code 3) | 2325.8 MHz (code 2) | 2339.6 MHz (code 4) | lo | met |
| lo_high, same code | at least 2483.5 MHz | 2537.0 MHz | 2522.2 MHz | 2552.9 MHz | lo | met |
| drop across each IF load | at most 200 mV | 188.9 mV | 187.6 mV | 191.1 mV | rx | met |
| headroom, M1 drain-source | at least 200 mV | | 377.0 mV | | rx | met |
| power | at most 12 mW | 4.74 mW | | | rx | met |
| osc_start, lock from en (worse of the two starts), on a settled record | at most 200 ns | 78.6 ns | 136.5 ns | 91.0 ns | startup | met |
| mc_lock, 20 samples | at most 200 ns | | worst 179.5 ns | | startup | met |
| mc_phase, 20 samples | at most 5 deg | | worst 2.81 deg | | startup | met |
| cm_loop_pm | at least 45 deg | 64.4 deg | 62.4 deg | 66.9 deg | cmfb | met |
| cm_loop_gain (project row) | at least 30 dB | 32.7 dB | 32.3 dB | 32.4 dB | cmfb | met |
| off_current, en low, iref excluded (project row) | at most 5 uA | 0.98 uA | 0.56 uA | 2.49 uA | off | met |
| latch_start (project row) | at most 200 ns | 80.2 ns | 116.5 ns | 9.5 ns | latch | met |
| wrong_sense_start (project row) | at most 200 ns | 40.7 ns | 34.1 ns | 31.6 ns | startup | met |
| core_lock, lmv_core configuration (start from the operating point and wrong-sense start) | at most 200 ns | 44.8 ns | 34.1 ns | 35.3 ns | startup (core deck) | met |
| model_gain, model less transistors at the model's bench IF | at most 1 dB | 0.12 dB | 0.09 dB | 0.15 dB | model | met |
| if_pole (model) | at least 100 MHz | 141.7 MHz | 133.7 MHz | 144.7 MHz | model | met |
| nf, DSB estimate at 1 MHz IF (model) | at most 12 dB | 8.21 dB | | | model | met |
| phase_noise at 1 MHz offset, estimate (stretch, model) | at most -105 dBc/Hz | -111.1 dBc/Hz | -111.5 dBc/Hz | -110.5 dBc/Hz | model | met |
| p1db, lower bound of the input P1dB under a strict lock (stretch) | at least -30 dBm | -44 dBm | | | p1db | not met, pending: the tone moves the LO |

The LTV model (bench model, [doc/model.rst](doc/model.rst)) takes every
parameter from block runs: an operating point, a block transient of the
oscillator alone, AC runs at 32 frozen switching states and the swept
time-invariant network, solved as a conversion matrix. Its one transient of
the whole receiver is the comparison. It reads a conversion gain of 17.20,
17.89 and 16.25 dB at the comparison IF (21.7, 20.6 and 21.7 MHz) against the
transistors' 17.09, 17.80 and 16.09 dB in the same bench, and 17.32, 18.04
and 16.39 dB at the 1 MHz IF of the specification (tt, ss_cold, ff_hot, at
the bank codes 3, 2 and 3 that its own search chose, 7.65, 10.15 and
4.20 MHz from their code boundaries). Bench rx's search chose the same codes,
3.63, 14.03 and 0.16 MHz from its own boundaries. The I/Q phase error
estimate over the 20 drawn receivers is at most 1.95, 2.05 and 1.98 deg. The
planted fault if_load_mim_tenfold (both IF-load MIMs at ten times their area)
pulls the model's IF pole to between 33.3 and 45.4 MHz at the three corners
and is caught by if_pole.

`make model-predict` predicts the gain of changed designs and then measures
them. For each change it makes a copy of the project, runs the model's
block runs alone on it (bench predict of `signoff/dev_model.toml`, with no
transistor run of the whole receiver), keeps that prediction, and only then
runs bench rx on the same copy at the model's bank code (`--at code=N`).
Bench rx still runs its own code search and prints its choice beside the
code it ran, and each search prints its margin to the code boundary. The
goal is 0.5 dB; the row model_gain's limit is 1 dB.

The two changes marked blind below were predicted on copies of ec2306c
(`python3 -m study.model_predict --stage model coupling_double ls_300p`),
and the predictions were committed before either copy was run on the
transistors. The nominal receiver's model reads 17.20 dB at the same 20 MHz
IF.

| change | model, 20 MHz IF | transistors, bench rx at the model's code | rx's own search | model less transistors |
|---|---|---|---|---|
| coupling tails doubled, 0.2 to 0.4 mA (blind) | 16.07 dB (code 3, 9.98 MHz from its boundary) | 15.99 dB (IF 20.75 MHz) | code 3 (6.09 MHz from its boundary) | +0.08 dB |
| shared degeneration Ls 0.05 to 0.3 nH (blind) | 15.68 dB (code 3, 7.62 MHz from its boundary) | 15.60 dB (IF 20.81 MHz) | code 3 (3.66 MHz from its boundary) | +0.08 dB |
| IF load resistors halved, about 100 ohm | 13.35 dB (code 2, 13.70 MHz from its boundary) | 13.42 dB (IF 19.81 MHz) | code 2 (17.35 MHz from its boundary) | -0.07 dB |
| gate inductor Lg 20.5 to 15 nH | 16.05 dB (code 3, 7.65 MHz from its boundary) | 15.92 dB (IF 20.82 MHz) | code 3 (3.62 MHz from its boundary) | +0.13 dB |

The last two changes were predicted on copies of d956079 and run on the
transistors right after, so they do not show prediction. Bench rx ran on every
copy with the deck of 8424201 (`python3 -m study.model_predict --stage rx`),
which allows the LO 0.25 MHz of rise over the main record. The first rx stage
of the blind changes, on the deck of ec2306c, read 15.99 and 15.60 dB as well;
with that deck the halved load's record came out 0.15 ns short, which the
design notes give as a design failure. Each model-stage figure is the model
at a 20 MHz IF, while bench rx shows the IF of its running LO; the model's
curve moves by about 0.01 dB between 20 and 22 MHz.

`make rx-if1` runs bench model at tt and then bench rx at the specification's
1 MHz IF at the model's code. At such an IF the main run lets the LO run
free, reads it over 100 cycles from 250 ns and places the tone 1 MHz above
that reading at 300 ns. On d956079 the model chose code 3 and gives
17.32 dB at 1 MHz. Bench rx at code 3 (its own search chose 3 as well, 3.63
MHz from a boundary) read 17.20 dB at an IF of 1.022 MHz, over a window from
383 to 2340 ns, so the model reads 0.12 dB high. The whole target took 24
minutes, and bench rx alone at that IF about 1070 CPU s.

A strong tone above the LO moves the LO down, about
tenfold for every 10 dB, long before the gain compresses. The bench counts a
level only while the LO stays within 100 kHz of its small-signal value (a
tenth of the 1 MHz IF) and every LO cycle keeps Q within 5 deg of
quadrature. It steps -50, -46, -44, -42 and -40 dBm at tt and reads LO
shifts of -39.8, -74.5, -113.6 and -192.5 kHz, with the gain at 17.09 dB and
the IF within 0.1 MHz of the reference's on every counted level. It prints
-44 dBm as the lower bound of the input P1dB and -42 dBm as the level where
the strict lock is first lost, so the stretch row is not met and stands in
`signoff/pending`. You can rely on an available input up to -44 dBm at tt.
The shift comes from the IF that the tone makes, returning into the coupled
oscillators: a -30 dBm tone 24 MHz above the LO moves it by 2.1 MHz, one
18 MHz below by 0.01 MHz (`make p1db-cause`, design notes). The earlier
figure of -19 dBm rested on a lock that accepted any lag of Q from 0 to
180 deg and is withdrawn.

The operating-point offset between the IF nodes under mismatch is at most
11.9 mV, against the 63 mV that marks a latched pair. The drawn core has no DRC error and matches its schematic,
with 190 fF of extracted wiring on 6345 um2.

Bench startup, bench latch and the core's start deck count a lock only when
the record and the same record cut 20 and 40 ns short read it within 2 ns,
and each record runs on in 25 ns steps until they do (design notes, "Start-up
read on settled records"). In the draw at ss_cold, 18 of the 20 records of
the start from en settled by 275 ns, sample 17 (the worst lock) at 300 ns and
sample 10 at 350 ns, and 18 of the 20 wrong-sense records at their first
checkpoint, 120 ns. `make startup-settle` runs the same draw for 400 ns and
reads every record's lock on 5 ns cuts.

The verdict of `signoff run signoff/kagami_quad.toml` is SIGNOFF PASS: every
row is met. The two stretch rows are printed and gate nothing: phase_noise is
met and p1db is not (above). Both
planted circuit faults are caught: q_coupling_direct (cell Q's coupling gates
wired direct, in the schematic and the layout) by latch_start, where the
start never locks at any corner and prints the lock time of 1 ms that stands
for no lock, and if_load_mim_tenfold by if_pole (33.3 to 45.4 MHz). The verdict of `signoff run
signoff/lmv_core.toml` is SIGNOFF OPEN: DRC, LVS and extraction pass,
core_lock is met at every corner, and the layout fault q_dummies_on_tank
(cell Q's end dummies on its tank bus) is caught by core_lock. The layout
fault dummies_on_tank (the same slip in both cells) is the one open item
there, a listed miss: it passes LVS and detunes both tanks alike, so
core_lock does not see it (33.8 ns and 0.10 deg at tt on a patched copy).
That miss stands in `signoff/pending`.

## Getting started

On a fresh machine with the tools below, from the repository root:

```
make rx      # the receiver's main bench (conversion gain, I/Q phase, drop, headroom, power) at tt
make test    # the measurement tests and, beside them, signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs any bench (rx, s11, lo, startup, latch, cmfb,
off, p1db, model) at one corner without mismatch samples, with the core drawn
and extracted. Bench model is the LTV model of
[doc/model.rst](doc/model.rst). `make layout` draws the core into
`build/gds/lmv_core.gds`, and `make layout-png` redraws its picture. `make
if5` runs bench rx with a 5 MHz IF at every corner, `make s11-sweep` runs
bench s11 with tones across 2.3 to 2.6 GHz for the datasheet (it exits 1,
because the out-of-band tones miss the in-band limit), `make lock-loss` steps
the RF level until the sense of the quadrature lock is lost, `make
p1db-cause` runs the study of the LO shift under a -30 dBm tone at four
offsets and with no tone, `make model-predict` runs the
model and then bench rx on four changed designs (see above), and `make convergence`
repeats the integration study of the design notes. `make rx-if1` runs bench
model and then bench rx at the specification's 1 MHz IF at the model's code,
`make search-error` holds bench rx's searched code for 400 ns at every corner
against the search's reading, and `make model-settle` and `make model-terms`
repeat the model's settling study and the study of the terms it leaves out.
`make powerup` powers the receiver up from 0 V with en low at ss_cold, reads
when the gate hold has settled and starts it from en then (datasheet,
Enable).
Bench rx takes `--at code=N` to run its main run at bank code N whatever its
search chooses. After a sign-off run,
`make plots` redraws the datasheet's plots and `make datasheet` its results
table. `.ci/run` installs the Python packages of
`requirements.txt` and runs `make test`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the OSDI models of the PDK | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| `signoff` | the project's sign-off: it runs the benches at every corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, matplotlib, pytest and klayout (`requirements.txt`) | measurements in `kagami/`, tests in `tests/`, the layout script in `layout/` |
| KLayout with the PDK's PCells, Magic and Netgen | the core's layout; `signoff` runs the PDK's DRC, the extraction and LVS |

## Run time

Benches rx, startup, latch, p1db and the core's start deck step at 10 ps by
the trapezoidal rule, and benches lo and s11 and the model's block runs at
5 ps, as the step studies in the design notes chose. The times below are the
wall time of each run inside the `.ci/run` of commit bbdf698, alone on the
machine, from the run folder's first file to its last. Each ngspice run is
single-threaded, but the two configurations run at once, so for the first
12 minutes up to 16 runs and the tests shared the 8 cores. A run's wall time
therefore exceeds its CPU time (bench s11 took 348 CPU s alone on an earlier
day against 541 to 636 s here), and the last column adds up to more than the
250 CPU minutes that the whole run measured.

| bench | transients | each run | runs in CI | run time in CI |
|---|---|---|---|---|
| rx | 120 ns code search, main run of a 60 ns settle and two IF periods sized from its own LO reading (159 to 163 ns) | 220 to 236 s | 3 | 11 min |
| s11 | for each bond wire, one 394 ns run: three LO readings, a 10 ns settle and the 250 ns record | 541 to 636 s | 6 | 58 min |
| lo | 380 ns through 16 states, then the best code held 100 ns at each tuning end | 488 to 637 s | 3 | 29 min |
| startup | .noise, then a start from en recorded to 225 to 350 ns and a wrong-sense start to 120 to 220 ns, each until its lock has settled | 217 to 295 s | 23 | 92 min |
| latch | .noise, then one run recorded to 225 to 300 ns | 122 to 131 s | 3, and 3 for a fault | 6 min, and 8 min for the fault |
| cmfb | .ac, four runs | 4 s | 3 | under 1 min |
| off | op and a 400 ns run with en low | 3 s | 3 | under 1 min |
| p1db | 50 ns LO run, then one 1025 ns run through a 260 ns reference settle and four levels | 544 s | 1 | 9 min |
| model | code search (120 ns) and oscillator (40 ns) blocks, AC and noise blocks, one 165 ns comparison run | 352 to 367 s | 3, and 3 for a fault | 18 min, and 18 min for the fault |
| core start (lmv_core) | .noise, then a start from the operating point recorded to 80 to 155 ns and a wrong-sense start to 120 to 220 ns | 208 to 244 s, faults 257 to 455 s | 3, and 6 for two faults | 11 min, and 36 min for the faults |

The whole `.ci/run` of bbdf698 took 38.0 minutes of wall time and 250 CPU
minutes on 8 cores: the tests beside the sign-off (3.3 minutes), 31.7
minutes for the rows of kagami_quad and 6.2 minutes for its faults, while
lmv_core finished within its first 12 minutes. One bench rx run at tt alone
took 136 CPU s on bbdf698 just before the run and 149 CPU s right after it,
so the whole run costs 101 to 110 such runs. The `.ci/run` of 070490d, on
the same design with the power-up study and its documents added, took 40.8
minutes and 270 CPU minutes, with the rx run at 148 CPU s before it and 153
CPU s after it, 106 to 109 such runs, and the `.ci/run` of cbd8594 (one
helper for the raw files that decks load, written byte for byte as before)
took 39.1 minutes and 261 CPU minutes, with the rx run at 153 CPU s before
it and 131 CPU s after it, 103 to 120 such runs. The `.ci/run` of 3ab5336, on
the same design on an earlier day, took 44.7 minutes and 300 CPU minutes,
with the rx run at 150 to 182 CPU s, 99 to 120 such runs.
Alone, or with one other run beside it, a run took: rx 136 to 182 CPU s,
s11 348 CPU s (the deck of 3ab5336, whose comments only differ from the timed one), p1db 571 to 617 CPU s
(dbb8c48 and fb936dd), startup at tt about 212 s and latch at ss_cold about
125 s of wall time (50dc17b), and the core's deck at ss_cold about 144 s of
wall time (50dc17b).

CI is therefore over both of its budgets, 30 minutes and 85 rx runs, by
about 8 to 11 minutes and 16 to 35 rx runs. The clone of 3aad042 took 33.5
minutes and 236 CPU minutes on the machine of 3ab5336, about 87 rx runs.
Against it, in the run of 3ab5336, the sign-off's records of the start now run on until their locks have
settled, the wrong-sense starts keep their noise seed, the core's deck has
room for its shortest cut (80 and 120 ns against 60 and 100 ns), bench p1db
settles its reference for 260 ns, and the faulty core of q_dummies_on_tank
runs every record to its last checkpoint (544 to 575 s). Bench s11 in one
transient (348 against 418 CPU s a run) and the fault q_coupling_direct
aimed at the latch start (150 to 163 s against about 400 s for bench
startup) took back part of it. Shared out by each bench's part of the
runs' wall time, the start-up draw grew by about 17 CPU minutes and the
core's deck with its faults by about 22, so these two account for about 40
of the 64 added CPU minutes. The faster start from en, with the worst start
under 100 ns, would let run a's first checkpoint move from 225 ns to about
125 ns, about 20 CPU minutes less over the draw, which alone does not bring
CI within its budgets. The run of commit 76ba9da, before these benches were cut to what
each measures, took 86 minutes and 454 CPU minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file, and the top `kagami_quad.sp` that the benches include |
| `benches/` | ngspice decks |
| `kagami/` | measurement scripts that the benches run after ngspice, the LTV model (equations in `ltv.py`, block runs in `blocks.py`, joined in `model.py`), the datasheet plots and results table |
| `layout/` | the KLayout script that draws lmv_core, and its picture |
| `tests/` | pytest tests of the measurements and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the receiver's configuration (kind models), the core's (kind analog), their locked limits, the study configurations and the pending list |
| `study/` | the integration, step, settling and lock-loss studies, and the model's predictions on changed designs |
| `doc/` | datasheet and its results table, the model, design review, design notes and plots |
