* serialiser: quarter-rate 4:1 mux on the 2 GHz quadrature clocks
.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* Each phase feeds two equal buffers, one for the window gates and one for the flops, so
* every phase sees the same load and the window edges keep their quadrature. ck180 clocks
* no flop and its flop buffer is a dummy for that reason.

* window clock buffers
* 2 then 4 fins: two gate inputs of 5 fins each
Nkw0_na kw_b0 ck0 vss vss nmos_rvt l=20n nfin=2
Nkw0_pa kw_b0 ck0 vdd vdd pmos_rvt l=20n nfin=2
Nkw0_nb kw0 kw_b0 vss vss nmos_rvt l=20n nfin=4
Nkw0_pb kw0 kw_b0 vdd vdd pmos_rvt l=20n nfin=4
Nkw90_na kw_b90 ck90 vss vss nmos_rvt l=20n nfin=2
Nkw90_pa kw_b90 ck90 vdd vdd pmos_rvt l=20n nfin=2
Nkw90_nb kw90 kw_b90 vss vss nmos_rvt l=20n nfin=4
Nkw90_pb kw90 kw_b90 vdd vdd pmos_rvt l=20n nfin=4
Nkw180_na kw_b180 ck180 vss vss nmos_rvt l=20n nfin=2
Nkw180_pa kw_b180 ck180 vdd vdd pmos_rvt l=20n nfin=2
Nkw180_nb kw180 kw_b180 vss vss nmos_rvt l=20n nfin=4
Nkw180_pb kw180 kw_b180 vdd vdd pmos_rvt l=20n nfin=4
Nkw270_na kw_b270 ck270 vss vss nmos_rvt l=20n nfin=2
Nkw270_pa kw_b270 ck270 vdd vdd pmos_rvt l=20n nfin=2
Nkw270_nb kw270 kw_b270 vss vss nmos_rvt l=20n nfin=4
Nkw270_pb kw270 kw_b270 vdd vdd pmos_rvt l=20n nfin=4

* flop clock buffers
* 1 then 2 fins: up to four flop clocks
Nkf0_na kf_b0 ck0 vss vss nmos_rvt l=20n nfin=1
Nkf0_pa kf_b0 ck0 vdd vdd pmos_rvt l=20n nfin=1
Nkf0_nb kf0 kf_b0 vss vss nmos_rvt l=20n nfin=2
Nkf0_pb kf0 kf_b0 vdd vdd pmos_rvt l=20n nfin=2
Nkf90_na kf_b90 ck90 vss vss nmos_rvt l=20n nfin=1
Nkf90_pa kf_b90 ck90 vdd vdd pmos_rvt l=20n nfin=1
Nkf90_nb kf90 kf_b90 vss vss nmos_rvt l=20n nfin=2
Nkf90_pb kf90 kf_b90 vdd vdd pmos_rvt l=20n nfin=2
Nkf180_na kf_b180 ck180 vss vss nmos_rvt l=20n nfin=1
Nkf180_pa kf_b180 ck180 vdd vdd pmos_rvt l=20n nfin=1
Nkf180_nb kf180 kf_b180 vss vss nmos_rvt l=20n nfin=2
Nkf180_pb kf180 kf_b180 vdd vdd pmos_rvt l=20n nfin=2
Nkf270_na kf_b270 ck270 vss vss nmos_rvt l=20n nfin=1
Nkf270_pa kf_b270 ck270 vdd vdd pmos_rvt l=20n nfin=1
Nkf270_nb kf270 kf_b270 vss vss nmos_rvt l=20n nfin=2
Nkf270_pb kf270 kf_b270 vdd vdd pmos_rvt l=20n nfin=2

* retime the nibble on ck270, 145 ps or more after the latest launch
Xretime0 d0 kf270 vdd q0 vdd vss flop
Xretime1 d1 kf270 vdd q1 vdd vss flop
Xretime2 d2 kf270 vdd q2 vdd vss flop
Xretime3 d3 kf270 vdd q3 vdd vss flop

