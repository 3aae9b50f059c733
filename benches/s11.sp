* kagami-quad input match with the oscillator running
.include ../cells/kagami_quad.sp

.param cif=2p rif=50k lbond=1.5n
.param vtrim=0.5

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
vtn vts 0 {vtrim}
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

* measure the LO at vtune 0.5 V and 0.7 V, 50 cycles after 25 ns
* Keep the tones on while trimming, because they pull the LO down by a few MHz.
save xdut.xrx.tip xdut.xrx.tin
tran 5p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let flo = 50 / (tb - ta)
set f_first = "$&flo"
echo "trim: LO $f_first Hz at vtune 0.5 V"

alterparam vtrim=0.7
reset
tran 5p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let flo = 50 / (tb - ta)
set f_second = "$&flo"
echo "trim: LO $f_second Hz at vtune 0.7 V"

* step vtune linearly to the target and measure again
* Aim 1 MHz above the middle of the range, because the LO falls by up to 1.5 MHz
* between the trim window and the analysed window.
let vset = 0.5 + 0.2 * (2458e6 - $f_first) / ($f_second - $f_first)
if vset < 0.1
  let vset = 0.1
end
if vset > 1.1
  let vset = 1.1
end
set v_step = "$&vset"
alterparam vtrim=$v_step
reset
tran 5p 50n
let vlo = v(xdut.xrx.tip) - v(xdut.xrx.tin)
meas tran ta when vlo=0 rise=1 td=25n
meas tran tb when vlo=0 rise=51 td=25n
let flo = 50 / (tb - ta)
set f_third = "$&flo"
echo "trim: LO $f_third Hz at vtune $v_step V"

* Step once more along the slope of the parabola through the three points, because the
* varactor curve bends by several MHz over 0.2 V.
let secant = ($f_second - $f_first) / 0.2
let slope = secant
if abs($v_step - 0.5) > 0.005 & abs($v_step - 0.7) > 0.005
  let bend = (($f_third - $f_first) / ($v_step - 0.5) - secant) / ($v_step - 0.7)
  let slope = secant + bend * (2 * $v_step - 1.2)
end
let vset = $v_step + (2458e6 - $f_third) / slope
if vset < 0.1
  let vset = 0.1
end
if vset > 1.1
  let vset = 1.1
end
echo "trim: vtune set to $&vset V"
alterparam vtrim=$&vset
reset

* run the main record, 60 ns to settle and 250 ns to analyse
save port xdut.xrx.tip xdut.xrx.tin xdut.xrx.tqp xdut.xrx.tqn ifip ifin ifqp ifqn lb#branch
tran 5p 310n
let vport = v(port)
let iport = i(lb)
let tip = v(xdut.xrx.tip)
let tin = v(xdut.xrx.tin)
let tqp = v(xdut.xrx.tqp)
let tqn = v(xdut.xrx.tqn)
wrdata s11.dat vport iport tip tin tqp tqn ifip ifin ifqp ifqn
let tstart = 60n
let tstop = 310n
echo "f_tone1 = $&ftone1" > s11.txt
echo "f_tone2 = $&ftone2" >> s11.txt
echo "f_tone3 = $&ftone3" >> s11.txt
echo "f_tone4 = $&ftone4" >> s11.txt
echo "t_start = $&tstart" >> s11.txt
echo "t_stop = $&tstop" >> s11.txt
.endc
.end
