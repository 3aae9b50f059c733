* Synthetic bias bench
.include ../cells/bias.sp
xbias vdd 0 bias
.end
