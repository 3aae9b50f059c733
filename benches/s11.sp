* kagami-quad input match with the oscillator running
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
* trim timing: the start of each LO reading, its length, and the settle after the last step
.param tread1=25n tread2=62n tread3=112n tread=22n tsettle=10n
.csparam tread1={tread1}
.csparam tread2={tread2}
.csparam tread3={tread3}
.csparam tread={tread}
.csparam tsettle={tsettle}

* Tones on the 4 MHz bin grid of the 250 ns window. While the LO stays between 2454
* and 2460 MHz every tone lies 20 MHz or more from it, and every image about the LO
* (2 f_LO - f) lies 3 bins or more from every tone.
* Set 0 is the sign-off set. Sets 1 to 4 keep both band edges and move the other two
* tones across 2.3 to 2.6 GHz for the datasheet sweep, under the same two rules.
.param toneset=0
.param ftone1=2.400e9 ftone4=2.480e9
.param ftone2={toneset==1 ? 2.300e9 : toneset==2 ? 2.364e9 : toneset==3 ? 2.488e9 : toneset==4 ? 2.560e9 : 2.408e9}
.param ftone3={toneset==1 ? 2.332e9 : toneset==2 ? 2.388e9 : toneset==3 ? 2.536e9 : toneset==4 ? 2.600e9 : 2.416e9}
.csparam ftone1={ftone1}
.csparam ftone2={ftone2}
.csparam ftone3={ftone3}
.csparam ftone4={ftone4}
* tone EMF, -40 dBm available each
.param vtone=6.325m

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
ren ens en 1k
vtn vts 0 0.5
rtn vts vtune 1k

* bank code 3
vb0 bs0 0 {vdd}
vb1 bs1 0 {vdd}
vb2 bs2 0 0
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* four-tone source, 50 ohm and bond wire
* Stagger the tone phases so that the four peaks never add up at one instant.
vs1 s1 0 dc 0 sin(0 {vtone} {ftone1} 0 0 0)
vs2 s2 s1 dc 0 sin(0 {vtone} {ftone2} 0 0 70)
vs3 s3 s2 dc 0 sin(0 {vtone} {ftone3} 0 0 160)
vs4 s4 s3 dc 0 sin(0 {vtone} {ftone4} 0 0 250)
rs s4 port 50
lb port rfin {lbond}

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

* place the trim steps and the analysed window in one transient
* Reading 1 keeps the former trim runs' 25 ns lead from power-up. A reading holds 50 LO cycles
* down to 2.27 GHz, and vtune steps at its end. The tones repeat every 125 ns, and their
* envelope swings the LO at 8 MHz and its low multiples, so a 50-cycle reading errs by up to
* 3.3 MHz depending on where in that period it starts. Readings 2 and 3 start 62
* and 112 ns into a period, where the error stayed within 0.5 MHz at every corner, because
* reading 3 sets where the LO lands. The LO follows a step through rtn and the varactors within
* about 1.5 MHz in 5 ns, so the settle of 10 ns only waits for it after the last step. The
* window is 250 ns, the 4 MHz bin grid of the tones.
let tfirst = tread1 + tread
let tsecond = tread2 + tread
let tthird = tread3 + tread
let tstart = tthird + tsettle
let tstop = tstart + 250n
if tread2 < tfirst + 5n | tread3 < tsecond + 5n
  echo "Error: s11: a reading starts less than 5 ns after the step before it"
  quit 1
end
set tfirst = "$&tfirst"
set tsecond = "$&tsecond"
set tthird = "$&tthird"
set tstart = "$&tstart"
set tstop = "$&tstop"

* read the LO at vtune 0.5 V from the lead
* Keep the tones on while trimming, because they pull the LO down by a few MHz.
save port xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn lb#branch
stop when time > $tfirst
tran 5p $tstop
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let tfrom = tread1
meas tran ta1 when vlo=0 rise=1 td=$&tfrom
meas tran tb1 when vlo=0 rise=51 td=$&tfrom
let ffirst = 50 / (tb1 - ta1)
echo "trim: LO $&ffirst Hz at vtune 0.5 V from $&tfrom s"

* step vtune to 0.7 V and read again
alter @vtn[dc] = 0.7
delete all
stop when time > $tsecond
resume
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let tfrom = tread2
meas tran ta2 when vlo=0 rise=1 td=$&tfrom
meas tran tb2 when vlo=0 rise=51 td=$&tfrom
let fsecond = 50 / (tb2 - ta2)
echo "trim: LO $&fsecond Hz at vtune 0.7 V from $&tfrom s"

* step vtune along the secant to the middle of the range and read again
let vthird = 0.5 + 0.2 * (2457e6 - ffirst) / (fsecond - ffirst)
if vthird < 0.1
  let vthird = 0.1
end
if vthird > 1.1
  let vthird = 1.1
end
alter @vtn[dc] = $&vthird
delete all
stop when time > $tthird
resume
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
let tfrom = tread3
meas tran ta3 when vlo=0 rise=1 td=$&tfrom
meas tran tb3 when vlo=0 rise=51 td=$&tfrom
let fthird = 50 / (tb3 - ta3)
echo "trim: LO $&fthird Hz at vtune $&vthird V from $&tfrom s"

* step once more along the slope of the parabola through the three points
* The varactor curve bends by several MHz over 0.2 V. Take the secant instead when the third
* point lies within 50 mV of another, because the readings' errors then swamp the bend.
let secant = (fsecond - ffirst) / 0.2
let slope = secant
if abs(vthird - 0.5) > 0.05 & abs(vthird - 0.7) > 0.05
  let bend = ((fthird - ffirst) / (vthird - 0.5) - secant) / (vthird - 0.7)
  let slope = secant + bend * (2 * vthird - 1.2)
end
let vset = vthird + (2457e6 - fthird) / slope
if vset < 0.1
  let vset = 0.1
end
if vset > 1.1
  let vset = 1.1
end
echo "trim: vtune set to $&vset V at $tthird s"
alter @vtn[dc] = $&vset

* settle and record the analysed window
delete all
resume
let vport = v(port)
let iport = i(lb)
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata s11.dat vport iport tip tin tqp tqn ifip ifin ifqp ifqn
echo "f_tone1 = $&ftone1" > s11.txt
echo "f_tone2 = $&ftone2" >> s11.txt
echo "f_tone3 = $&ftone3" >> s11.txt
echo "f_tone4 = $&ftone4" >> s11.txt
echo "t_step1 = $tfirst" >> s11.txt
echo "t_step2 = $tsecond" >> s11.txt
echo "t_step3 = $tthird" >> s11.txt
echo "vtune = $&vset" >> s11.txt
echo "t_start = $tstart" >> s11.txt
echo "t_stop = $tstop" >> s11.txt
.endc
.end
