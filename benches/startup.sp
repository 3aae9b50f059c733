* kagami-quad oscillator start-up and quadrature lock
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param sig=1u tsn=50p idrv=0 fdrv=2.44e9 trel=20n
* en: held high with enoff=0, low until ten with enoff=1
.param enoff=0 ten=5n

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 pulse({vdd*(1-enoff)} {vdd} {ten} 0.1n 0.1n 1u 2u)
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

* quiet RF port
rs 0 sp 50
lb sp rfin {lbond}

xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad

* IF loads
cli ifip ifin {cif}
rli ifip ifin {rif}
clq ifqp ifqn {cif}
rlq ifqp ifqn {rif}

* tank noise seeds, fixed-seed random currents sized from .noise
* A new value every 50 ps keeps the seed white over the tank's band (0.2 dB down at 2.44 GHz)
* and sets 20 breakpoints a nanosecond in place of 50, which cost a third of the run at 20 ps.
ini xdut.xrx.tip xdut.xrx.tin dc 0 ac 1 trrandom(2 {tsn} 0 {sig} 0)
inq xdut.xrx.tqp xdut.xrx.tqn dc 0 trrandom(2 {tsn} 0 {sig} 0)

* wrong-sense drive for run b, Q leading I, cut at trel
* The envelope starts at zero so that the operating point is the undriven one.
bdi xdut.xrx.tip xdut.xrx.tin i = {idrv}*(1-exp(-time/1n))*sin(2*pi*{fdrv}*time)*u({trel}-time)
bdq xdut.xrx.tqp xdut.xrx.tqn i = {idrv}*(1-exp(-time/1n))*cos(2*pi*{fdrv}*time)*u({trel}-time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* size the seed from the tank's input-referred noise current at the LO
noise v(xdut.xrx.tip,xdut.xrx.tin) ini lin 1 2.44e9 2.44e9
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density * sqrt(1 / (2 * 50e-12))
echo "seed density $&density A/rtHz, sigma $&sigma A"
set sigma_seed = "$&sigma"
alterparam sig=$sigma_seed

* run a: from the off state, en rising at ten, noise seed only
* It records en + 200 ns, the lock limit, and the 20 ns final window that the lock is judged against.
alterparam enoff=1
reset
tran 10p 225n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=200n
meas tran tb when vlo=0 rise=41 td=200n
let flo = 40 / (tb - ta)
set f_drive = "$&flo"
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata startup_a.dat tip tin tqp tqn ifip ifin ifqp ifqn

* run b: from the operating point with en high, driven into the wrong sense at the LO of run a, then released
* It records 80 ns after the release, room for a lock 60 ns after the release and the 20 ns final
* window, where the corners lock 36 to 42 ns after the release.
alterparam enoff=0
alterparam idrv=2m
alterparam fdrv=$f_drive
reset
tran 10p 100n
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata startup_b.dat tip tin tqp tqn ifip ifin ifqp ifqn
let ten = 5n
let trel = 20n
let tstopa = 225n
let tstopb = 100n
echo "t_enable_a = $&ten" > startup.txt
echo "t_release_b = $&trel" >> startup.txt
echo "t_stop_a = $&tstopa" >> startup.txt
echo "t_stop_b = $&tstopb" >> startup.txt
.endc
.end
