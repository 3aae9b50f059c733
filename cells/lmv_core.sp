* LMV quadrature core
.subckt lmv_core tip tin tqp tqn taili tailq ctaili ctailq vgp vss

* cell I pair, 4 units a side: 0.75 mA a side at balance gives gm near 2 x 4/Rp at ss_cold
xmia1 tip gia taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmia2 tip gia taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmia3 tip gia taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmia4 tip gia taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmib1 tin gib taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmib2 tin gib taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmib3 tin gib taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmib4 tin gib taili vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u

* cell I gate coupling, 0.4 pF against 5 kohm puts the corner near 70 MHz
xccia tin gia cap_cmim w=16.3u l=16.3u   ; 0.4 pF, eight times the pair Cgs
xccib tip gib cap_cmim w=16.3u l=16.3u
xrgia vgp gia vss rppd w=0.5u l=9.46u b=0   ; 5 kohm, about 6 kohm of tank loading
xrgib vgp gib vss rppd w=0.5u l=9.46u b=0

* cell Q pair
xmqa1 tqp gqa tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqa2 tqp gqa tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqa3 tqp gqa tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqa4 tqp gqa tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqb1 tqn gqb tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqb2 tqn gqb tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqb3 tqn gqb tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xmqb4 tqn gqb tailq vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u

* cell Q gate coupling
xccqa tqn gqa cap_cmim w=16.3u l=16.3u
xccqb tqp gqb cap_cmim w=16.3u l=16.3u
xrgqa vgp gqa vss rppd w=0.5u l=9.46u b=0
xrgqb vgp gqb vss rppd w=0.5u l=9.46u b=0

* cell I coupling pair, driven direct from cell Q
xkia1 tip kia ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u   ; 4 units of 3.2 um at 0.15 mA a side, same density as the pair
xkia2 tip kia ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkia3 tip kia ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkia4 tip kia ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkib1 tin kib ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkib2 tin kib ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkib3 tin kib ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkib4 tin kib ctaili vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u

* cell Q coupling pair, driven crossed from cell I
xkqa1 tqp kqa ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqa2 tqp kqa ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqa3 tqp kqa ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqa4 tqp kqa ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqb1 tqn kqb ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqb2 tqn kqb ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqb3 tqn kqb ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u
xkqb4 tqn kqb ctailq vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=3.96u ps=7.76u

* coupling phase shift: 5.9 kohm into the coupling gate capacitance lags the injection
* by about 55 degrees, which leaves only the mode with Q lagging I. At 3 kohm (about 35
* degrees) the wrong sense was still stable with the 0.3 mA coupling tail.
xrkia tqp kia vss rppd w=0.5u l=11.2u b=0
xrkib tqn kib vss rppd w=0.5u l=11.2u b=0
xrkqa tin kqa vss rppd w=0.5u l=11.2u b=0
xrkqb tip kqb vss rppd w=0.5u l=11.2u b=0
.ends lmv_core
