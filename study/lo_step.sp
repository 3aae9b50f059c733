* kagami-quad LO tuning range at a given transient step
.include ../cells/kagami_quad.sp

.param lbond=1.5n
* transient step
.param tstep=10p
.csparam tstep={tstep}
.param tlead=28n tstate=22n tedge=0.1n tsettle=100n
.csparam tlead={tlead}
.csparam tstate={tstate}
.csparam tsettle={tsettle}
.csparam supply={vdd}
* hold=1 holds code hb2 hb1 hb0 and vtune hvt for the settled runs
.param hold=0 hb0=0 hb1=0 hb2=0 hvt=0.1

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k

* Step vtune and the bank as a Gray counter, vtune the fastest bit, so that each state
* changes one control and every code is held at both tuning ends. State 0 also holds
* through the lead time while the oscillator starts.
.param vlo={(1-hold)*0.1+hold*hvt} vhi={(1-hold)*1.1+hold*hvt}
.param lo0={hold*hb0*vdd} hi0={(1-hold+hold*hb0)*vdd}
.param lo1={hold*hb1*vdd} hi1={(1-hold+hold*hb1)*vdd}
.param lo2={hold*hb2*vdd} hi2={(1-hold+hold*hb2)*vdd}
vtn vts 0 pulse({vlo} {vhi} {tlead+tstate} {tedge} {tedge} {2*tstate-tedge} {4*tstate})
vb0 bs0 0 pulse({lo0} {hi0} {tlead+2*tstate} {tedge} {tedge} {4*tstate-tedge} {8*tstate})
vb1 bs1 0 pulse({lo1} {hi1} {tlead+4*tstate} {tedge} {tedge} {8*tstate-tedge} {16*tstate})
vb2 bs2 0 pulse({lo2} {hi2} {tlead+8*tstate} {tedge} {tedge} {8*tstate} {32*tstate})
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

* run all 16 states
save xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn vtune b0 b1 b2
let states = 16
let tstop = tlead + states * tstate
tran $&tstep $&tstop
rusage time tranpoints accept rejected
echo "step = $&tstep" > step.txt

* Write the schedule from the applied controls, resampled on the step grid so that no meas
* line prints. The bits are read 0.5 ns before each slot ends. The tank ripple puts a few mV
* on vtune, so it is averaged over the last 10 ns, the window that the post measures.
linearize vtune b0 b1 b2
let grid = time[1] - time[0]
echo "states = $&states" > lo.txt
echo "t_lead = $&tlead" >> lo.txt
echo "t_state = $&tstate" >> lo.txt
let codes = vector(states)
let levels = vector(states)
let k = 0
while k < states
  let iend = floor((tlead + (k + 1) * tstate) / grid + 0.5)
  let ifrom = iend - floor(10n / grid + 0.5)
  let iread = iend - floor(0.5n / grid + 0.5)
  let vt = mean(vtune[ifrom,iend])
  let code = floor(b0[iread] / supply + 0.5) + 2 * floor(b1[iread] / supply + 0.5) + 4 * floor(b2[iread] / supply + 0.5)
  let codes[k] = code
  let levels[k] = vt
  echo "code_$&k = $&code" >> lo.txt
  echo "vtune_$&k = $&vt" >> lo.txt
  let k = k + 1
end
set code_list = ( $&codes )
set level_list = ( $&levels )

* write the tank, IF and tuning nodes
setplot tran1
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata lo.dat tip tin tqp tqn ifip ifin ifqp ifqn vtune

* measure each state over its last 10 ns and keep the code with the most band margin
let vlo = tip - tin
let flow = vector(8) * 0
let fhigh = vector(8) * 0
let k = 0
foreach code $code_list
  let tfrom = tlead + (k + 1) * tstate - 10n
  meas tran ta when vlo=0 rise=1 td=$&tfrom
  meas tran tb when vlo=0 rise=21 td=$&tfrom
  let item = k + 1
  let level = $level_list[$&item]
  if level < 0.6
    let flow[$code] = 20 / (tb - ta)
  else
    let fhigh[$code] = 20 / (tb - ta)
  end
  let k = k + 1
end
let best = -1
let margin_best = -1e12
let c = 0
while c < 8
  let margin = 2400e6 - flow[c]
  if fhigh[c] - 2483.5e6 < margin
    let margin = fhigh[c] - 2483.5e6
  end
  if margin > margin_best
    let margin_best = margin
    let best = c
  end
  let c = c + 1
end
echo "held_code = $&best" >> lo.txt
echo "t_settle = $&tsettle" >> lo.txt
let bit0 = best - 2 * floor(best / 2)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit2 = floor(best / 4)
set hold_bits = ( $&bit0 $&bit1 $&bit2 )

* hold that code at each tuning end from the start, one settled run each
alterparam hold=1
alterparam hb0=$hold_bits[1]
alterparam hb1=$hold_bits[2]
alterparam hb2=$hold_bits[3]
set index = 1
foreach level 0.1 1.1
  alterparam hvt=$level
  reset
  save xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn vtune
  tran $&tstep $&tsettle
  rusage time tranpoints accept rejected
  let tfrom = tsettle - 10n
  meas tran vheld avg v(vtune) from=$&tfrom to=$&tsettle
  echo "vtune_held_$index = $&vheld" >> lo.txt
  let tip = v(xdut.xrx.tip)
  let tin = v(xdut.xrx.tin)
  let tqp = v(xdut.xrx.tqp)
  let tqn = v(xdut.xrx.tqn)
  wrdata lo_held_{$index}.dat tip tin tqp tqn ifip ifin ifqp ifqn
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
