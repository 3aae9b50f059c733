* Synthetic bias
.subckt bias vdd vss w=1u
r1 vdd vss 1k
.ends
