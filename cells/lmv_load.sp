* LMV IF load
.subckt lmv_load ifp ifn vdd vss
* 200 ohm rsil: the 190 mV drop that vcmref sets leaves about 0.95 mA a half. rsil rises
* with temperature and spreads less than rppd, so R_L holds up at fast and hot, where M1's gm falls.
xrlp vdd ifp vss rsil w=4u l=113.6u b=0
xrln vdd ifn vss rsil w=4u l=113.6u b=0
* 0.5 pF: filters the LO on the IF node yet keeps the IF pole above 100 MHz
xclp ifp vdd cap_cmim w=18.3u l=18.3u
xcln ifn vdd cap_cmim w=18.3u l=18.3u
.ends lmv_load
