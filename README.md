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
on a clean clone of commit 76ba9da with an empty HOME. Commit 28d9ee1 then runs the model's per-state noise analyses through one helper; after it, bench model at tt (`signoff sim`) printed every figure exactly as before and the tests passed, but the whole `.ci/run` was not repeated. The core lmv_core is drawn, extracted
(capacitance only) and simulated in every row; every other block is its
schematic, with estimated wire loads only on routes outside the core. Rows
not met, and parts not built yet, are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 15 dB | 17.07 dB | | | rx | met |
| conv_gain | at least 15 dB | 17.07 dB | 17.79 dB | 16.08 dB | rx | met |
| iq_phase | at most 3 deg | 0.37 deg | 0.34 deg | 0.40 deg | rx | met |
| s11, worse bond wire (0.5 / 2.5 nH) | at most -8 dB | -10.84 dB (0.5 nH) | -10.34 dB (2.5 nH) | -10.23 dB (0.5 nH) | s11 | met |
| lo_low, best code | at most 2400 MHz | 2329.7 MHz (code 3) | 2325.8 MHz (code 2) | 2339.6 MHz (code 4) | lo | met |
| lo_high, same code | at least 2483.5 MHz | 2537.0 MHz | 2522.2 MHz | 2552.9 MHz | lo | met |
| drop across each IF load | at most 200 mV | 188.2 mV | 186.6 mV | 190.5 mV | rx | met |
| headroom, M1 drain-source | at least 200 mV | | 378.2 mV | | rx | met |
| power | at most 12 mW | 4.72 mW | | | rx | met |
| osc_start, lock from en (worse of the two starts) | at most 200 ns | 77.5 ns | 136.1 ns | 89.3 ns | startup | met |
| mc_lock, 20 samples | at most 200 ns | | worst 178.5 ns | | startup | met |
| mc_phase, 20 samples | at most 5 deg | | worst 2.85 deg | | startup | met |
| cm_loop_pm | at least 45 deg | 64.4 deg | 62.4 deg | 66.9 deg | cmfb | met |
| cm_loop_gain (project row) | at least 30 dB | 32.7 dB | 32.3 dB | 32.4 dB | cmfb | met |
| off_current, en low, iref excluded (project row) | at most 5 uA | 0.98 uA | 0.56 uA | 2.49 uA | off | met |
| latch_start (project row) | at most 200 ns | 79.2 ns | 114.7 ns | 9.5 ns | latch | met |
| wrong_sense_start (project row) | at most 200 ns | 35.8 ns | 41.6 ns | 41.2 ns | startup | met |
| core_lock, lmv_core configuration | at most 200 ns | 77.5 ns | 136.1 ns | 89.3 ns | startup | met |
| model_gain, model less transistors at the bench IF | at most 1 dB | 0.24 dB | 0.09 dB | 0.14 dB | model | met |
| if_pole (model) | at least 100 MHz | 136.8 MHz | 135.0 MHz | 139.9 MHz | model | met |
| nf, DSB estimate at 1 MHz IF (model) | at most 12 dB | 5.61 dB | | | model | met |
| phase_noise at 1 MHz offset, estimate (stretch, model) | at most -105 dBc/Hz | -111.0 dBc/Hz | -111.5 dBc/Hz | -110.5 dBc/Hz | model | met |
| p1db (stretch) | at least -30 dBm | not measured | | | p1db | pending |

The LTV model (bench model, [doc/model.rst](doc/model.rst)) reads a
conversion gain of 17.31, 17.88 and 16.22 dB at the bench IF against the
transistors' 17.07, 17.79 and 16.08 dB, and 17.43, 18.00 and 16.34 dB at the
1 MHz IF of the specification (tt, ss_cold, ff_hot). Its I/Q phase error
estimate over the 20 drawn receivers is at most 1.90, 1.99 and 1.95 deg. The
planted fault if_load_mim_tenfold (both IF-load MIMs at ten times their area)
pulls the model's IF pole to 93.7, 88.3 and 92.1 MHz and is caught by
if_pole.

The operating-point offset between the IF nodes under mismatch is at most
11.9 mV (op_offset_mv over the 20 samples), against the 63 mV that marks a
latched pair. Bench p1db finds no 1 dB compression up to -20 dBm at tt
(the gain moves by at most 0.06 dB). The drawn core has no DRC error and
matches its schematic, with 190 fF of extracted wiring on 6345 um2.

