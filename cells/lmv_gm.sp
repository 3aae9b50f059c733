* LMV transconductor M1
.subckt lmv_gm d g s vss
* 64 um at 1.5 mA: the widest M1 whose gate, with both cells on one Lg of Q 10,
* still matches to 50 ohm; fT/f0 near 6 with Miller Cgd
xm1a d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xm1b d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xm1c d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xm1d d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends lmv_gm
