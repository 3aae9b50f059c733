* IF common-mode amplifier
.subckt cmfb_ota ifp ifn vcmref out vbp vdd vss

* sense the IF common mode, divided by 3
xrsp1 ifp sp1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit, 200 kohm across the IF pair is light against the 50 kohm load
xrsp2 sp1 sen vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsn1 ifn sn1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsn2 sn1 sen vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsd1 sen vss vss rppd w=0.5u l=98u b=0   ; two units in parallel give 25 kohm against 50 kohm, ratio 1/3
xrsd2 sen vss vss rppd w=0.5u l=98u b=0   ; 50 kohm unit

* divide vcmref with the same units and the same topology
xrrp1 vcmref rp1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrrp2 rp1 ref vss rppd w=0.5u l=98u b=0      ; 50 kohm unit
xrrn1 vcmref rn1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrrn2 rn1 ref vss rppd w=0.5u l=98u b=0      ; 50 kohm unit
xrrd1 ref vss vss rppd w=0.5u l=98u b=0      ; 50 kohm unit
xrrd2 ref vss vss rppd w=0.5u l=98u b=0      ; 50 kohm unit

* bias the tail from vbp
xpt tail vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; one bias unit, about 14 uA, wide for a low saturation voltage at 1.14 V

* compare sense and reference
* The sense input drives the diode side, so a rising common mode raises out.
* The wells are tied to the pair's source to keep the body effect out of the 1.14 V headroom.
xpa1 da sen tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; 4 units a side, moderate inversion near 0.33 V input
xpa2 da sen tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; L 2 um for output resistance
xpa3 da sen tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpa4 da sen tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpb1 out ref tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpb2 out ref tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpb3 out ref tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpb4 out ref tail tail sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* mirror the diode side
xna1 da da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 4 units a side, low W/L puts da near the M1 gate voltage
xna2 da da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; out and da then agree, which keeps the offset small
xna3 da da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xna4 da da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb1 out da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb2 out da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb3 out da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb4 out da vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* compensate at the output
xcc out vss cap_cmim w=60u l=60u   ; 5.4 pF, several times the M1 gate network, keeps the RB pole well above crossover
.ends cmfb_ota
