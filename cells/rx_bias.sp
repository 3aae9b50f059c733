* receiver bias
.subckt rx_bias iref en en_late vgp ctaili ctailq vbp bi bq gi gq vdd vss

* invert the enable
xie enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; switches about 30 fF of gates within 1 ns
xne enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* take iref in 4 diode units of 12.5 uA
xnr1 iref iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; L 1 um for matching and output resistance
xnr2 iref iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; W/L 4 keeps Vgs - Vth near 0.1 V
xnr3 iref iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnr4 iref iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink the coupling tails, 16 units each
* Each kit instance carries m=4 to keep the netlist short. The four instances still draw mismatch four times.
xsi1 ctaili iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 0.2 mA, coupling factor near 0.12: less non-signal current in R_L for the gain
xsi2 ctaili iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsi3 ctaili iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsi4 ctaili iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq1 ctailq iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq2 ctailq iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq3 ctailq iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq4 ctailq iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* feed the PMOS diode
xnf1 vbp iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 2 units, 25 uA
xnf2 vbp iref mirror_foot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias the OTA tails
xpd1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; 2 units of 12.5 uA, wide for moderate inversion
xpd2 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; which keeps the copies accurate at low drain voltage

* feed the pair replica
* At 1.14 V and -20 C vgp comes within 70 mV of vdd, so these units leave saturation.
* The replica current then falls to about 45 uA and the tail still sits near 0.38 V.
xpf1 vgp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; 4 units, 50 uA
xpf2 vgp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xpf3 vgp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xpf4 vgp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* set vgp from the pair replica
xrep vgp vgp rs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u   ; one pair finger at about 50 uA, near the pair's current density
xrr rs vss vss rppd w=1u l=30u b=0   ; 7.8 kohm, puts the pair tail near 0.44 V at tt
xcv vgp vss cap_cmim w=50u l=50u     ; 3.8 pF, decouples vgp from the pair gate resistors

* delay en by about 30 ns
* en_late starts the common-mode amplifiers and releases the gate hold once vgp and the IF common mode have settled.
xrd enb delay vss rhigh w=0.5u l=73.5u b=0  ; 200 kohm
xcd delay vss cap_cmim w=11.5u l=11.5u      ; 0.2 pF, about 0.7 RC to the inverter threshold
xpl en_late delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnl en_late delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xplb en_late_b en_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnlb en_late_b en_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pull vgp up while en is high and en_late still low
* The replica feed alone charged vgp and the pair gate network in 160 ns. The pulse leaves
* vgp up to 0.13 V above its bias, which the replica takes off within about 200 ns; the
* pair only sees a higher tail voltage meanwhile.
xpsa pulse enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; about 1 mA with the pair in series, 5 pF in a few ns
xpsb vgp en_late pulse vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hold the M1 gates near their bias until en_late rises
* vgp at 0 V cuts the pair, so M1 carries no current while its gate is held. A minimum-width
* diode at about 1 uA, lifted by its source resistor, tracks the M1 gate voltage over the
* corners within about 30 mV, so the common-mode loop only trims it once en_late starts it.
xph hold_feed en_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; feeds the hold only with en_late low
xrh hold_feed hold vss rhigh w=0.5u l=184u b=0    ; 500 kohm, about 1 uA
xnh hold hold hold_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u   ; minimum width, strong inversion like M1 at 1 uA
xrhs hold_foot vss vss rhigh w=0.5u l=37u b=0   ; 100 kohm, adds about 0.1 V
xnbi bi en_late_b hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; amplifier side of RB
xnbq bq en_late_b hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xngi gi en_late_b hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; gate side, so RB adds no delay
xngq gq en_late_b hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ground the mirror's sources only with en high
* The stack cuts the coupling tails' leakage while off, about 4 uA at ff_hot with the
* coupling pairs' gates at vdd. Every mirror device shares the switch, so the ratios hold.
xns1 mirror_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.65p pd=11.9u ps=17.3u   ; 0.7 mA in four at about 10 mV
xns2 mirror_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.65p pd=11.9u ps=17.3u
xns3 mirror_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.65p pd=11.9u ps=17.3u
xns4 mirror_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.65p pd=11.9u ps=17.3u

* hold the bias off with en low
xpo vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; pulls vbp to vdd, nothing fights it
xno iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; takes the 50 uA reference at about 20 mV
xnv vgp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends rx_bias
