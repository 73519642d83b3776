* clock_buffer: restores a bench clock phase to CMOS
.subckt clock_buffer in out vdd vss

* input inverter
* 3 fins: light load on the 50 ohm source
Ninv1n mid in vss vss nmos_rvt l=20n nfin=3
Ninv1p mid in vdd vdd pmos_rvt l=20n nfin=3

* driver
* 8 fins: two serialisers and a clock gate move it by well under 1 ps
Ninv2n out mid vss vss nmos_rvt l=20n nfin=8
Ninv2p out mid vdd vdd pmos_rvt l=20n nfin=8

* wire load
Cw_mid mid vss {0.15f*cscale*wire}
Cw_out out vss {0.15f*cscale*wire}
.ends
