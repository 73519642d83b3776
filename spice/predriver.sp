* predriver: mode decode and matched gate drive for six POD segments
.subckt predriver in oe odt seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 pd0 pd1 pd2 pd3 pd4 pd5 vdd vss

* data buffer
* 2 fins: light load on the serialiser
Nin_n in_b in vss vss nmos_rvt l=20n nfin=2
Nin_p in_b in vdd vdd pmos_rvt l=20n nfin=2
* 6 fins: twelve gate inputs of 7 fins each
Ndata_n data in_b vss vss nmos_rvt l=20n nfin=6
Ndata_p data in_b vdd vdd pmos_rvt l=20n nfin=6

* mode
* 1 fin: static
Noe_n oe_b oe vss vss nmos_rvt l=20n nfin=1
Noe_p oe_b oe vdd vdd pmos_rvt l=20n nfin=1

* Segment k drives when seg_enk and oe are high (drive) and terminates when seg_enk and odt
* are high with oe low (term). pu_bk = not(data and drive or term), pdk = not(data or not drive).
* Both outputs come from the same AOI21 topology, with a tied input on the pd side, so the
* pull-up and pull-down paths have equal delay.

* segment 0 decode
* 1 fin: static
Ndrive0_na drive_b0 seg_en0 drive_s0 vss nmos_rvt l=20n nfin=1
Ndrive0_nb drive_s0 oe vss vss nmos_rvt l=20n nfin=1
Ndrive0_pa drive_b0 seg_en0 vdd vdd pmos_rvt l=20n nfin=1
Ndrive0_pb drive_b0 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive0_n drive0 drive_b0 vss vss nmos_rvt l=20n nfin=1
Ndrive0_p drive0 drive_b0 vdd vdd pmos_rvt l=20n nfin=1
Nterm0_na term_b0 seg_en0 term_s0 vss nmos_rvt l=20n nfin=1
Nterm0_nb term_s0 odt term_t0 vss nmos_rvt l=20n nfin=1
Nterm0_nc term_t0 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm0_pa term_b0 seg_en0 vdd vdd pmos_rvt l=20n nfin=1
Nterm0_pb term_b0 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm0_pc term_b0 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm0_n term0 term_b0 vss vss nmos_rvt l=20n nfin=1
Nterm0_p term0 term_b0 vdd vdd pmos_rvt l=20n nfin=1
* segment 0 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu0_na pu_b0 data pu_n0 vss nmos_rvt l=20n nfin=3
Npu0_nb pu_n0 drive0 vss vss nmos_rvt l=20n nfin=3
Npu0_nc pu_b0 term0 vss vss nmos_rvt l=20n nfin=2
Npu0_pa pu_b0 data pu_p0 vdd pmos_rvt l=20n nfin=4
Npu0_pb pu_b0 drive0 pu_p0 vdd pmos_rvt l=20n nfin=4
Npu0_pc pu_p0 term0 vdd vdd pmos_rvt l=20n nfin=4
* segment 0 pull-down drive, sized as the pull-up drive
Npd0_na pd0 data pd_n0 vss nmos_rvt l=20n nfin=3
Npd0_nb pd_n0 vdd vss vss nmos_rvt l=20n nfin=3
Npd0_nc pd0 drive_b0 vss vss nmos_rvt l=20n nfin=2
Npd0_pa pd0 data pd_p0 vdd pmos_rvt l=20n nfin=4
Npd0_pb pd0 vdd pd_p0 vdd pmos_rvt l=20n nfin=4
Npd0_pc pd_p0 drive_b0 vdd vdd pmos_rvt l=20n nfin=4

