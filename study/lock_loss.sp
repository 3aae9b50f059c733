* kagami-quad quadrature lock against input level
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* RF EMF, off while the LO is measured
.param vemf=0 frf=2.462e9

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.6
rtn vts vtune 1k

* bank code 3
vb0 bs0 0 {vdd}
vb1 bs1 0 {vdd}
vb2 bs2 0 0
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF source, 50 ohm and bond wire
vs s0 0 dc 0 sin(0 {vemf} {frf})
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

* measure the LO with no RF, 50 cycles after 25 ns
save xdut.xrx.tip xdut.xrx.tin
tran 5p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let frf = 50 / (tb - ta) + 20e6
set f_rf = "$&frf"
echo "lo: RF set to $f_rf Hz"
alterparam frf=$f_rf

* step the available power in dBm, 200 ns a run
save s0 xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn xdut.xrx.taili xdut.xrx.tailq xdut.xrx.src vvdd#branch
let tstop = 200n
echo "t_stop = $&tstop" > p1db.txt
set index = 0
foreach level -20 -19 -18 -17 -16 -15
  let vemf = 2 * sqrt(2 * 50 * 1e-3 * exp($level * ln(10) / 10))
  alterparam vemf=$&vemf
  reset
  tran 5p 200n
  meas tran emf max v(s0) from=100n to=200n
  let vavail = emf / 2
  echo "p_dbm_$index = $level" >> p1db.txt
  echo "f_rf_$index = $f_rf" >> p1db.txt
  echo "v_avail_$index = $&vavail" >> p1db.txt
  let idd = -i(vvdd)
  let tip = v(xdut.xrx.tip)
  let tin = v(xdut.xrx.tin)
  let tqp = v(xdut.xrx.tqp)
  let tqn = v(xdut.xrx.tqn)
  let taili = v(xdut.xrx.taili)
  let tailq = v(xdut.xrx.tailq)
  let src = v(xdut.xrx.src)
  wrdata p1db_{$index}.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd
  let next = $index + 1
  set index = "$&next"
end
echo "runs = $index" >> p1db.txt
.endc
.end
