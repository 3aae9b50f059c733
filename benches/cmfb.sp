* kagami-quad IF common-mode loop gain
.include ../cells/kagami_quad.sp

.param lbond=1.5n
* injection: 1 voltage into loop I, 2 current into loop I, 3 and 4 the same into loop Q
.param inject=1

* supply and references
vvdd vdd 0 {vdd}
iiref vdd iref 50u
vcm vcmr 0 {vdd-0.19}
rcm vcmr vcmref 50
ven ens 0 {vdd}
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
vs s0 0 0
rs s0 sp 50
lb sp rfin {lbond}

xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref bi outi bq outq kagami_quad_open

* IF loads
cli ifip ifin {cif}
rli ifip ifin {rif}
clq ifqp ifqn {cif}
rlq ifqp ifqn {rif}

* Break each loop with a 0 V probe from amplifier output to RB input and a current
* injected at the RB side, for Middlebrook's double injection.
vpi bi outi dc 0 ac {inject == 1 ? 1 : 0}
iji 0 bi dc 0 ac {inject == 2 ? 1 : 0}
vpq bq outq dc 0 ac {inject == 3 ? 1 : 0}
ijq 0 bq dc 0 ac {inject == 4 ? 1 : 0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* keep the sparse solver
option sparse

* check the operating point
op
let offi = v(ifip) - v(ifin)
let offq = v(ifqp) - v(ifqn)
echo "operating point: ifip - ifin $&offi V, ifqp - ifqn $&offq V"
if abs(offi) > 63e-3 or abs(offq) > 63e-3
  echo "cmfb: the operating point has more than 63 mV across an IF pair, a latched pair, no loop gain written"
  quit 1
end

* report the least saturation margin, drain-source less saturation voltage, of the amplifiers' devices
let margin = 1
let device = @n.xdut.xcmi.xpt.nsg13_lv_pmos[vds] - @n.xdut.xcmi.xpt.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmi.xpa1.nsg13_lv_pmos[vds] - @n.xdut.xcmi.xpa1.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmi.xpb1.nsg13_lv_pmos[vds] - @n.xdut.xcmi.xpb1.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmi.xna1.nsg13_lv_nmos[vds] - @n.xdut.xcmi.xna1.nsg13_lv_nmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmi.xnb1.nsg13_lv_nmos[vds] - @n.xdut.xcmi.xnb1.nsg13_lv_nmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmq.xpt.nsg13_lv_pmos[vds] - @n.xdut.xcmq.xpt.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmq.xpa1.nsg13_lv_pmos[vds] - @n.xdut.xcmq.xpa1.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmq.xpb1.nsg13_lv_pmos[vds] - @n.xdut.xcmq.xpb1.nsg13_lv_pmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmq.xna1.nsg13_lv_nmos[vds] - @n.xdut.xcmq.xna1.nsg13_lv_nmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let device = @n.xdut.xcmq.xnb1.nsg13_lv_nmos[vds] - @n.xdut.xcmq.xnb1.nsg13_lv_nmos[vdss]
let margin = (device lt margin) * device + (device ge margin) * margin
let margin_mv = margin * 1000
echo "ota_sat_mv = $&margin_mv"

* run the four injections
foreach n 1 2 3 4
  alterparam inject=$n
  reset
  ac dec 40 1k 10g
end

* Combine the ratios as Middlebrook does, T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(out) / v(rb)
* under voltage injection and Ti = -i(out) / i(rb) under current injection. With 1 A injected,
* the amplifier sends -i(vp) into the break and RB takes 1 - i(vp).
let tvi = -ac1.v(outi) / ac1.v(bi)
let tii = ac2.i(vpi) / (1 - ac2.i(vpi))
let tvq = -ac3.v(outq) / ac3.v(bq)
let tiq = ac4.i(vpq) / (1 - ac4.i(vpq))
let ti = (tvi * tii - 1) / (tvi + tii + 2)
let tq = (tvq * tiq - 1) / (tvq + tiq + 2)
wrdata cmfb.dat ti tq
.endc
.end
