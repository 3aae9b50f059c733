* kagami-quad transient step study, bench rx's flow
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* -50 dBm available from 50 ohm
.param vemf=2m
.param srch=1 rfon=0 b0m=0 b1m=0 b2m=0 frf=2.462e9
* IF of the main run, two IF periods analysed after 160 ns
.param fif=20e6
.csparam fif={fif}
.csparam tmain={2/fif+160n}

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.6
rtn vts vtune 1k

* bank code: every code in turn while searching, 25 ns each, the chosen one after
.param lo0={(1-srch)*b0m*vdd} hi0={(srch+(1-srch)*b0m)*vdd}
.param lo1={(1-srch)*b1m*vdd} hi1={(srch+(1-srch)*b1m)*vdd}
.param lo2={(1-srch)*b2m*vdd} hi2={(srch+(1-srch)*b2m)*vdd}
vb0 bs0 0 pulse({lo0} {hi0} 25n 0.1n 0.1n 24.9n 50n)
vb1 bs1 0 pulse({lo1} {hi1} 50n 0.1n 0.1n 49.9n 100n)
vb2 bs2 0 pulse({lo2} {hi2} 100n 0.1n 0.1n 99.9n 200n)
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

* Set the method after every reset, because a reset restores the configuration's options.
* Each transient is followed by rusage, whose analysis time the post reads in order.
set index = 0
foreach step 5e-12 10e-12
  echo "step_$index = $step" >> step.txt

  * search every code at vtune 0.6 V
  alterparam srch=1
  alterparam rfon=0
  reset
  option method=trap
  save xdut.xrx.tip xdut.xrx.tin
  tran $step 200n
  rusage time
  let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
  let fbest = 0
  let best = 0
  let k = 0
  while k < 8
    let tstart = k * 25n + 12n
    meas tran ta when vlo=0 rise=1 td=$&tstart
    meas tran tb when vlo=0 rise=21 td=$&tstart
    let fk = 20 / (tb - ta)
    echo "f_code$&k = $&fk" >> search_{$index}.txt
    if abs(fk - 2.442e9) < abs(fbest - 2.442e9)
      let fbest = fk
      let best = k
    end
    let k = k + 1
  end
  echo "code = $&best" >> search_{$index}.txt
  let bit0 = best - 2 * floor(best / 2)
  let bit1 = floor(best / 2) - 2 * floor(best / 4)
  let bit2 = floor(best / 4)
  set code_chosen = "$&best"
  alterparam srch=0
  alterparam b0m=$&bit0
  alterparam b1m=$&bit1
  alterparam b2m=$&bit2

  * settle at the chosen code with no RF and place the tone fif above its LO
  reset
  option method=trap
  save xdut.xrx.tip xdut.xrx.tin
  tran $step 260n
  rusage time
  let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
  meas tran ta when vlo=0 rise=1 td=200n
  meas tran tb when vlo=0 rise=101 td=200n
  let frf = 100 / (tb - ta) + fif
  set f_rf_chosen = "$&frf"
  alterparam rfon=1
  alterparam frf=$&frf

  * main run with the tone on
  reset
  option method=trap
  save s0 vdd vcmr vcm#branch vvdd#branch xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn
  + ifip ifin ifqp ifqn xdut.xrx.taili xdut.xrx.tailq xdut.xrx.src
  tran $step $&tmain
  rusage time tranpoints accept rejected
  let idd = -i(vvdd)
  let pref = -v(vcmr) * i(vcm)
  meas tran prefw avg pref from=100n to=$&tmain
  meas tran emf max v(s0) from=100n to=$&tmain
  meas tran vddm avg v(vdd) from=100n to=$&tmain
  let vavail = emf / 2
  let tstop = tmain
  echo "f_rf_$index = $f_rf_chosen" >> step.txt
  echo "v_avail_$index = $&vavail" >> step.txt
  echo "vdd_$index = $&vddm" >> step.txt
  echo "p_ref_w_$index = $&prefw" >> step.txt
  echo "code_$index = $code_chosen" >> step.txt
  echo "t_stop_$index = $&tstop" >> step.txt
  let tip = v(xdut.xrx.tip)
  let tin = v(xdut.xrx.tin)
  let tqp = v(xdut.xrx.tqp)
  let tqn = v(xdut.xrx.tqn)
  let taili = v(xdut.xrx.taili)
  let tailq = v(xdut.xrx.tailq)
  let src = v(xdut.xrx.src)
  wrdata main_{$index}.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd

  * free the step's plots before the next
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
