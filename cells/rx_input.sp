* RF input network
.subckt rx_input rfin rfgate gi gq bi bq vdd vss

* pad and ESD
xpad rfin bondpad                        ; kit pad, 80 um
xesdp vdd rfin vss diodevdd_2kv          ; smallest kit clamp, about 30 fF
xesdn vdd rfin vss diodevss_2kv          ; smallest kit clamp, about 30 fF
* Load the pad by hand because the kit's bondpad model is an empty placeholder.
cpad rfin vss 40f                        ; estimated pad plate and route

* DC blocks
xcbi gi rfgate cap_cmim w=28u l=28u      ; 1.2 pF, 55 ohm in band, bias pole with RB near 6 MHz
xcbq gq rfgate cap_cmim w=28u l=28u      ; 1.2 pF, same as xcbi
cplate rfgate vss 20f                    ; estimated bottom plates and route

* gate bias
xrbi bi gi vss rppd w=0.5u l=39u         ; 20 kohm, adds 2.4 ohm at the input
xrbq bq gq vss rppd w=0.5u l=39u         ; 20 kohm, same as xrbi
.ends rx_input