* segment 1 decode
* 1 fin: static
Ndrive1_na drive_b1 seg_en1 drive_s1 vss nmos_rvt l=20n nfin=1
Ndrive1_nb drive_s1 oe vss vss nmos_rvt l=20n nfin=1
Ndrive1_pa drive_b1 seg_en1 vdd vdd pmos_rvt l=20n nfin=1
Ndrive1_pb drive_b1 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive1_n drive1 drive_b1 vss vss nmos_rvt l=20n nfin=1
Ndrive1_p drive1 drive_b1 vdd vdd pmos_rvt l=20n nfin=1
Nterm1_na term_b1 seg_en1 term_s1 vss nmos_rvt l=20n nfin=1
Nterm1_nb term_s1 odt term_t1 vss nmos_rvt l=20n nfin=1
Nterm1_nc term_t1 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm1_pa term_b1 seg_en1 vdd vdd pmos_rvt l=20n nfin=1
Nterm1_pb term_b1 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm1_pc term_b1 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm1_n term1 term_b1 vss vss nmos_rvt l=20n nfin=1
Nterm1_p term1 term_b1 vdd vdd pmos_rvt l=20n nfin=1
* segment 1 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu1_na pu_b1 data pu_n1 vss nmos_rvt l=20n nfin=3
Npu1_nb pu_n1 drive1 vss vss nmos_rvt l=20n nfin=3
Npu1_nc pu_b1 term1 vss vss nmos_rvt l=20n nfin=2
Npu1_pa pu_b1 data pu_p1 vdd pmos_rvt l=20n nfin=4
Npu1_pb pu_b1 drive1 pu_p1 vdd pmos_rvt l=20n nfin=4
Npu1_pc pu_p1 term1 vdd vdd pmos_rvt l=20n nfin=4
* segment 1 pull-down drive, sized as the pull-up drive
Npd1_na pd1 data pd_n1 vss nmos_rvt l=20n nfin=3
Npd1_nb pd_n1 vdd vss vss nmos_rvt l=20n nfin=3
Npd1_nc pd1 drive_b1 vss vss nmos_rvt l=20n nfin=2
Npd1_pa pd1 data pd_p1 vdd pmos_rvt l=20n nfin=4
Npd1_pb pd1 vdd pd_p1 vdd pmos_rvt l=20n nfin=4
Npd1_pc pd_p1 drive_b1 vdd vdd pmos_rvt l=20n nfin=4

* segment 2 decode
* 1 fin: static
Ndrive2_na drive_b2 seg_en2 drive_s2 vss nmos_rvt l=20n nfin=1
Ndrive2_nb drive_s2 oe vss vss nmos_rvt l=20n nfin=1
Ndrive2_pa drive_b2 seg_en2 vdd vdd pmos_rvt l=20n nfin=1
Ndrive2_pb drive_b2 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive2_n drive2 drive_b2 vss vss nmos_rvt l=20n nfin=1
Ndrive2_p drive2 drive_b2 vdd vdd pmos_rvt l=20n nfin=1
Nterm2_na term_b2 seg_en2 term_s2 vss nmos_rvt l=20n nfin=1
Nterm2_nb term_s2 odt term_t2 vss nmos_rvt l=20n nfin=1
Nterm2_nc term_t2 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm2_pa term_b2 seg_en2 vdd vdd pmos_rvt l=20n nfin=1
Nterm2_pb term_b2 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm2_pc term_b2 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm2_n term2 term_b2 vss vss nmos_rvt l=20n nfin=1
Nterm2_p term2 term_b2 vdd vdd pmos_rvt l=20n nfin=1
* segment 2 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu2_na pu_b2 data pu_n2 vss nmos_rvt l=20n nfin=3
Npu2_nb pu_n2 drive2 vss vss nmos_rvt l=20n nfin=3
Npu2_nc pu_b2 term2 vss vss nmos_rvt l=20n nfin=2
Npu2_pa pu_b2 data pu_p2 vdd pmos_rvt l=20n nfin=4
Npu2_pb pu_b2 drive2 pu_p2 vdd pmos_rvt l=20n nfin=4
Npu2_pc pu_p2 term2 vdd vdd pmos_rvt l=20n nfin=4
* segment 2 pull-down drive, sized as the pull-up drive
Npd2_na pd2 data pd_n2 vss nmos_rvt l=20n nfin=3
Npd2_nb pd_n2 vdd vss vss nmos_rvt l=20n nfin=3
Npd2_nc pd2 drive_b2 vss vss nmos_rvt l=20n nfin=2
Npd2_pa pd2 data pd_p2 vdd pmos_rvt l=20n nfin=4
Npd2_pb pd2 vdd pd_p2 vdd pmos_rvt l=20n nfin=4
Npd2_pc pd_p2 drive_b2 vdd vdd pmos_rvt l=20n nfin=4

