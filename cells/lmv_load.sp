* LMV IF load
.subckt lmv_load ifp ifn vdd vss
* 180 ohm: the 170 mV drop that vcmref sets leaves 0.95 mA a half; 6 um wide for 0.16 mA/um
xrlp vdd ifp vss rppd w=6u l=3.89u b=0
xrln vdd ifn vss rppd w=6u l=3.89u b=0
* 0.5 pF: filters the LO on the IF node yet keeps the IF pole above 100 MHz
xclp ifp vdd cap_cmim w=18.3u l=18.3u
xcln ifn vdd cap_cmim w=18.3u l=18.3u
.ends lmv_load
