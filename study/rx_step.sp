* kagami-quad bench rx at a given transient step
.include ../cells/kagami_quad.sp

* transient step
.param tstep=5p
.csparam tstep={tstep}

.param cif=2p rif=50k lbond=1.5n
* -50 dBm available from 50 ohm
.param vemf=2m
.param srch=1 rfon=0 b0m=0 b1m=0 b2m=0 frf=2.462e9
.csparam vemf={vemf}
* IF of the main run, the settling time before its analysed window, and the bank code of the
* main run (-1 takes the search's choice)
.param fif=20e6 tsettle=60n code=-1
.csparam fif={fif}
.csparam tsettle={tsettle}
.csparam code={code}

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.6
rtn vts vtune 1k

* bank code: every code in turn while searching, 15 ns each, the chosen one after
.param lo0={(1-srch)*b0m*vdd} hi0={(srch+(1-srch)*b0m)*vdd}
.param lo1={(1-srch)*b1m*vdd} hi1={(srch+(1-srch)*b1m)*vdd}
.param lo2={(1-srch)*b2m*vdd} hi2={(srch+(1-srch)*b2m)*vdd}
vb0 bs0 0 pulse({lo0} {hi0} 15n 0.1n 0.1n 14.9n 30n)
vb1 bs1 0 pulse({lo1} {hi1} 30n 0.1n 0.1n 29.9n 60n)
vb2 bs2 0 pulse({lo2} {hi2} 60n 0.1n 0.1n 59.9n 120n)
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF source, 50 ohm and bond wire
vs s0 0 dc 0 sin(0 {rfon*vemf} {frf})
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

* search every code at vtune 0.6 V
* Each code is read over 10 cycles from 8 ns after its step, which ends by 13 ns at the lowest LO.
* The reading sits from 0.10 MHz under to 1.02 MHz over the LO that the code settles to when held
* from power-up, mostly the receiver's own drift after power-up (the search error in the design notes).
tran $&tstep 120n
rusage time tranpoints accept rejected
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let fcodes = vector(8)
let fbest = 0
let best = 0
let k = 0
while k < 8
  let tstart = k * 15n + 8n
  meas tran ta when vlo=0 rise=1 td=$&tstart
  meas tran tb when vlo=0 rise=11 td=$&tstart
  let fk = 10 / (tb - ta)
  let fcodes[k] = fk
  echo "f_code$&k = $&fk" >> rx_search.txt
  if abs(fk - 2.442e9) < abs(fbest - 2.442e9)
    let fbest = fk
    let best = k
  end
  let k = k + 1
end
echo "code = $&best" >> rx_search.txt

* take the code of the main run
let fixed = 0
let main = best
if code >= 0
  let fixed = 1
  let main = code
end
if main > 7 | main <> floor(main)
  echo "Error: rx: code $&code is not a bank code (0 to 7)"
  quit 1
end

* place the tone
* A tenth of fif above 1.6 MHz, over the largest search error seen (1.53 MHz with 4.4 nH tank
* inductors), keeps the tone fif above the search's reading from the start. Otherwise the LO runs free until the main run reads it, and the tone is
* placed fif above that reading. The main run reads 100 cycles, which end within 50 ns at any LO
* over 2 GHz: from the settle's end with the tone on, or from 250 ns, after which the held LO moves
* by at most 0.006 MHz at any corner.
let flo = fcodes[main]
let frf = flo + fif
let fromread = 0
let tread = tsettle
let rfon = 1
if fif <= 16e6
  let fromread = 1
  let tread = 250n
  let rfon = 0
end
let tpause = tread + 50n

* The run stops at the longest record that can still be analysed: two periods of half of fif
* after the settle, or with the tone placed from the reading, two periods of the lowest IF
* (10 percent under fif) after the tone's settle. The 20 ns settle is nine time constants of the
* pair gates' 69 MHz coupling corner, the slowest pole in the tone's path.
let ttone = 20n
let tceil = tsettle + 4 / fif
if fromread
  let tceil = tpause + ttone + 2 / (0.9 * fif)
end
let bit0 = main - 2 * floor(main / 2)
let bit1 = floor(main / 2) - 2 * floor(main / 4)
let bit2 = floor(main / 4)
alterparam srch=0
alterparam b0m=$&bit0
alterparam b1m=$&bit1
alterparam b2m=$&bit2
alterparam rfon=$&rfon
alterparam frf=$&frf

* carry the choices over to the main run's plot
set main = "$&main"
set fixed = "$&fixed"
set frf = "$&frf"
set fromread = "$&fromread"
set tread = "$&tread"
set tpause = "$&tpause"
set ttone = "$&ttone"
set tceil = "$&tceil"
reset

* run to the LO reading
stop when time > $tpause
tran $&tstep $tceil
let main = $main
let fixed = $fixed
let frf = $frf
let fromread = $fromread
let tread = $tread
let tpause = $tpause
let ttone = $ttone
let tceil = $tceil
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran tr0 when vlo=0 rise=1 td=$&tread
meas tran tr1 when vlo=0 rise=101 td=$&tread
let fread = 100 / (tr1 - tr0)

* size the record from the reading
* With the tone on from the start, the LO over the analysed window sat 0.07 to 0.43 MHz under
* this reading at every corner, but 0.03 MHz over it with the IF loads halved, and the held LO
* rises by up to 0.15 MHz after its undershoot. The record therefore allows the LO 0.25 MHz of
* rise. A tone placed from the reading starts at the pause, and the record allows the LO
* 0.01 MHz of rise after it.
let tset = tsettle
let iflow = frf - fread - 0.25e6
if fromread
  let frf = fread + fif
  let tset = tpause + ttone
  let iflow = fif - 0.01e6
  alter @vs[sin] = [ 0 $&vemf $&frf $&tpause ]
end
let tend = tset + 2 / iflow
if iflow <= 0
  echo "Error: rx: the LO runs at $&fread Hz, over the RF at $&frf Hz, so the search missed it by more than fif"
  quit 1
end
if tend > tceil
  echo "Error: rx: the IF of $&iflow Hz needs a record to $&tend s, past the limit of $&tceil s"
  quit 1
end
if tend > tpause
  delete all
  stop when time > $&tend
  resume
else
  let tend = tpause
end
rusage time tranpoints accept rejected
echo "step = $&tstep" > step.txt

* main run at the chosen code
let idd = -i(vvdd)
let pref = -v(vcmr) * i(vcm)
meas tran prefw avg pref from=$&tset to=$&tend
meas tran emf max v(s0) from=$&tset to=$&tend
meas tran vddm avg v(vdd) from=$&tset to=$&tend
let vavail = emf / 2
echo "f_rf = $&frf" > rx_main.txt
echo "v_avail = $&vavail" >> rx_main.txt
echo "vdd = $&vddm" >> rx_main.txt
echo "p_ref_w = $&prefw" >> rx_main.txt
echo "code = $&main" >> rx_main.txt
echo "code_fixed = $&fixed" >> rx_main.txt
echo "fif = $&fif" >> rx_main.txt
echo "tone_from_reading = $&fromread" >> rx_main.txt
echo "f_lo_read = $&fread" >> rx_main.txt
echo "t_read = $&tread" >> rx_main.txt
echo "t_settle = $&tset" >> rx_main.txt
echo "t_stop = $&tend" >> rx_main.txt
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
let taili = v(xdut.xrx.taili)
let tailq = v(xdut.xrx.tailq)
let src = v(xdut.xrx.src)
wrdata rx_main.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd

* write every device terminal for the device voltages
wrdata rx_stress.dat v(b0) v(b1) v(b2) v(en) v(iref)
+ v(vdd) v(vtune) v(xdut.bi) v(xdut.bq) v(xdut.xrx.ctaili)
+ v(xdut.xrx.ctailq) v(xdut.xrx.en_late) v(xdut.xrx.gi) v(xdut.xrx.gq) v(xdut.xrx.src)
+ v(xdut.xrx.taili) v(xdut.xrx.tailq) v(xdut.xrx.tin) v(xdut.xrx.tip) v(xdut.xrx.tqn)
+ v(xdut.xrx.tqp) v(xdut.xrx.vbp) v(xdut.xrx.vgp) v(xdut.xrx.xbias.delay) v(xdut.xrx.xbias.en_late_b)
+ v(xdut.xrx.xbias.enb) v(xdut.xrx.xbias.hold) v(xdut.xrx.xbias.hold_feed) v(xdut.xrx.xbias.hold_foot) v(xdut.xrx.xbias.mirror_foot)
+ v(xdut.xrx.xbias.pulse) v(xdut.xrx.xbias.rs) v(xdut.xrx.xcmi.da) v(xdut.xrx.xcmi.en_late_b) v(xdut.xrx.xcmi.ref)
+ v(xdut.xrx.xcmi.ref_foot) v(xdut.xrx.xcmi.sen) v(xdut.xrx.xcmi.sense_foot) v(xdut.xrx.xcmi.tail) v(xdut.xrx.xcmi.tail_switch)
+ v(xdut.xrx.xcmq.da) v(xdut.xrx.xcmq.en_late_b) v(xdut.xrx.xcmq.ref) v(xdut.xrx.xcmq.ref_foot) v(xdut.xrx.xcmq.sen)
+ v(xdut.xrx.xcmq.sense_foot) v(xdut.xrx.xcmq.tail) v(xdut.xrx.xcmq.tail_switch) v(xdut.xrx.xcore.gia) v(xdut.xrx.xcore.gib)
+ v(xdut.xrx.xcore.gqa) v(xdut.xrx.xcore.gqb) v(xdut.xrx.xcore.kia) v(xdut.xrx.xcore.kib) v(xdut.xrx.xcore.kqa)
+ v(xdut.xrx.xcore.kqb) v(xdut.xrx.xtanki.a0) v(xdut.xrx.xtanki.a1) v(xdut.xrx.xtanki.a2) v(xdut.xrx.xtanki.n0)
+ v(xdut.xrx.xtanki.n1) v(xdut.xrx.xtanki.n2) v(xdut.xrx.xtankq.a0) v(xdut.xrx.xtankq.a1) v(xdut.xrx.xtankq.a2)
+ v(xdut.xrx.xtankq.n0) v(xdut.xrx.xtankq.n1) v(xdut.xrx.xtankq.n2)
.endc
.end
