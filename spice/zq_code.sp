* zq_code: ZQ code complements shared by the six segments of a pod_driver
.subckt zq_code zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 vdd vddq vss

* The code is static during a burst, so one inverter a bit serves all six segments.
* Pull-up complements sit on VDDQ with the pull-up leg gates they steer.

* pull-up code
* 2 fins: six transmission gates and keepers, settles within a word cycle
Nu0_n zq_pu_b0 zq_pu0 vss vss nmos_rvt l=20n nfin=2
Nu0_p zq_pu_b0 zq_pu0 vddq vddq pmos_rvt l=20n nfin=2
Nu1_n zq_pu_b1 zq_pu1 vss vss nmos_rvt l=20n nfin=2
Nu1_p zq_pu_b1 zq_pu1 vddq vddq pmos_rvt l=20n nfin=2
Nu2_n zq_pu_b2 zq_pu2 vss vss nmos_rvt l=20n nfin=2
Nu2_p zq_pu_b2 zq_pu2 vddq vddq pmos_rvt l=20n nfin=2
Nu3_n zq_pu_b3 zq_pu3 vss vss nmos_rvt l=20n nfin=2
Nu3_p zq_pu_b3 zq_pu3 vddq vddq pmos_rvt l=20n nfin=2
Nu4_n zq_pu_b4 zq_pu4 vss vss nmos_rvt l=20n nfin=2
Nu4_p zq_pu_b4 zq_pu4 vddq vddq pmos_rvt l=20n nfin=2
Nu5_n zq_pu_b5 zq_pu5 vss vss nmos_rvt l=20n nfin=2
Nu5_p zq_pu_b5 zq_pu5 vddq vddq pmos_rvt l=20n nfin=2

* pull-down code
* 2 fins, as the pull-up code
Nd0_n zq_pd_b0 zq_pd0 vss vss nmos_rvt l=20n nfin=2
Nd0_p zq_pd_b0 zq_pd0 vdd vdd pmos_rvt l=20n nfin=2
Nd1_n zq_pd_b1 zq_pd1 vss vss nmos_rvt l=20n nfin=2
Nd1_p zq_pd_b1 zq_pd1 vdd vdd pmos_rvt l=20n nfin=2
Nd2_n zq_pd_b2 zq_pd2 vss vss nmos_rvt l=20n nfin=2
Nd2_p zq_pd_b2 zq_pd2 vdd vdd pmos_rvt l=20n nfin=2
Nd3_n zq_pd_b3 zq_pd3 vss vss nmos_rvt l=20n nfin=2
Nd3_p zq_pd_b3 zq_pd3 vdd vdd pmos_rvt l=20n nfin=2
Nd4_n zq_pd_b4 zq_pd4 vss vss nmos_rvt l=20n nfin=2
Nd4_p zq_pd_b4 zq_pd4 vdd vdd pmos_rvt l=20n nfin=2
Nd5_n zq_pd_b5 zq_pd5 vss vss nmos_rvt l=20n nfin=2
Nd5_p zq_pd_b5 zq_pd5 vdd vdd pmos_rvt l=20n nfin=2

* wire load, one net across six segments
Cw_zq_pu_b0 zq_pu_b0 vss {0.5f*cscale*wire}
Cw_zq_pu_b1 zq_pu_b1 vss {0.5f*cscale*wire}
Cw_zq_pu_b2 zq_pu_b2 vss {0.5f*cscale*wire}
Cw_zq_pu_b3 zq_pu_b3 vss {0.5f*cscale*wire}
Cw_zq_pu_b4 zq_pu_b4 vss {0.5f*cscale*wire}
Cw_zq_pu_b5 zq_pu_b5 vss {0.5f*cscale*wire}
Cw_zq_pd_b0 zq_pd_b0 vss {0.5f*cscale*wire}
Cw_zq_pd_b1 zq_pd_b1 vss {0.5f*cscale*wire}
Cw_zq_pd_b2 zq_pd_b2 vss {0.5f*cscale*wire}
Cw_zq_pd_b3 zq_pd_b3 vss {0.5f*cscale*wire}
Cw_zq_pd_b4 zq_pd_b4 vss {0.5f*cscale*wire}
Cw_zq_pd_b5 zq_pd_b5 vss {0.5f*cscale*wire}
.ends
