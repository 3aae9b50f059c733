* IF common-mode amplifier
.subckt cmfb_ota ifp ifn vcmref out vbp en en_late vdd vss

* sense the IF common mode, divided by 2
* Halving, not a third, lifts the pair's inputs and so its tail, which keeps the output PMOS
* saturated with out at the M1 gate voltage of ss_cold.
xrsp1 ifp sp1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit, 200 kohm across the IF pair is light against the 50 kohm load
xrsp2 sp1 sen vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsn1 ifn sn1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsn2 sn1 sen vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrsd1 sen sense_foot vss rppd w=0.5u l=98u b=0  ; one unit against two arms of 100 kohm, ratio 1/2

* divide vcmref with the same units and the same topology
xrrp1 vcmref rp1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrrp2 rp1 ref vss rppd w=0.5u l=98u b=0      ; 50 kohm unit
xrrn1 vcmref rn1 vss rppd w=0.5u l=98u b=0   ; 50 kohm unit
xrrn2 rn1 ref vss rppd w=0.5u l=98u b=0      ; 50 kohm unit
xrrd1 ref ref_foot vss rppd w=0.5u l=98u b=0     ; 50 kohm unit

* open both dividers with en low
* They close at en, ahead of the amplifier's start at en_late, so that sense and reference have settled when it starts.
* Each divider has its own switch: a shared foot would pass current from the IF nodes into vcmref while off.
xnfs sense_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 10 uA at about 1 mV
xnfr ref_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias the tail from vbp, switched off until en_late rises
xie en_late_b en_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xne en_late_b en_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xps tail_switch en_late_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; about 4 mV at 14 uA
xpt tail vbp tail_switch vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; one bias unit, about 14 uA, wide for a low saturation voltage at 1.14 V

* compare sense and reference
* The sense input drives the diode side, so a rising common mode raises out.
* The wells are tied to the pair's source to keep the body effect out of the 1.14 V headroom.
xpa1 da sen tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; 4 units a side, moderate inversion, L 2 um for output resistance
xpa2 da sen tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; 12 um2 a unit keeps the sense pole above crossover
xpa3 da sen tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpa4 da sen tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpb1 out ref tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpb2 out ref tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpb3 out ref tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpb4 out ref tail tail sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* mirror the diode side
* While da charges at the amplifier's start, the output side takes the whole half tail current
* onto out. Units of 1.2 um2 keep that charge small; at 3 um2 a unit it raised the M1 current by a fifth at tt.
xna1 da da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; 4 units a side, L 4 um for output resistance
xna2 da da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xna3 da da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xna4 da da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnb1 out da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnb2 out da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnb3 out da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnb4 out da vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* compensate at the output
xcc out vss cap_cmim w=38u l=38u   ; 2.2 pF puts crossover near 2.6 MHz with at least 60 deg, fast enough to trim the bias after en
.ends cmfb_ota