* segment 3 decode
* 1 fin: static
Ndrive3_na drive_b3 seg_en3 drive_s3 vss nmos_rvt l=20n nfin=1
Ndrive3_nb drive_s3 oe vss vss nmos_rvt l=20n nfin=1
Ndrive3_pa drive_b3 seg_en3 vdd vdd pmos_rvt l=20n nfin=1
Ndrive3_pb drive_b3 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive3_n drive3 drive_b3 vss vss nmos_rvt l=20n nfin=1
Ndrive3_p drive3 drive_b3 vdd vdd pmos_rvt l=20n nfin=1
Nterm3_na term_b3 seg_en3 term_s3 vss nmos_rvt l=20n nfin=1
Nterm3_nb term_s3 odt term_t3 vss nmos_rvt l=20n nfin=1
Nterm3_nc term_t3 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm3_pa term_b3 seg_en3 vdd vdd pmos_rvt l=20n nfin=1
Nterm3_pb term_b3 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm3_pc term_b3 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm3_n term3 term_b3 vss vss nmos_rvt l=20n nfin=1
Nterm3_p term3 term_b3 vdd vdd pmos_rvt l=20n nfin=1
* segment 3 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu3_na pu_b3 data pu_n3 vss nmos_rvt l=20n nfin=3
Npu3_nb pu_n3 drive3 vss vss nmos_rvt l=20n nfin=3
Npu3_nc pu_b3 term3 vss vss nmos_rvt l=20n nfin=2
Npu3_pa pu_b3 data pu_p3 vdd pmos_rvt l=20n nfin=4
Npu3_pb pu_b3 drive3 pu_p3 vdd pmos_rvt l=20n nfin=4
Npu3_pc pu_p3 term3 vdd vdd pmos_rvt l=20n nfin=4
* segment 3 pull-down drive, sized as the pull-up drive
Npd3_na pd3 data pd_n3 vss nmos_rvt l=20n nfin=3
Npd3_nb pd_n3 vdd vss vss nmos_rvt l=20n nfin=3
Npd3_nc pd3 drive_b3 vss vss nmos_rvt l=20n nfin=2
Npd3_pa pd3 data pd_p3 vdd pmos_rvt l=20n nfin=4
Npd3_pb pd3 vdd pd_p3 vdd pmos_rvt l=20n nfin=4
Npd3_pc pd_p3 drive_b3 vdd vdd pmos_rvt l=20n nfin=4

* segment 4 decode
* 1 fin: static
Ndrive4_na drive_b4 seg_en4 drive_s4 vss nmos_rvt l=20n nfin=1
Ndrive4_nb drive_s4 oe vss vss nmos_rvt l=20n nfin=1
Ndrive4_pa drive_b4 seg_en4 vdd vdd pmos_rvt l=20n nfin=1
Ndrive4_pb drive_b4 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive4_n drive4 drive_b4 vss vss nmos_rvt l=20n nfin=1
Ndrive4_p drive4 drive_b4 vdd vdd pmos_rvt l=20n nfin=1
Nterm4_na term_b4 seg_en4 term_s4 vss nmos_rvt l=20n nfin=1
Nterm4_nb term_s4 odt term_t4 vss nmos_rvt l=20n nfin=1
Nterm4_nc term_t4 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm4_pa term_b4 seg_en4 vdd vdd pmos_rvt l=20n nfin=1
Nterm4_pb term_b4 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm4_pc term_b4 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm4_n term4 term_b4 vss vss nmos_rvt l=20n nfin=1
Nterm4_p term4 term_b4 vdd vdd pmos_rvt l=20n nfin=1
* segment 4 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu4_na pu_b4 data pu_n4 vss nmos_rvt l=20n nfin=3
Npu4_nb pu_n4 drive4 vss vss nmos_rvt l=20n nfin=3
Npu4_nc pu_b4 term4 vss vss nmos_rvt l=20n nfin=2
Npu4_pa pu_b4 data pu_p4 vdd pmos_rvt l=20n nfin=4
Npu4_pb pu_b4 drive4 pu_p4 vdd pmos_rvt l=20n nfin=4
Npu4_pc pu_p4 term4 vdd vdd pmos_rvt l=20n nfin=4
* segment 4 pull-down drive, sized as the pull-up drive
Npd4_na pd4 data pd_n4 vss nmos_rvt l=20n nfin=3
Npd4_nb pd_n4 vdd vss vss nmos_rvt l=20n nfin=3
Npd4_nc pd4 drive_b4 vss vss nmos_rvt l=20n nfin=2
Npd4_pa pd4 data pd_p4 vdd pmos_rvt l=20n nfin=4
Npd4_pb pd4 vdd pd_p4 vdd pmos_rvt l=20n nfin=4
Npd4_pc pd_p4 drive_b4 vdd vdd pmos_rvt l=20n nfin=4

