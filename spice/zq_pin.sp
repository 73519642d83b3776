* zq_pin: ZQ pin with its two pull-up replica segments
.subckt zq_pin enable_b zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pin vdd vddq vss

* Two pull-up segments in parallel against the board's 240 ohm put the pin at 2/3 VDDQ when
* each segment is 240 ohm. The segments are on only while the logic calibrates (enable_b low),
* because otherwise they would hold 1.9 mA through the resistor.

* pull-up replicas, pull-down held off
Xup0 enable_b vss zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pin vdd vddq vss pod_segment
Xup1 enable_b vss zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pin vdd vddq vss pod_segment

* pad
Xpad pin vdd vddq vss zq_pad
.ends
