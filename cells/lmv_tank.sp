* LMV tank capacitance
.subckt lmv_tank tp tn vtune b0 b1 b2 vdd vss

* varactors, gate on the tank, 4 units a side at L 0.5 um for length matching
xvp1 vtune tp vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u   ; 60 um a side, 4 to 1 C ratio, about 9 percent fine range
xvp2 vtune tp vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvp3 vtune tp vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvp4 vtune tp vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvn1 vtune tn vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvn2 vtune tn vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvn3 vtune tn vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u
xvn4 vtune tn vtune vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.4u ps=21.4u

* fixed capacitance, centres code 3 at 2.44 GHz
xcfp tp vss cap_cmim w=21u l=21u   ; 0.66 pF
xcfn tn vss cap_cmim w=21u l=21u


* bank bit 0, differential switch between the two MIMs for twice the Q of two grounded ones
xc0p tp a0 cap_cmim w=7.0u l=7.0u   ; 74 fF, about a 2 percent LO step
xc0n tn n0 cap_cmim w=7.0u l=7.0u
xs0 a0 b0 n0 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u   ; Q near 60 against the MIM pair
xd0p a0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; holds the MIM plates at vss when on
xd0n n0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xu0p a0 b0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; holds them at vdd when off, so the swing turns nothing on
xu0n n0 b0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bank bit 1
xc1p tp a1 cap_cmim w=9.9u l=9.9u   ; 147 fF, twice bit 0
xc1n tn n1 cap_cmim w=9.9u l=9.9u
xs1 a1 b1 n1 vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23u ps=28.6u   ; width scaled with the bit
xd1p a1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd1n n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xu1p a1 b1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu1n n1 b1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bank bit 2
xc2p tp a2 cap_cmim w=14.0u l=14.0u   ; 294 fF, four times bit 0
xc2n tn n2 cap_cmim w=14.0u l=14.0u
xs2 a2 b2 n2 vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.1u ps=51.7u   ; width scaled with the bit
xd2p a2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2n n2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xu2p a2 b2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu2n n2 b2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends lmv_tank
