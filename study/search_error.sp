* kagami-quad bank code search against the code held from power-up
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param srch=1 b0m=0 b1m=0 b2m=0
* Length of the held run: past bench rx's 20 MHz record (165 ns) and its 1 MHz reading (150 to
* 200 ns), then 200 ns more to show the drift that the 1 MHz placement rests on.
.param thold=400n
.csparam thold={thold}

* supply and references, as in bench rx
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.6
rtn vts vtune 1k

* bank code as in bench rx: every code in turn while searching, 15 ns each, then one code held
.param lo0={(1-srch)*b0m*vdd} hi0={(srch+(1-srch)*b0m)*vdd}
.param lo1={(1-srch)*b1m*vdd} hi1={(srch+(1-srch)*b1m)*vdd}
.param lo2={(1-srch)*b2m*vdd} hi2={(srch+(1-srch)*b2m)*vdd}
vb0 bs0 0 pulse({lo0} {hi0} 15n 0.1n 0.1n 14.9n 30n)
vb1 bs1 0 pulse({lo1} {hi1} 30n 0.1n 0.1n 29.9n 60n)
vb2 bs2 0 pulse({lo2} {hi2} 60n 0.1n 0.1n 59.9n 120n)
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF port terminated, no tone
rs s0 0 50
lb s0 rfin {lbond}

xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad

cli ifip ifin {cif}
rli ifip ifin {rif}
clq ifqp ifqn {cif}
rlq ifqp ifqn {rif}

ikick xdut.xrx.tip xdut.xrx.tin pwl(0 0 0.1n 100u 0.2n 0)
ikickq xdut.xrx.tqp xdut.xrx.tqn pwl(0 0 0.1n 100u 0.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* search every code as bench rx does
save xdut.xrx.tip xdut.xrx.tin xdut.xrx.xtanki.a0 xdut.xrx.xtanki.a1 xdut.xrx.xtanki.a2 b0 b1 b2
tran 10p 120n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let fbest = 0
let best = 0
let k = 0
while k < 8
  let tstart = k * 15n + 8n
  meas tran ta when vlo=0 rise=1 td=$&tstart
  meas tran tb when vlo=0 rise=11 td=$&tstart
  let fk = 10 / (tb - ta)
  echo "f_code$&k = $&fk" >> search.txt
  if abs(fk - 2.442e9) < abs(fbest - 2.442e9)
    let fbest = fk
    let best = k
  end
  let k = k + 1
end
echo "code = $&best" >> search.txt
let a0 = v(xdut.xrx.xtanki.a0)
let a1 = v(xdut.xrx.xtanki.a1)
let a2 = v(xdut.xrx.xtanki.a2)
wrdata search.dat vlo a0 a1 a2 b0 b1 b2

* hold the chosen code from power-up
let bit0 = best - 2 * floor(best / 2)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit2 = floor(best / 4)
alterparam srch=0
alterparam b0m=$&bit0
alterparam b1m=$&bit1
alterparam b2m=$&bit2
reset
save xdut.xrx.tip xdut.xrx.tin xdut.xrx.xtanki.a0 xdut.xrx.xtanki.a1 xdut.xrx.xtanki.a2
tran 10p $&thold
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let a0 = v(xdut.xrx.xtanki.a0)
let a1 = v(xdut.xrx.xtanki.a1)
let a2 = v(xdut.xrx.xtanki.a2)
echo "t_hold = $&thold" > held.txt
wrdata held.dat vlo a0 a1 a2
.endc
.end
