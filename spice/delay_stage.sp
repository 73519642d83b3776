* delay_stage: inverter pair with a tap buffer
.subckt delay_stage in out tap vdd vss

* line inverters
* 5 NMOS and 6 PMOS fins: 11.5 ps a stage at tt, rise and fall within 0.3 ps at every corner
Ninv1n mid in vss vss nmos_rvt l=20n nfin=5
Ninv1p mid in vdd vdd pmos_rvt l=20n nfin=6
Ninv2n out mid vss vss nmos_rvt l=20n nfin=5
Ninv2p out mid vdd vdd pmos_rvt l=20n nfin=6

* tap buffer
* 5 NMOS and 6 PMOS fins: when selected it drives two pass gates and sixteen mixer inputs
Ntapbufn tap mid vss vss nmos_rvt l=20n nfin=5
Ntapbufp tap mid vdd vdd pmos_rvt l=20n nfin=6

* wire load
Cw_mid mid vss {0.5f*cscale*wire}
Cw_out out vss {0.5f*cscale*wire}
Cw_tap tap vss {0.5f*cscale*wire}
.ends
