* kagami-quad LO shift under a strong tone
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* Tone offset from the LO reading in Hz; 0 leaves the tone off for the drift reference.
.param offset=20e6 level=-30 frf=2.44e9
* The tone starts at 150 ns and the record runs 250 ns more: at least 105 ns for the pull to
* settle and a read window of the whole beat periods in the last 100 ns, two at least.
.param ton=150n tramp=1n tstop=400n
.param rfon={abs(offset) > 0 ? 1 : 0}
.func emf(p) {2*sqrt(2*50*1e-3*pow(10, p/10))}
.csparam offset={offset}
.csparam level={level}
.csparam ton={ton}
.csparam tstop={tstop}
.csparam rfon={rfon}

* supply and references, as in bench p1db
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

* RF source, off until ton, 50 ohm and bond wire
venv env 0 pwl(0 0 {ton} 0 {ton+tramp} {rfon*emf(level)})
bs s0 0 v = v(env) * sin(2 * pi * {frf} * time)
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

* place the tone from the LO read as bench p1db reads it
save xdut.xrx.tip xdut.xrx.tin
tran 10p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let frf = 50 / (tb - ta) + offset
set f_rf = "$&frf"
echo "lo: RF set to $f_rf Hz"
alterparam frf=$f_rf
reset

* record the tanks, tails, gates and IF nodes through the step
save s0 xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn xdut.xrx.taili xdut.xrx.tailq xdut.xrx.src vvdd#branch xdut.xrx.gi xdut.xrx.gq xdut.xrx.xcore.gia xdut.xrx.xcore.gib xdut.xrx.xcore.gqa xdut.xrx.xcore.gqb
tran 10p $&tstop
echo "f_rf = $f_rf" > cause.txt
echo "offset = $&offset" >> cause.txt
echo "level = $&level" >> cause.txt
echo "rfon = $&rfon" >> cause.txt
echo "t_on = $&ton" >> cause.txt
echo "t_stop = $&tstop" >> cause.txt
let idd = -i(vvdd)
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
let taili = v(xdut.xrx.taili)
let tailq = v(xdut.xrx.tailq)
let src = v(xdut.xrx.src)
let gi = v(xdut.xrx.gi)
let gq = v(xdut.xrx.gq)
let gia = v(xdut.xrx.xcore.gia)
let gib = v(xdut.xrx.xcore.gib)
let gqa = v(xdut.xrx.xcore.gqa)
let gqb = v(xdut.xrx.xcore.gqb)
wrdata cause.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd gi gq gia gib gqa gqb
.endc
.end
