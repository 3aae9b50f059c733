* Synthetic top
.include core.sp
.include bias.sp
.subckt top a b vdd vss
xcore a b vss core
xbias vdd vss bias w=1u
.ends
