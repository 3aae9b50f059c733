* kagami-quad start from a latched state
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param sig=1u tsn=50p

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

* latched state: 225 mV between the IF nodes of each cell, tank nodes with them
.ic v(ifip)={vdd-0.19+0.1125} v(ifin)={vdd-0.19-0.1125} v(xdut.xrx.tip)={vdd-0.19+0.1125} v(xdut.xrx.tin)={vdd-0.19-0.1125}
.ic v(ifqp)={vdd-0.19+0.1125} v(ifqn)={vdd-0.19-0.1125} v(xdut.xrx.tqp)={vdd-0.19+0.1125} v(xdut.xrx.tqn)={vdd-0.19-0.1125}

* I tank swing, which ends the noise seed
bswing swing 0 v = v(xdut.xrx.tip) - v(xdut.xrx.tin)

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
set sigma_seed = "$&sigma"
alterparam sig=$sigma_seed
reset

* release the latched state
* The record first runs to 225 ns, the 200 ns of the row's limit and the 20 ns final window, and
* then on in 25 ns steps, at most to 300 ns, until the lock read on it agrees with the locks read on
* it cut 20 and 40 ns short. The noise seed is cut once the I tank swings 100 mV, as in bench
* startup, read below zero because the latched state starts it at +225 mV.
set check = 225e-9
set last = 300e-9
set noise = 1
stop when v(swing) < -0.1
stop when time > 225n
tran 10p 300n
set tranplot = $curplot
let count = 0
while count < 12
  setplot $tranplot
  let tnow = time[length(time) - 1]
  if tnow < $check
    echo "latch: tank swing -100 mV at $&tnow s, noise seed cut"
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
    wrdata latch.dat tip tin tqp tqn ifip ifin ifqp ifqn
    set tstop = "$&tnow"
    shell PYTHONPATH=$ROOT python3 -m kagami.startup settled latch.dat 0 decision.raw
    load decision.raw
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
      stop when v(swing) < -0.1
    end
    resume
  end
  let count = count + 1
end
echo "t_stop = $tstop" > latch.txt
.endc
.end
