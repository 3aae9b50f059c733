* kagami-quad oscillator start-up and quadrature lock
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param sig=1u tsn=50p idrv=0 fdrv=2.44e9 trel=20n
* en: held high with enoff=0, low until ten with enoff=1
.param enoff=0 ten=5n
* first and last checkpoints of each record, 25 ns apart between them
.param first_a=225n last_a=350n first_b=120n last_b=220n
.csparam first_a={first_a}
.csparam last_a={last_a}
.csparam first_b={first_b}
.csparam last_b={last_b}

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

* I tank swing, which ends the noise seed in run a
bswing swing 0 v = v(xdut.xrx.tip) - v(xdut.xrx.tin)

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
* The record first runs to en + 220 ns, the lock limit and the 20 ns final window, and then on in
* 25 ns steps, at most to 350 ns, until the lock read on it agrees with the locks read on it cut 20
* and 40 ns short. The noise seed is cut once the I tank swings 100 mV, 250 times the noise it grew
* from, because its 50 ps breakpoints cost a quarter of the run.
alterparam enoff=1
reset
set check = "$&first_a"
set last = "$&last_a"
set noise = 1
stop when v(swing) > 0.1
stop when time > $check
tran 10p $last
set tranplot = $curplot
let count = 0
while count < 12
  setplot $tranplot
  let tnow = time[length(time) - 1]
  if tnow < $check
    echo "run a: tank swing 100 mV at $&tnow s, noise seed cut"
    alter @ini[trrandom] = [ 2 1 0 0 0 ]
    alter @inq[trrandom] = [ 2 1 0 0 0 ]
    set noise = 0
    delete all
    stop when time > $check
    resume
  else
    let tip = v(xdut.xrx.tip)
    let tin = v(xdut.xrx.tin)
    let tqp = v(xdut.xrx.tqp)
    let tqn = v(xdut.xrx.tqn)
    wrdata startup_a.dat tip tin tqp tqn ifip ifin ifqp ifqn
    set tstop_a = "$&tnow"
    shell PYTHONPATH=$ROOT python3 -m kagami.startup settled startup_a.dat 5e-9 decision_a.raw
    load decision_a.raw
    set settled = "$&settled"
    destroy $curplot
    setplot $tranplot
    if $settled > 0.5 | tnow > $last - 1e-9
      break
    end
    let next = $check + 25e-9
    set check = "$&next"
    delete all
    stop when time > $check
    if $noise > 0
      stop when v(swing) > 0.1
    end
    resume
  end
  let count = count + 1
end
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=200n
meas tran tb when vlo=0 rise=41 td=200n
let flo = 40 / (tb - ta)
set f_drive = "$&flo"

* run b: from the operating point with en high, driven into the wrong sense at the LO of run a, then released
* The record first runs 100 ns past the release, room for a lock 40 ns after it, the 40 ns of the
* shortest cut and the 20 ns final window, and then on in 25 ns steps, at most to 220 ns, for a
* later lock or a slower phase, as run a. The seed stays on, because it sets how soon the tanks
* leave the wrong sense, which they hold unstably after the release.
alterparam enoff=0
alterparam idrv=2m
alterparam fdrv=$f_drive
reset
set check = "$&first_b"
set last = "$&last_b"
stop when time > $check
tran 10p $last
set tranplot = $curplot
let count = 0
while count < 12
  setplot $tranplot
  let tnow = time[length(time) - 1]
  let tip = v(xdut.xrx.tip)
  let tin = v(xdut.xrx.tin)
  let tqp = v(xdut.xrx.tqp)
  let tqn = v(xdut.xrx.tqn)
  wrdata startup_b.dat tip tin tqp tqn ifip ifin ifqp ifqn
  set tstop_b = "$&tnow"
  shell PYTHONPATH=$ROOT python3 -m kagami.startup settled startup_b.dat 20e-9 decision_b.raw
  load decision_b.raw
  set settled = "$&settled"
  destroy $curplot
  setplot $tranplot
  if $settled > 0.5 | tnow > $last - 1e-9
    break
  end
  let next = $check + 25e-9
  set check = "$&next"
  delete all
  stop when time > $check
  resume
  let count = count + 1
end
echo "t_enable_a = 5e-9" > startup.txt
echo "t_release_b = 20e-9" >> startup.txt
echo "t_stop_a = $tstop_a" >> startup.txt
echo "t_stop_b = $tstop_b" >> startup.txt
.endc
.end
