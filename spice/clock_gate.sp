* clock_gate: en latched while ck is low, then ANDed with ck
.subckt clock_gate ck en out vdd vss

* clock input inverter
* 2 fins: the only load on ck, so gated and free phases stay in quadrature
Nckinvn ckb ck vss vss nmos_rvt l=20n nfin=2
Nckinvp ckb ck vdd vdd pmos_rvt l=20n nfin=2

* latch clock
* 1 fin: drives two latch gates
Nckrinvn ckr ckb vss vss nmos_rvt l=20n nfin=1
Nckrinvp ckr ckb vdd vdd pmos_rvt l=20n nfin=1

* latch, open while ck is low
* 1 fin: en is static against the clock
Nlip1 li_p en vdd vdd pmos_rvt l=20n nfin=1
Nlip2 x ckr li_p vdd pmos_rvt l=20n nfin=1
Nlin2 x ckb li_n vss nmos_rvt l=20n nfin=1
Nlin1 li_n en vss vss nmos_rvt l=20n nfin=1
Nlinvn en_l x vss vss nmos_rvt l=20n nfin=1
Nlinvp en_l x vdd vdd pmos_rvt l=20n nfin=1
Nlkp1 lk_p en_l vdd vdd pmos_rvt l=20n nfin=1
Nlkp2 x ckb lk_p vdd pmos_rvt l=20n nfin=1
Nlkn2 x ckr lk_n vss nmos_rvt l=20n nfin=1
Nlkn1 lk_n en_l vss vss nmos_rvt l=20n nfin=1

* latch output buffer
* 2 fins: keeps the gate's Miller kick off the latch node
Nholdn enb_l en_l vss vss nmos_rvt l=20n nfin=2
Nholdp enb_l en_l vdd vdd pmos_rvt l=20n nfin=2

* gate, out = ck and latched en
* 8 fins in the PMOS stack, 3 NMOS: drives the first stage of a delay line
Ngatep0 out ckb gate_s0 vdd pmos_rvt l=20n nfin=8
Ngatep1 gate_s0 enb_l vdd vdd pmos_rvt l=20n nfin=8
Ngaten0 out ckb vss vss nmos_rvt l=20n nfin=3
Ngaten1 out enb_l vss vss nmos_rvt l=20n nfin=3

* wire load
Cw_ckr ckr vss {0.15f*cscale*wire}
Cw_x x vss {0.15f*cscale*wire}
Cw_li_p li_p vss {0.15f*cscale*wire}
Cw_li_n li_n vss {0.15f*cscale*wire}
Cw_en_l en_l vss {0.15f*cscale*wire}
Cw_lk_p lk_p vss {0.15f*cscale*wire}
Cw_lk_n lk_n vss {0.15f*cscale*wire}
Cw_enb_l enb_l vss {0.15f*cscale*wire}
Cw_gate_s0 gate_s0 vss {0.15f*cscale*wire}
Cw_ckb ckb vss {0.5f*cscale*wire}
Cw_out out vss {0.5f*cscale*wire}
.ends
