* zq_replica: replica node of two pull-up segments against one pull-down segment
.subckt zq_replica enable_b zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 replica vdd vddq vss

* The pull-ups copy the ZQ pin's, so the node sits at 2/3 VDDQ when the pull-down segment
* matches 240 ohm, the level the comparator already uses for the pin. The segments are on only
* while the logic calibrates (enable_b low), because otherwise they would hold 1.9 mA from VDDQ.

* enable inverter for the pull-down, 1 fin: static, one data inverter gate
Nenable_n enable enable_b vss vss nmos_rvt l=20n nfin=1
Nenable_p enable enable_b vdd vdd pmos_rvt l=20n nfin=1

* pull-up replicas, pull-down held off
Xup0 enable_b vss zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 replica vdd vddq vss pod_segment
Xup1 enable_b vss zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 replica vdd vddq vss pod_segment

* pull-down replica, pull-up held off
Xdown vdd enable zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 replica vdd vddq vss pod_segment

* wire load
Cenable enable vss {0.15f*cscale*wire}
Creplica replica vss {0.15f*cscale*wire}
.ends
