* kagami-quad receiver top
.include ind_q10.sp
.include rx_input.sp
.include lmv_gm.sp
.include lmv_core.sp
.include lmv_tank.sp
.include lmv_load.sp
.include cmfb_ota.sp
.include rx_bias.sp

* The receiver with each common-mode loop open between the amplifier output (outi, outq)
* and the gate-bias input (bi, bq), so that the loop bench drives the same netlist.
.subckt kagami_quad_open vdd vss rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref bi outi bq outq

* input network and shared degeneration
* The gate inductor is placed here, not in rx_input, so that ind_q10 is defined once.
xin rfin rfgate gi gq bi bq vdd vss rx_input
xlg rfin rfgate ind_q10 l=20.5n   ; resonates both gates with a 1.5 nH bond wire, 31 ohm loss
xls src vss ind_q10 l=0.05n

* transconductors
xgmi taili gi src vss lmv_gm
xgmq tailq gq src vss lmv_gm

* oscillator-mixer core
xcore tip tin tqp tqn taili tailq ctaili ctailq vgp vss lmv_core

* tank inductor halves, tank node to IF node
xlip tip ifip ind_q10 l=4n
xlin tin ifin ind_q10 l=4n
xlqp tqp ifqp ind_q10 l=4n
xlqn tqn ifqn ind_q10 l=4n

* tank capacitance and bank
xtanki tip tin vtune b0 b1 b2 vdd vss lmv_tank
xtankq tqp tqn vtune b0 b1 b2 vdd vss lmv_tank

* IF loads
xloadi ifip ifin vdd vss lmv_load
xloadq ifqp ifqn vdd vss lmv_load

* common-mode loops
xcmi ifip ifin vcmref outi vbp en en_late vdd vss cmfb_ota
xcmq ifqp ifqn vcmref outq vbp en en_late vdd vss cmfb_ota

* bias
xbias iref en en_late vgp ctaili ctailq vbp bi bq gi gq vdd vss rx_bias

* estimated IF routes outside the drawn core; the core's own tank and tail wiring is extracted
cwfip ifip vss 3f
cwfin ifin vss 3f
cwfqp ifqp vss 3f
cwfqn ifqn vss 3f
.ends kagami_quad_open

* close both loops
.subckt kagami_quad vdd vss rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref
xrx vdd vss rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref bi bi bq bq kagami_quad_open
.ends kagami_quad
