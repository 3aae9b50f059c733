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

Every figure below is from the schematic (no layout is extracted yet), with
estimated wire loads, from the run `signoff run signoff/kagami_quad.toml` of
this commit (the run that CI makes). The LTV model is not built yet, so no
figure comes from it. Rows not met are listed in `signoff/pending`.

| row | limit | figure | bench | corner | status |
|---|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 15 dB | 15.62 dB | rx | tt | met |
| conv_gain | at least 15 dB | 15.62 / 16.76 / 14.66 dB | rx | tt / ss_cold / ff_hot | missed at ff_hot, pending |
| iq_phase, I/Q phase error at the IF | at most 3 deg | 0.054 / 0.030 / 0.025 deg | rx | tt / ss_cold / ff_hot | met |
| s11, 2.40 to 2.48 GHz, bond wire 0.5 / 2.5 nH | at most -8 dB | worst -12.10 dB | s11 | ff_hot, 2.5 nH | met |
| lo_low, best code | at most 2400 MHz | 2348.8 / 2344.9 / 2358.8 MHz | lo | tt / ss_cold / ff_hot | met |
| lo_high, same code | at least 2483.5 MHz | 2562.8 / 2550.7 / 2570.0 MHz | lo | tt / ss_cold / ff_hot | met |
| drop across each IF load | at most 200 mV | 173.6 / 170.8 / 177.9 mV | rx | tt / ss_cold / ff_hot | met |
| headroom, M1 drain-source | at least 200 mV | 386.7 mV | rx | ss_cold | met |
| power | at most 12 mW | 4.86 mW | rx | tt | met |
| osc_start, lock time (worse of the two starts) | at most 200 ns | 23.8 / 20.0 / 26.3 ns | startup | tt / ss_cold / ff_hot | met |
| mc_lock, mc_phase, 20 samples | 200 ns, 5 deg | not measured in 5 of 20 samples | startup | ss_cold | pending |
| cm_loop_pm | at least 45 deg | 82.7 / 82.2 / 83.0 deg | cmfb | tt / ss_cold / ff_hot | met |
| latch_start (project row) | at most 200 ns | 167.9 / 196.1 / 86.0 ns | latch | tt / ss_cold / ff_hot | met |
| wrong_sense_start (project row) | at most 200 ns | 23.8 / 20.0 / 26.3 ns | startup | tt / ss_cold / ff_hot | met |
| model_gain, if_pole, nf | | not built | model | | pending |
| phase_noise, p1db (stretch) | | not measured | model, p1db | | pending |

The verdict of that run is SIGNOFF OPEN: every failing item is on the
pending list, and the planted fault (cell Q's coupling gates wired direct) is
caught by osc_start. The LO figures use the trapezoidal rule (benches lo and
rx), because gear at 10 ps reads the LO about 0.6 percent low.

## Getting started

On a fresh machine with the tools below, from the repository root:

```
make rx      # the receiver's main bench (conversion gain, I/Q phase, drop, headroom, power) at tt
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs any bench (rx, s11, lo, startup, latch, cmfb,
p1db) at one corner without mismatch samples. `.ci/run` installs the Python
packages of `requirements.txt` and runs `make test`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the OSDI models of the PDK | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| `signoff` | the project's sign-off: it runs the benches at every corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`) | measurements in `kagami/`, tests in `tests/` |

## CPU time at typical

Measured with `/usr/bin/time` around `signoff sim signoff/kagami_quad.toml BENCH --corner tt --samples 0 -j 1`
on this machine.

| bench | transients | CPU time |
|---|---|---|
| rx | 200 ns code search, 260 ns settle, 260 ns main run | 218 s |
| s11 | two bond wires, each three 50 ns trim runs and a 260 ns main run | 215 s |
| lo | one 352 ns run through 16 states | 85 s |
| startup | .noise, then two 250 ns runs | 280 s |
| latch | .noise, then one 250 ns run | 114 s |
| cmfb | .ac, four runs | 3 s |
| p1db | 50 ns LO run, five 200 ns runs | 257 s |

One whole-receiver transient of 260 ns (the rx main run) takes about 70 CPU
seconds, inside the 1.5 CPU minutes budgeted for it. The whole
`signoff run`, with 20 mismatch samples of startup and the fault, took
159 CPU minutes and 26 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file, and the top `kagami_quad.sp` that the benches include |
| `benches/` | ngspice decks |
| `kagami/` | measurement scripts that the benches run after ngspice, and the datasheet plots |
| `tests/` | pytest tests of the measurements, and the planted fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
