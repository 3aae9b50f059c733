* kagami-quad current drawn with en low
.include ../cells/kagami_quad.sp

.param lbond=1.5n

* supply and references
* iref has its own supply, so that the supply current leaves the reference's 50 uA out.
vvdd vdd 0 {vdd}
vref vdr 0 {vdd}
iiref vdr iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 0
ren ens en 1k

* tuning at mid range, bank code 3
vtn vts 0 0.6
rtn vts vtune 1k
vb0 bs0 0 {vdd}
vb1 bs1 0 {vdd}
vb2 bs2 0 0
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k

* RF port terminated by the 50 ohm source and bond wire
rs 0 sp 50
lb sp rfin {lbond}

xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad

* IF loads
cli ifip ifin {cif}
rli ifip ifin {rif}
clq ifqp ifqn {cif}
rlq ifqp ifqn {rif}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* take the currents from a transient, because a failed operating point would pass unseen
tran 1n 400n
let idd = -i(vvdd)
let icm = -i(vcm)
let iref = -i(vref)
let en = v(en)
let vdd = v(vdd)
wrdata off.dat idd icm iref en vdd
let tstop = 400n
echo "t_stop = $&tstop" > off.txt
.endc
.end
