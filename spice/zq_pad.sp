* zq_pad: ZQ pin pad with ESD diodes
.subckt zq_pad pin vdd vddq vss

* primary ESD, as the DQ pad
* 480 fins each: 11 fF together, counted in the 200 fF below
Nesd_n pin vss vss vss nmos_rvt l=20n nfin=8 m=60
Nesd_p pin vddq vddq vddq pmos_rvt l=20n nfin=8 m=60

* No series resistor here. The replicas and the comparator's sense wire land on the pad metal,
* and the bump's resistance sits in series with the board's 240 ohm, which is set to include it.

* pad metal: 200 fF less the ESD devices
Cpad pin vss {189f*cscale}
.ends
