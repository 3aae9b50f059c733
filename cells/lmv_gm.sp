* LMV transconductor M1
.subckt lmv_gm d g s vss
* 48 um at about 1.6 mA: narrower than the 64 um first cut for a higher fT/f0, because
* the IF drop, not the width, sets the current; the gate inductor grows to 20.5 nH to match
xm1a d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xm1b d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xm1c d g s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends lmv_gm
