* pod_driver: predriver and six 240 ohm segments, 40 ohm with all six enabled
.subckt pod_driver in oe odt seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 pad vdd vddq vss

* gate drive
Xpredriver in oe odt seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 pd0 pd1 pd2 pd3 pd4 pd5 vdd vss predriver

* code complements
Xcode zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 vdd vddq vss zq_code

* segments
Xsegment0 pu_b0 pd0 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment
Xsegment1 pu_b1 pd1 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment
Xsegment2 pu_b2 pd2 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment
Xsegment3 pu_b3 pd3 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment
Xsegment4 pu_b4 pd4 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment
Xsegment5 pu_b5 pd5 zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss pod_segment

* wire load
Cw_pu_b0 pu_b0 vss {0.15f*cscale*wire}
Cw_pu_b1 pu_b1 vss {0.15f*cscale*wire}
Cw_pu_b2 pu_b2 vss {0.15f*cscale*wire}
Cw_pu_b3 pu_b3 vss {0.15f*cscale*wire}
Cw_pu_b4 pu_b4 vss {0.15f*cscale*wire}
Cw_pu_b5 pu_b5 vss {0.15f*cscale*wire}
Cw_pd0 pd0 vss {0.15f*cscale*wire}
Cw_pd1 pd1 vss {0.15f*cscale*wire}
Cw_pd2 pd2 vss {0.15f*cscale*wire}
Cw_pd3 pd3 vss {0.15f*cscale*wire}
Cw_pd4 pd4 vss {0.15f*cscale*wire}
Cw_pd5 pd5 vss {0.15f*cscale*wire}
.ends