* hold bits 2 and 3 past the next ck270 edge, into their windows
Xhold2 q2 kf0 vdd r2 vdd vss flop
Xhold3 q3 kf90 vdd r3 vdd vss flop

* window 0: q0 while ck0 and ck270 are high
* 3 NMOS fins, 2 PMOS fins on the clocks: a window opens faster than the one before it
* closes, so out dips by less than 60 mV between two ones
Nw0_na w0 kw0 w0_a vss nmos_rvt l=20n nfin=3
Nw0_nb w0_a kw270 w0_b vss nmos_rvt l=20n nfin=3
Nw0_nc w0_b q0 vss vss nmos_rvt l=20n nfin=3
Nw0_pa w0 kw0 vdd vdd pmos_rvt l=20n nfin=2
Nw0_pb w0 kw270 vdd vdd pmos_rvt l=20n nfin=2
Nw0_pc w0 q0 vdd vdd pmos_rvt l=20n nfin=1

* window 1: q1 while ck90 and ck0 are high
* sized as window 0
Nw1_na w1 kw90 w1_a vss nmos_rvt l=20n nfin=3
Nw1_nb w1_a kw0 w1_b vss nmos_rvt l=20n nfin=3
Nw1_nc w1_b q1 vss vss nmos_rvt l=20n nfin=3
Nw1_pa w1 kw90 vdd vdd pmos_rvt l=20n nfin=2
Nw1_pb w1 kw0 vdd vdd pmos_rvt l=20n nfin=2
Nw1_pc w1 q1 vdd vdd pmos_rvt l=20n nfin=1

* window 2: r2 while ck180 and ck90 are high
* sized as window 0
Nw2_na w2 kw180 w2_a vss nmos_rvt l=20n nfin=3
Nw2_nb w2_a kw90 w2_b vss nmos_rvt l=20n nfin=3
Nw2_nc w2_b r2 vss vss nmos_rvt l=20n nfin=3
Nw2_pa w2 kw180 vdd vdd pmos_rvt l=20n nfin=2
Nw2_pb w2 kw90 vdd vdd pmos_rvt l=20n nfin=2
Nw2_pc w2 r2 vdd vdd pmos_rvt l=20n nfin=1

* window 3: r3 while ck270 and ck180 are high
* sized as window 0
Nw3_na w3 kw270 w3_a vss nmos_rvt l=20n nfin=3
Nw3_nb w3_a kw180 w3_b vss nmos_rvt l=20n nfin=3
Nw3_nc w3_b r3 vss vss nmos_rvt l=20n nfin=3
Nw3_pa w3 kw270 vdd vdd pmos_rvt l=20n nfin=2
Nw3_pb w3 kw180 vdd vdd pmos_rvt l=20n nfin=2
Nw3_pc w3 r3 vdd vdd pmos_rvt l=20n nfin=1

* merge
* Four 1-fin stacks in parallel, each window once at every stack position, so no window
* is slowed by the charge of the nodes below it.
Nm0_n0 out w0 m0_a vss nmos_rvt l=20n nfin=1
Nm0_n1 m0_a w1 m0_b vss nmos_rvt l=20n nfin=1
Nm0_n2 m0_b w2 m0_c vss nmos_rvt l=20n nfin=1
Nm0_n3 m0_c w3 vss vss nmos_rvt l=20n nfin=1
Nm1_n0 out w1 m1_a vss nmos_rvt l=20n nfin=1
Nm1_n1 m1_a w2 m1_b vss nmos_rvt l=20n nfin=1
Nm1_n2 m1_b w3 m1_c vss nmos_rvt l=20n nfin=1
Nm1_n3 m1_c w0 vss vss nmos_rvt l=20n nfin=1
Nm2_n0 out w2 m2_a vss nmos_rvt l=20n nfin=1
Nm2_n1 m2_a w3 m2_b vss nmos_rvt l=20n nfin=1
Nm2_n2 m2_b w0 m2_c vss nmos_rvt l=20n nfin=1
Nm2_n3 m2_c w1 vss vss nmos_rvt l=20n nfin=1
Nm3_n0 out w3 m3_a vss nmos_rvt l=20n nfin=1
Nm3_n1 m3_a w0 m3_b vss nmos_rvt l=20n nfin=1
Nm3_n2 m3_b w1 m3_c vss nmos_rvt l=20n nfin=1
Nm3_n3 m3_c w2 vss vss nmos_rvt l=20n nfin=1
* 2 fins: rise matched to the four stacks
Nm_p0 out w0 vdd vdd pmos_rvt l=20n nfin=2
Nm_p1 out w1 vdd vdd pmos_rvt l=20n nfin=2
Nm_p2 out w2 vdd vdd pmos_rvt l=20n nfin=2
Nm_p3 out w3 vdd vdd pmos_rvt l=20n nfin=2