* segment 5 decode
* 1 fin: static
Ndrive5_na drive_b5 seg_en5 drive_s5 vss nmos_rvt l=20n nfin=1
Ndrive5_nb drive_s5 oe vss vss nmos_rvt l=20n nfin=1
Ndrive5_pa drive_b5 seg_en5 vdd vdd pmos_rvt l=20n nfin=1
Ndrive5_pb drive_b5 oe vdd vdd pmos_rvt l=20n nfin=1
Ndrive5_n drive5 drive_b5 vss vss nmos_rvt l=20n nfin=1
Ndrive5_p drive5 drive_b5 vdd vdd pmos_rvt l=20n nfin=1
Nterm5_na term_b5 seg_en5 term_s5 vss nmos_rvt l=20n nfin=1
Nterm5_nb term_s5 odt term_t5 vss nmos_rvt l=20n nfin=1
Nterm5_nc term_t5 oe_b vss vss nmos_rvt l=20n nfin=1
Nterm5_pa term_b5 seg_en5 vdd vdd pmos_rvt l=20n nfin=1
Nterm5_pb term_b5 odt vdd vdd pmos_rvt l=20n nfin=1
Nterm5_pc term_b5 oe_b vdd vdd pmos_rvt l=20n nfin=1
Nterm5_n term5 term_b5 vss vss nmos_rvt l=20n nfin=1
Nterm5_p term5 term_b5 vdd vdd pmos_rvt l=20n nfin=1
* segment 5 pull-up drive
* 3+3 NMOS and 4+4 PMOS fins on the data path: equal rise and fall into the segment
Npu5_na pu_b5 data pu_n5 vss nmos_rvt l=20n nfin=3
Npu5_nb pu_n5 drive5 vss vss nmos_rvt l=20n nfin=3
Npu5_nc pu_b5 term5 vss vss nmos_rvt l=20n nfin=2
Npu5_pa pu_b5 data pu_p5 vdd pmos_rvt l=20n nfin=4
Npu5_pb pu_b5 drive5 pu_p5 vdd pmos_rvt l=20n nfin=4
Npu5_pc pu_p5 term5 vdd vdd pmos_rvt l=20n nfin=4
* segment 5 pull-down drive, sized as the pull-up drive
Npd5_na pd5 data pd_n5 vss nmos_rvt l=20n nfin=3
Npd5_nb pd_n5 vdd vss vss nmos_rvt l=20n nfin=3
Npd5_nc pd5 drive_b5 vss vss nmos_rvt l=20n nfin=2
Npd5_pa pd5 data pd_p5 vdd pmos_rvt l=20n nfin=4
Npd5_pb pd5 vdd pd_p5 vdd pmos_rvt l=20n nfin=4
Npd5_pc pd_p5 drive_b5 vdd vdd pmos_rvt l=20n nfin=4

