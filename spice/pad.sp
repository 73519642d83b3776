* pad: controller pad with ESD diodes and series resistance to the core
.subckt pad pad core vdd vddq vss

* primary ESD, gates tied to the rail so both stay off over the signal range
* 480 fins each: 11 fF together at the pad, counted in the 200 fF below
Nesd_n pad vss vss vss nmos_rvt l=20n nfin=8 m=60
Nesd_p pad vddq vddq vddq pmos_rvt l=20n nfin=8 m=60

* bump and redistribution
* 1 ohm: adds 2.5% to the 40 ohm driver
Rseries pad core {1*rscale}

* pad metal: 200 fF less the ESD devices
Cpad pad vss {189f*cscale}

* core wire
Ccore core vss {0.15f*cscale*wire}
.ends
