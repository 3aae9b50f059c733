* Lumped inductor, Q 10
.subckt ind_q10 a b l=3.5n
.param w0={2*3.14159265*2.44e9}

* Ideal L, R and C model the coil because the kit has no inductor.
* The winding capacitance scales as 1/l, so every coil self-resonates at 9.76 GHz and
* reads 6.7 percent above l with a Q of 9.4 in the band, whatever its size.
l1 a mid {l}
r1 mid b {w0*l/10}                       ; Q 10 at 2.44 GHz
c1 a b {1/(16*w0*w0*l)}                  ; self-resonance at 4 x 2.44 GHz
.ends ind_q10
