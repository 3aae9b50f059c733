* kagami-quad input compression
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* RF tone, off while the LO is measured
.param rfon=0 frf=2.462e9
* available power of each level in dBm, the small-signal reference first
.param p0=-50 p1=-46 p2=-44 p3=-42 p4=-40
* Each level holds its settle and two periods of an IF 1 MHz under fif. The reference settles
* 260 ns, because the LO undershoots after power-up by 0.14 MHz near 150 ns and is flat within
* 4 kHz only from 265 ns. The later steps settle 60 ns. The tone's pull on the LO settles
* with a time constant of 40 to 50 ns, which the measurement allows for by judging the larger shift
* of the two IF periods.
.param fif=20e6 tramp=1n
.param settle0=260n settle1=60n settle2=60n settle3=60n settle4=60n
.param ifwindow={2/(fif-1e6)}
.param t1={settle0+ifwindow} t2={t1+settle1+ifwindow} t3={t2+settle2+ifwindow}
.param t4={t3+settle3+ifwindow} tstop={t4+settle4+ifwindow}
.func emf(p) {2*sqrt(2*50*1e-3*pow(10, p/10))}
.csparam fif={fif}
.csparam ifwindow={ifwindow}
.csparam tstop={tstop}
.csparam p0={p0}
.csparam p1={p1}
.csparam p2={p2}
.csparam p3={p3}
.csparam p4={p4}
.csparam t0=0
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam settle0={settle0}
.csparam settle1={settle1}
.csparam settle2={settle2}
.csparam settle3={settle3}
.csparam settle4={settle4}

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

* RF source, its EMF stepped level by level, 50 ohm and bond wire
venv env 0 pwl(0 {emf(p0)} {t1} {emf(p0)} {t1+tramp} {emf(p1)} {t2} {emf(p1)} {t2+tramp} {emf(p2)}
+ {t3} {emf(p2)} {t3+tramp} {emf(p3)} {t4} {emf(p3)} {t4+tramp} {emf(p4)})
bs s0 0 v = {rfon} * v(env) * sin(2 * pi * {frf} * time)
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

* measure the LO with no RF, 50 cycles after 25 ns
save xdut.xrx.tip xdut.xrx.tin
tran 10p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let frf = 50 / (tb - ta) + fif
set f_rf = "$&frf"
echo "lo: RF set to $f_rf Hz"
alterparam frf=$f_rf
alterparam rfon=1
reset

* step the levels in one run, each analysed over the last two IF periods of its hold
* The holds set its length: the reference's settle, then each level's settle, and two IF periods each.
save s0 xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn xdut.xrx.taili xdut.xrx.tailq xdut.xrx.src vvdd#branch
tran 10p $&tstop
echo "f_rf = $f_rf" > p1db.txt
echo "levels = 5" >> p1db.txt
echo "t_stop = $&tstop" >> p1db.txt
foreach index 0 1 2 3 4
  let level = p{$index}
  let tstep = t{$index}
  let tsettled = tstep + settle{$index}
  let tend = tsettled + ifwindow
  meas tran emf max v(s0) from=$&tsettled to=$&tend
  let vavail = emf / 2
  echo "p_dbm_$index = $&level" >> p1db.txt
  echo "v_avail_$index = $&vavail" >> p1db.txt
  echo "t_step_$index = $&tstep" >> p1db.txt
  echo "t_settled_$index = $&tsettled" >> p1db.txt
  echo "t_end_$index = $&tend" >> p1db.txt
end
let idd = -i(vvdd)
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
let taili = v(xdut.xrx.taili)
let tailq = v(xdut.xrx.tailq)
let src = v(xdut.xrx.src)
wrdata p1db.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd
.endc
.end
