* Synthetic startup bench
.include ../cells/top.sp
xdut a b vdd 0 top
.end