* wire load
Cw_kw_b0 kw_b0 vss {0.15f*cscale*wire}
Cw_kw0 kw0 vss {0.15f*cscale*wire}
Cw_kf_b0 kf_b0 vss {0.15f*cscale*wire}
Cw_kf0 kf0 vss {0.15f*cscale*wire}
Cw_kw_b90 kw_b90 vss {0.15f*cscale*wire}
Cw_kw90 kw90 vss {0.15f*cscale*wire}
Cw_kf_b90 kf_b90 vss {0.15f*cscale*wire}
Cw_kf90 kf90 vss {0.15f*cscale*wire}
Cw_kw_b180 kw_b180 vss {0.15f*cscale*wire}
Cw_kw180 kw180 vss {0.15f*cscale*wire}
Cw_kf_b180 kf_b180 vss {0.15f*cscale*wire}
Cw_kf180 kf180 vss {0.15f*cscale*wire}
Cw_kw_b270 kw_b270 vss {0.15f*cscale*wire}
Cw_kw270 kw270 vss {0.15f*cscale*wire}
Cw_kf_b270 kf_b270 vss {0.15f*cscale*wire}
Cw_kf270 kf270 vss {0.15f*cscale*wire}
Cw_q0 q0 vss {0.15f*cscale*wire}
Cw_q1 q1 vss {0.15f*cscale*wire}
Cw_q2 q2 vss {0.15f*cscale*wire}
Cw_q3 q3 vss {0.15f*cscale*wire}
Cw_r2 r2 vss {0.15f*cscale*wire}
Cw_r3 r3 vss {0.15f*cscale*wire}
Cw_w0 w0 vss {0.15f*cscale*wire}
Cw_w0_a w0_a vss {0.15f*cscale*wire}
Cw_w0_b w0_b vss {0.15f*cscale*wire}
Cw_w1 w1 vss {0.15f*cscale*wire}
Cw_w1_a w1_a vss {0.15f*cscale*wire}
Cw_w1_b w1_b vss {0.15f*cscale*wire}
Cw_w2 w2 vss {0.15f*cscale*wire}
Cw_w2_a w2_a vss {0.15f*cscale*wire}
Cw_w2_b w2_b vss {0.15f*cscale*wire}
Cw_w3 w3 vss {0.15f*cscale*wire}
Cw_w3_a w3_a vss {0.15f*cscale*wire}
Cw_w3_b w3_b vss {0.15f*cscale*wire}
Cw_m0_a m0_a vss {0.15f*cscale*wire}
Cw_m0_b m0_b vss {0.15f*cscale*wire}
Cw_m0_c m0_c vss {0.15f*cscale*wire}
Cw_m1_a m1_a vss {0.15f*cscale*wire}
Cw_m1_b m1_b vss {0.15f*cscale*wire}
Cw_m1_c m1_c vss {0.15f*cscale*wire}
Cw_m2_a m2_a vss {0.15f*cscale*wire}
Cw_m2_b m2_b vss {0.15f*cscale*wire}
Cw_m2_c m2_c vss {0.15f*cscale*wire}
Cw_m3_a m3_a vss {0.15f*cscale*wire}
Cw_m3_b m3_b vss {0.15f*cscale*wire}
Cw_m3_c m3_c vss {0.15f*cscale*wire}
* The DQS copy of the serialiser feeds the write slave, so out carries a strobe-tree load in both copies.
Cw_out out vss {0.5f*cscale*wire}
.ends
