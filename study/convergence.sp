* kagami-quad integration convergence study
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* -50 dBm available from 50 ohm
.param vemf=2m
.param rfon=0 frf=2.462e9
* 0 integrates by gear, 1 by the trapezoidal rule
.param trap=0
.csparam trap={trap}

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.18}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.6
rtn vts vtune 1k

* bank code 3, the code that bench rx picks at tt
vb0 bs0 0 {vdd}
vb1 bs1 0 {vdd}
vb2 bs2 0 0
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF source, 50 ohm and bond wire
vs s0 0 dc 0 sin(0 {rfon*vemf} {frf})
rs s0 sp 50
lb sp rfin {lbond}

xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad

* IF loads
cli ifip ifin {cif}
rli ifip ifin {rif}
clq ifqp ifqn {cif}
rlq ifqp ifqn {rif}

* start-up kick into both tanks, gone after 0.2 ns
ikick xdut.xrx.tip xdut.xrx.tin pwl(0 0 0.1n 100u 0.2n 0)
ikickq xdut.xrx.tqp xdut.xrx.tqn pwl(0 0 0.1n 100u 0.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
if trap = 1
  set integration = trap
else
  set integration = gear
end
echo "method = $&trap" > study.txt

* For each step, settle with no RF as bench rx does, then place the tone 20 MHz above that LO.
* Set the method after every reset, because a reset restores the configuration's own.
* Keep it in a variable not named method, because the options are variables too.
set index = 0
foreach step 20e-12 10e-12 5e-12 2.5e-12
  alterparam rfon=0
  reset
  option method=$integration
  save xdut.xrx.tip xdut.xrx.tin
  tran $step 260n
  rusage time
  let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
  wrdata settle_{$index}.dat vlo
  meas tran ta when vlo=0 rise=1 td=200n
  meas tran tb when vlo=0 rise=101 td=200n
  let frf = 100 / (tb - ta) + 20e6
  set f_rf = "$&frf"
  alterparam rfon=1
  alterparam frf=$f_rf
  reset
  option method=$integration
  save s0 xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn xdut.xrx.taili xdut.xrx.tailq xdut.xrx.src vvdd#branch
  tran $step 260n
  rusage time
  meas tran emf max v(s0) from=100n to=260n
  let vavail = emf / 2
  echo "step_$index = $step" >> study.txt
  echo "f_rf_$index = $f_rf" >> study.txt
  echo "v_avail_$index = $&vavail" >> study.txt
  let idd = -i(vvdd)
  let tip = v(xdut.xrx.tip)
  let tin = v(xdut.xrx.tin)
  let tqp = v(xdut.xrx.tqp)
  let tqn = v(xdut.xrx.tqn)
  let taili = v(xdut.xrx.taili)
  let tailq = v(xdut.xrx.tailq)
  let src = v(xdut.xrx.src)
  wrdata main_{$index}.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd
  let next = $index + 1
  set index = "$&next"
  echo "runs = $index" > study_runs.txt
end
.endc
.end