* wire load
Cw_in_b in_b vss {0.15f*cscale*wire}
Cw_data data vss {0.15f*cscale*wire}
Cw_oe_b oe_b vss {0.15f*cscale*wire}
Cw_drive_b0 drive_b0 vss {0.15f*cscale*wire}
Cw_drive_s0 drive_s0 vss {0.15f*cscale*wire}
Cw_drive0 drive0 vss {0.15f*cscale*wire}
Cw_term_b0 term_b0 vss {0.15f*cscale*wire}
Cw_term_s0 term_s0 vss {0.15f*cscale*wire}
Cw_term_t0 term_t0 vss {0.15f*cscale*wire}
Cw_term0 term0 vss {0.15f*cscale*wire}
Cw_pu_n0 pu_n0 vss {0.15f*cscale*wire}
Cw_pu_p0 pu_p0 vss {0.15f*cscale*wire}
Cw_pd_n0 pd_n0 vss {0.15f*cscale*wire}
Cw_pd_p0 pd_p0 vss {0.15f*cscale*wire}
Cw_drive_b1 drive_b1 vss {0.15f*cscale*wire}
Cw_drive_s1 drive_s1 vss {0.15f*cscale*wire}
Cw_drive1 drive1 vss {0.15f*cscale*wire}
Cw_term_b1 term_b1 vss {0.15f*cscale*wire}
Cw_term_s1 term_s1 vss {0.15f*cscale*wire}
Cw_term_t1 term_t1 vss {0.15f*cscale*wire}
Cw_term1 term1 vss {0.15f*cscale*wire}
Cw_pu_n1 pu_n1 vss {0.15f*cscale*wire}
Cw_pu_p1 pu_p1 vss {0.15f*cscale*wire}
Cw_pd_n1 pd_n1 vss {0.15f*cscale*wire}
Cw_pd_p1 pd_p1 vss {0.15f*cscale*wire}
Cw_drive_b2 drive_b2 vss {0.15f*cscale*wire}
Cw_drive_s2 drive_s2 vss {0.15f*cscale*wire}
Cw_drive2 drive2 vss {0.15f*cscale*wire}
Cw_term_b2 term_b2 vss {0.15f*cscale*wire}
Cw_term_s2 term_s2 vss {0.15f*cscale*wire}
Cw_term_t2 term_t2 vss {0.15f*cscale*wire}
Cw_term2 term2 vss {0.15f*cscale*wire}
Cw_pu_n2 pu_n2 vss {0.15f*cscale*wire}
Cw_pu_p2 pu_p2 vss {0.15f*cscale*wire}
Cw_pd_n2 pd_n2 vss {0.15f*cscale*wire}
Cw_pd_p2 pd_p2 vss {0.15f*cscale*wire}
Cw_drive_b3 drive_b3 vss {0.15f*cscale*wire}
Cw_drive_s3 drive_s3 vss {0.15f*cscale*wire}
Cw_drive3 drive3 vss {0.15f*cscale*wire}
Cw_term_b3 term_b3 vss {0.15f*cscale*wire}
Cw_term_s3 term_s3 vss {0.15f*cscale*wire}
Cw_term_t3 term_t3 vss {0.15f*cscale*wire}
Cw_term3 term3 vss {0.15f*cscale*wire}
Cw_pu_n3 pu_n3 vss {0.15f*cscale*wire}
Cw_pu_p3 pu_p3 vss {0.15f*cscale*wire}
Cw_pd_n3 pd_n3 vss {0.15f*cscale*wire}
Cw_pd_p3 pd_p3 vss {0.15f*cscale*wire}
Cw_drive_b4 drive_b4 vss {0.15f*cscale*wire}
Cw_drive_s4 drive_s4 vss {0.15f*cscale*wire}
Cw_drive4 drive4 vss {0.15f*cscale*wire}
Cw_term_b4 term_b4 vss {0.15f*cscale*wire}
Cw_term_s4 term_s4 vss {0.15f*cscale*wire}
Cw_term_t4 term_t4 vss {0.15f*cscale*wire}
Cw_term4 term4 vss {0.15f*cscale*wire}
Cw_pu_n4 pu_n4 vss {0.15f*cscale*wire}
Cw_pu_p4 pu_p4 vss {0.15f*cscale*wire}
Cw_pd_n4 pd_n4 vss {0.15f*cscale*wire}
Cw_pd_p4 pd_p4 vss {0.15f*cscale*wire}
Cw_drive_b5 drive_b5 vss {0.15f*cscale*wire}
Cw_drive_s5 drive_s5 vss {0.15f*cscale*wire}
Cw_drive5 drive5 vss {0.15f*cscale*wire}
Cw_term_b5 term_b5 vss {0.15f*cscale*wire}
Cw_term_s5 term_s5 vss {0.15f*cscale*wire}
Cw_term_t5 term_t5 vss {0.15f*cscale*wire}
Cw_term5 term5 vss {0.15f*cscale*wire}
Cw_pu_n5 pu_n5 vss {0.15f*cscale*wire}
Cw_pu_p5 pu_p5 vss {0.15f*cscale*wire}
Cw_pd_n5 pd_n5 vss {0.15f*cscale*wire}
Cw_pd_p5 pd_p5 vss {0.15f*cscale*wire}
.ends
