* kagami-quad power-up with en low, and the first start from en after a wait
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param sig=1u tsn=50p
* ramped=1 ramps every supply and pin level from 0 V in tramp at time 0; ramped=0 holds them at their value
.param ramped=0 tramp=1n
* en: held high with enon=1, else low until ten
.param enon=0 ten=1
* a hold node counts as settled within 5 mV of its value in the settled off state
.param band=5m
.csparam tramp={tramp}
.csparam band={band}

* supply and references, every one ramped with vdd
vvdd vdd 0 pulse({vdd*(1-ramped)} {vdd} 0 {tramp} {tramp} 1 2)
iiref vdd iref pulse({50u*(1-ramped)} 50u 0 {tramp} {tramp} 1 2)
vcm vcmr 0 pulse({(vdd-0.19)*(1-ramped)} {vdd-0.19} 0 {tramp} {tramp} 1 2)
rcm vcmr vcmref 50
ven ens 0 pulse({vdd*enon} {vdd} {ten} 0.1n 0.1n 1 2)
ren ens en 1k
vtn vts 0 pulse({0.6*(1-ramped)} 0.6 0 {tramp} {tramp} 1 2)
rtn vts vtune 1k

* bank code 3
vb0 bs0 0 pulse({vdd*(1-ramped)} {vdd} 0 {tramp} {tramp} 1 2)
vb1 bs1 0 pulse({vdd*(1-ramped)} {vdd} 0 {tramp} {tramp} 1 2)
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

* tank noise seeds as in bench startup, from 5 ns before the en edge, so that the 50 ps seed sets
* no breakpoints over the microseconds of run 1, where en stays low
ini xdut.xrx.tip xdut.xrx.tin dc 0 ac 1 trrandom(2 {tsn} {ten-5n} {sig} 0)
inq xdut.xrx.tqp xdut.xrx.tqn dc 0 trrandom(2 {tsn} {ten-5n} {sig} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* size the seed from the tank's input-referred noise current at the LO, as bench startup does
alterparam enon=1
reset
noise v(xdut.xrx.tip,xdut.xrx.tin) ini lin 1 2.44e9 2.44e9
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density * sqrt(1 / (2 * 50e-12))
echo "seed density $&density A/rtHz, sigma $&sigma A"
set sigma_seed = "$&sigma"
alterparam sig=$sigma_seed

* the settled off state: the hold values of the M1 gates and the amplifier outputs
alterparam enon=0
reset
op
let gi = v(xdut.xrx.gi)
let gq = v(xdut.xrx.gq)
let bi = v(xdut.bi)
let bq = v(xdut.bq)
wrdata powerup_off.dat gi gq bi bq
set filetype=ascii
write powerup_off.raw

* run 1: power-up from 0 V with every node discharged and en low throughout
* 60 us holds the 42 us that the hold nodes take to come within 5 mV at ss_cold, and the 1 ns
* step resolves their microsecond settling; nothing switches, so the run is short.
alterparam ramped=1
reset
tran 1n 60u uic
let gi = v(xdut.xrx.gi)
let gq = v(xdut.xrx.gq)
let bi = v(xdut.bi)
let bq = v(xdut.bq)
wrdata powerup_hold.dat gi gq bi bq
shell PYTHONPATH=$ROOT python3 -m study.powerup wait powerup_off.dat powerup_hold.dat $&tramp $&band wait.raw
load wait.raw
set wait = "$&wait"
destroy $curplot
let edge = $&tramp + $wait

* run 1 again, up to the end of the wait, keeping only its last 2 ns: every node's state there
* (the largest step is given as 1 ns, since by default the 2 ns kept would set it to 40 ps)
let state_from = edge - 2e-9
tran 1n $&edge $&state_from 1n uic
write powerup_state.raw

* run 2: the start from en, as run a of bench startup (en rising at 5 ns, the benches' 10 ps step),
* from the state after the wait. A 10 ps step over the 42 us of the wait would take hours, so run 2
* is a deck of its own that study.powerup writes from this one, which signoff writes into the run
* folder as run.sp with the corner's models and parameters: it holds every node that the wait
* leaves more than 1 mV from the settled off state at its value there, and solves the rest.
* 405 ns is the longest record of run a at ss_cold.
shell PYTHONPATH=$ROOT python3 -m study.powerup deck run.sp powerup_off.raw powerup_state.raw $sigma_seed powerup_start.sp
shell ngspice -b powerup_start.sp -o powerup_start.log
echo "t_ramp = $&tramp" > powerup.txt
echo "band = $&band" >> powerup.txt
echo "t_wait = $wait" >> powerup.txt
echo "t_enable = 5e-9" >> powerup.txt
echo "t_stop = 405e-9" >> powerup.txt
.endc
.end
