* kagami-quad LO tuning range
.include ../cells/kagami_quad.sp

.param lbond=1.5n
.param tstate=22n tedge=0.1n
.csparam tstate={tstate}
.csparam supply={vdd}

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.18}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k

* Step vtune and the bank as a Gray counter, vtune the fastest bit, so that each state
* changes one control and every code is held at both tuning ends.
vtn vts 0 pulse(0.1 1.1 {tstate} {tedge} {tedge} {2*tstate-tedge} {4*tstate})
vb0 bs0 0 pulse(0 {vdd} {2*tstate} {tedge} {tedge} {4*tstate-tedge} {8*tstate})
vb1 bs1 0 pulse(0 {vdd} {4*tstate} {tedge} {tedge} {8*tstate-tedge} {16*tstate})
vb2 bs2 0 pulse(0 {vdd} {8*tstate} {tedge} {tedge} {8*tstate} {32*tstate})
rtn vts vtune 1k
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF port terminated by the 50 ohm source and bond wire
vs s0 0 0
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

* Integrate by the trapezoidal rule for this run. Gear at 10 ps read the LO 0.65 percent
* low against 1 ps steps, and the trapezoidal rule at 10 ps reads 0.2 percent low.
option method=trap

* run all 16 states
save xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn vtune b0 b1 b2
let states = 16
let tstop = states * tstate
tran 10p $&tstop

* Write the schedule from the applied controls, resampled on the 10 ps grid so that no meas
* line prints. The bits are read 0.5 ns before each slot ends. The tank ripple puts a few mV
* on vtune, so it is averaged over the last 10 ns, the window that the post measures.
linearize vtune b0 b1 b2
let grid = time[1] - time[0]
echo "states = $&states" > lo.txt
echo "t_state = $&tstate" >> lo.txt
let k = 0
while k < states
  let iend = floor((k + 1) * tstate / grid + 0.5)
  let ifrom = iend - floor(10n / grid + 0.5)
  let iread = iend - floor(0.5n / grid + 0.5)
  let vt = mean(vtune[ifrom,iend])
  let code = floor(b0[iread] / supply + 0.5) + 2 * floor(b1[iread] / supply + 0.5) + 4 * floor(b2[iread] / supply + 0.5)
  echo "code_$&k = $&code" >> lo.txt
  echo "vtune_$&k = $&vt" >> lo.txt
  let k = k + 1
end

* write the tank and IF nodes
setplot tran1
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata lo.dat tip tin tqp tqn ifip ifin ifqp ifqn
.endc
.end
