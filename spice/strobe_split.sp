* strobe_split: true and complement strobe, matched crossing
.subckt strobe_split in t c vdd vss

* c path, first inverter
* 3 fins: the pass gate matches it within 1.3 ps on both edges at every corner
Ncinv1n cx in vss vss nmos_rvt l=20n nfin=3
Ncinv1p cx in vdd vdd pmos_rvt l=20n nfin=3

* t path, pass gate
* 2 fins: as fast as the first inverter of the c path
Ntgn tx vdd in vss nmos_rvt l=20n nfin=2
Ntgp tx vss in vdd pmos_rvt l=20n nfin=2

* second inverters
* 3 fins: each drives an 8-fin driver
Ncinv2n cy cx vss vss nmos_rvt l=20n nfin=3
Ncinv2p cy cx vdd vdd pmos_rvt l=20n nfin=3
Ntinv2n ty tx vss vss nmos_rvt l=20n nfin=3
Ntinv2p ty tx vdd vdd pmos_rvt l=20n nfin=3

* cross-coupled pair
* 1 fin: pulls the two crossings together without slowing them
Nkcn cy ty vss vss nmos_rvt l=20n nfin=1
Nkcp cy ty vdd vdd pmos_rvt l=20n nfin=1
Nktn ty cy vss vss nmos_rvt l=20n nfin=1
Nktp ty cy vdd vdd pmos_rvt l=20n nfin=1

* drivers
* 8 fins: a slicer clock or a pod_driver input each, edges under 6 ps at ss
Ncdrvn c cy vss vss nmos_rvt l=20n nfin=8
Ncdrvp c cy vdd vdd pmos_rvt l=20n nfin=8
Ntdrvn t ty vss vss nmos_rvt l=20n nfin=8
Ntdrvp t ty vdd vdd pmos_rvt l=20n nfin=8

* wire load
Cw_cx cx vss {0.5f*cscale*wire}
Cw_tx tx vss {0.5f*cscale*wire}
Cw_cy cy vss {0.5f*cscale*wire}
Cw_ty ty vss {0.5f*cscale*wire}
Cw_t t vss {0.5f*cscale*wire}
Cw_c c vss {0.5f*cscale*wire}
.ends