The verdict of `signoff run signoff/kagami_quad.toml` is SIGNOFF PASS: every
row is met, and the two stretch rows are printed and gate nothing (phase_noise
meets its limit, p1db is not measurable). Both planted circuit
faults are caught: q_coupling_direct (cell Q's coupling gates wired direct,
in the schematic and the layout) by osc_start, and if_load_mim_tenfold by
if_pole (93.7, 88.3 and 92.1 MHz). The verdict of `signoff run
signoff/lmv_core.toml` is SIGNOFF OPEN: DRC, LVS and extraction pass,
core_lock is met at every corner, and the layout fault q_dummies_on_tank
(cell Q's end dummies on its tank bus) is caught by core_lock. The layout
fault dummies_on_tank (the same slip in both cells) is the one open item
there, a listed miss: it passes LVS and detunes both tanks alike, so
core_lock does not see it. The stretch rows and that miss stand in
`signoff/pending`.

## Getting started

On a fresh machine with the tools below, from the repository root:

```
make rx      # the receiver's main bench (conversion gain, I/Q phase, drop, headroom, power) at tt
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs any bench (rx, s11, lo, startup, latch, cmfb,
off, p1db, model) at one corner without mismatch samples, with the core drawn
and extracted. Bench model is the LTV model of
[doc/model.rst](doc/model.rst). `make layout` draws the core into
`build/gds/lmv_core.gds`, and `make layout-png` redraws its picture. `make
if5` runs bench rx with a 5 MHz IF at every corner, `make s11-sweep` runs
bench s11 with tones across 2.3 to 2.6 GHz for the datasheet (it exits 1,
because the out-of-band tones miss the in-band limit), `make lock-loss` steps
the RF level until the quadrature lock is lost, and `make convergence`
repeats the integration study of the design notes. After a sign-off run,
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

Every transient steps at 5 ps by the trapezoidal rule, the setting that the
integration study in the design notes chose. The times below are the wall
time of each bench's run at tt inside the `.ci/run` of commit 56c7b90,
from its deck's start to its measurement's end. Each ngspice run is
single-threaded, but 8 to 11 runs shared the 8 cores, so a run alone takes
roughly two thirds of this.

| bench | transients | wall time at tt |
|---|---|---|
| rx | 120 ns code search, 165 ns main run (60 ns settle and two IF periods) | 823 s, for the former transients |
| s11 | for each bond wire, three 50 ns trim runs and a 310 ns main run | 515 s and 543 s |
| lo | 380 ns through 16 states, then the best code held 100 ns at each tuning end | 620 s |
| startup | .noise, then a 225 ns start from en and a 100 ns wrong-sense start | 852 s, for the former transients |
| latch | .noise, then one 250 ns run | 315 s |
| cmfb | .ac, four runs | 4 s |
| off | op and a 400 ns run with en low | 2 s |
| p1db | 50 ns LO run, then one 892 ns run through six levels | 762 s, for the former transients |
| model | the rx flow (720 ns), then block runs and a 360 ns injection run | about 1100 s (run alone beside three others) |

The model bench takes about 1100 CPU seconds at each corner (bench model by
`signoff sim` at each corner on a7725bd, four runs sharing the 8 cores): 630 s
for its own run of the rx flow, about 400 s for the injection run and about
70 s for its block runs. The tank-noise blocks that commit f1f614a adds are
operating points and single-frequency noise analyses; three runs of the
bench side by side on that commit took about 16 minutes of wall time. Its planted fault runs it again at every corner, so
the model costs CI about 110 CPU minutes, against the 7 transients that the
plan budgets.

A 260 ns whole-receiver transient at 5 ps takes about 105 CPU seconds alone,
35 percent over the 1.5 CPU minutes that the plan budgets for it. The whole
`.ci/run` (tests, both configurations with 20 mismatch samples and the
planted faults) took 86 minutes of wall time and 454 CPU minutes on 8 cores
for commit 56c7b90, against an aim of 30 minutes, with a 5 MHz IF run of
bench rx sharing the cores for its first 25 minutes. The run of commit 44042ee
took 93 minutes, sharing the cores with development runs, and the run of
commit 6a501f7, which adds the model bench and its fault, took 103 minutes.
The run of commit 76ba9da, alone on the machine, took 86 minutes: 66 s of
tests, 50 minutes for the rows of kagami_quad and 14 minutes for its faults,
then 20 minutes for lmv_core.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file, and the top `kagami_quad.sp` that the benches include |
| `benches/` | ngspice decks |
| `kagami/` | measurement scripts that the benches run after ngspice, the LTV model (`ltv.py`, `model.py`), the datasheet plots and results table |
| `layout/` | the KLayout script that draws lmv_core, and its picture |
| `tests/` | pytest tests of the measurements and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the receiver's configuration (kind models), the core's (kind analog), their locked limits, the integration study and the pending list |
| `doc/` | datasheet and its results table, the model, design review, design notes and plots |
