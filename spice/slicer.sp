* StrongARM read slicer with cal switches and signed offset trim
.subckt slicer inp inn clk cal trim0 trim1 trim2 trim3 trim_sign q qb vdd vddq vss

* cal select, 2 fins: static, drives four switch gates
Ncal_n cal_b cal vss vss nmos_rvt l=20n nfin=2
Ncal_p cal_b cal vdd vdd pmos_rvt l=20n nfin=2
Ccal_b cal_b vss {0.15f*cscale*wire}

* series switch from the pad
* 24 lvt fins a side: about 420 ohm at 0.7 VDDQ, 2 ps with the sense node load
Nseries_n inp cal_b sense_p vss nmos_lvt l=20n nfin=24
Nseries_p inp cal sense_p vddq pmos_lvt l=20n nfin=24
* shunt to vref in cal mode, same size so the trim sees the mission kickback
Nshunt_n inn cal sense_p vss nmos_lvt l=20n nfin=24
Nshunt_p inn cal_b sense_p vddq pmos_lvt l=20n nfin=24
* matching pair on the vref side, one on and one off
Ndummy_on_n inn vdd sense_n vss nmos_lvt l=20n nfin=24
Ndummy_on_p inn vss sense_n vddq pmos_lvt l=20n nfin=24
Ndummy_off_n inn vss sense_n vss nmos_lvt l=20n nfin=24
Ndummy_off_p inn vdd sense_n vddq pmos_lvt l=20n nfin=24
Csense_p sense_p vss {0.15f*cscale*wire}
Csense_n sense_n vss {0.15f*cscale*wire}

* clock buffer
* The core is clocked from its own two inverters, so its edge, and with it the trim step,
* does not depend on the strobe tree. The strobe tree sees 4 fins.
Nclock_bn clock_b clk vss vss nmos_rvt l=20n nfin=4
Nclock_bp clock_b clk vdd vdd pmos_rvt l=20n nfin=4
Nclock_en evaluate clock_b vss vss nmos_rvt l=20n nfin=18
Nclock_ep evaluate clock_b vdd vdd pmos_rvt l=20n nfin=18
Cclock_b clock_b vss {0.5f*cscale*wire}
Cevaluate evaluate vss {0.5f*cscale*wire}

* strongarm core
* Tail 40 fins and input pair 24: 38 ps for 5 mV at tt. The core is this large so that its own
* output capacitance keeps the trim step below 4 mV at the ends of the range.
Ntail tail evaluate vss vss nmos_rvt l=20n nfin=40
Ninput_p drain_p sense_p tail vss nmos_rvt l=20n nfin=24
Ninput_n drain_n sense_n tail vss nmos_rvt l=20n nfin=24
* cross-coupled pair, 14 n and 8 p fins
Ncross_p latch_p latch_n drain_p vss nmos_rvt l=20n nfin=14
Ncross_n latch_n latch_p drain_n vss nmos_rvt l=20n nfin=14
Ncross_pp latch_p latch_n vdd vdd pmos_rvt l=20n nfin=8
Ncross_np latch_n latch_p vdd vdd pmos_rvt l=20n nfin=8
* precharge, 4 fins on the outputs and 2 on the drains
Nreset_lp latch_p evaluate vdd vdd pmos_rvt l=20n nfin=4
Nreset_ln latch_n evaluate vdd vdd pmos_rvt l=20n nfin=4
Nreset_dp drain_p evaluate vdd vdd pmos_rvt l=20n nfin=2
Nreset_dn drain_n evaluate vdd vdd pmos_rvt l=20n nfin=2
Ctail tail vss {0.15f*cscale*wire}
Cdrain_p drain_p vss {0.15f*cscale*wire}
Cdrain_n drain_n vss {0.15f*cscale*wire}
Clatch_p latch_p vss {0.15f*cscale*wire}
Clatch_n latch_n vss {0.15f*cscale*wire}

* output inverters
* Skewed 4p:1n to trip early on the falling output. They also keep the SR stage off
* the core outputs, whose load would otherwise depend on the last decision.
Nset_n set latch_p vss vss nmos_rvt l=20n nfin=1
Nset_p set latch_p vdd vdd pmos_rvt l=20n nfin=4
Nreset_n reset latch_n vss vss nmos_rvt l=20n nfin=1
Nreset_p reset latch_n vdd vdd pmos_rvt l=20n nfin=4
Cset set vss {0.15f*cscale*wire}
Creset reset vss {0.15f*cscale*wire}

* set-reset output stage
* 4 fins pull q and qb: the falling core output pulls one side up while the
* inverted one pulls the other down. A 1-fin keeper holds them through precharge.
Nq_up q latch_p vdd vdd pmos_rvt l=20n nfin=4
Nq_down q reset vss vss nmos_rvt l=20n nfin=4
Nqb_up qb latch_n vdd vdd pmos_rvt l=20n nfin=4
Nqb_down qb set vss vss nmos_rvt l=20n nfin=4
Nkeep_qn q qb vss vss nmos_rvt l=20n nfin=1
Nkeep_qp q qb vdd vdd pmos_rvt l=20n nfin=1
Nkeep_qbn qb q vss vss nmos_rvt l=20n nfin=1
Nkeep_qbp qb q vdd vdd pmos_rvt l=20n nfin=1
Cq q vss {0.15f*cscale*wire}
Cqb qb vss {0.15f*cscale*wire}

* trim decode
* Every varactor control is driven by its own inverter so that both sides see the
* same source impedance at code 0. With a bare NAND there the cores differed by 2 mV.
Nsign_n sign_b trim_sign vss vss nmos_rvt l=20n nfin=1
Nsign_p sign_b trim_sign vdd vdd pmos_rvt l=20n nfin=1
Csign_b sign_b vss {0.15f*cscale*wire}
* bit 0, drivers 2 fins to match the 2-fin varactor
Nbit0_n trim0_b trim0 vss vss nmos_rvt l=20n nfin=1
Nbit0_p trim0_b trim0 vdd vdd pmos_rvt l=20n nfin=1
Ctrim0_b trim0_b vss {0.15f*cscale*wire}
Non_p0_na on_p0 trim0_b vss vss nmos_rvt l=20n nfin=1
Non_p0_nb on_p0 trim_sign vss vss nmos_rvt l=20n nfin=1
Non_p0_pa on_p0_mid trim0_b vdd vdd pmos_rvt l=20n nfin=1
Non_p0_pb on_p0 trim_sign on_p0_mid vdd pmos_rvt l=20n nfin=1
Nctl_p0_n ctl_p0 on_p0 vss vss nmos_rvt l=20n nfin=2
Nctl_p0_p ctl_p0 on_p0 vdd vdd pmos_rvt l=20n nfin=2
Con_p0 on_p0 vss {0.15f*cscale*wire}
Con_p0_mid on_p0_mid vss {0.15f*cscale*wire}
Cctl_p0 ctl_p0 vss {0.15f*cscale*wire}
Non_n0_na on_n0 trim0_b vss vss nmos_rvt l=20n nfin=1
Non_n0_nb on_n0 sign_b vss vss nmos_rvt l=20n nfin=1
Non_n0_pa on_n0_mid trim0_b vdd vdd pmos_rvt l=20n nfin=1
Non_n0_pb on_n0 sign_b on_n0_mid vdd pmos_rvt l=20n nfin=1
Nctl_n0_n ctl_n0 on_n0 vss vss nmos_rvt l=20n nfin=2
Nctl_n0_p ctl_n0 on_n0 vdd vdd pmos_rvt l=20n nfin=2
Con_n0 on_n0 vss {0.15f*cscale*wire}
Con_n0_mid on_n0_mid vss {0.15f*cscale*wire}
Cctl_n0 ctl_n0 vss {0.15f*cscale*wire}
* bit 1, drivers 4 fins to match the 4-fin varactor
Nbit1_n trim1_b trim1 vss vss nmos_rvt l=20n nfin=1
Nbit1_p trim1_b trim1 vdd vdd pmos_rvt l=20n nfin=1
Ctrim1_b trim1_b vss {0.15f*cscale*wire}
Non_p1_na on_p1 trim1_b vss vss nmos_rvt l=20n nfin=1
Non_p1_nb on_p1 trim_sign vss vss nmos_rvt l=20n nfin=1
Non_p1_pa on_p1_mid trim1_b vdd vdd pmos_rvt l=20n nfin=1
Non_p1_pb on_p1 trim_sign on_p1_mid vdd pmos_rvt l=20n nfin=1
Nctl_p1_n ctl_p1 on_p1 vss vss nmos_rvt l=20n nfin=4
Nctl_p1_p ctl_p1 on_p1 vdd vdd pmos_rvt l=20n nfin=4
Con_p1 on_p1 vss {0.15f*cscale*wire}
Con_p1_mid on_p1_mid vss {0.15f*cscale*wire}
Cctl_p1 ctl_p1 vss {0.15f*cscale*wire}
Non_n1_na on_n1 trim1_b vss vss nmos_rvt l=20n nfin=1
Non_n1_nb on_n1 sign_b vss vss nmos_rvt l=20n nfin=1
Non_n1_pa on_n1_mid trim1_b vdd vdd pmos_rvt l=20n nfin=1
Non_n1_pb on_n1 sign_b on_n1_mid vdd pmos_rvt l=20n nfin=1
Nctl_n1_n ctl_n1 on_n1 vss vss nmos_rvt l=20n nfin=4
Nctl_n1_p ctl_n1 on_n1 vdd vdd pmos_rvt l=20n nfin=4
Con_n1 on_n1 vss {0.15f*cscale*wire}
Con_n1_mid on_n1_mid vss {0.15f*cscale*wire}
Cctl_n1 ctl_n1 vss {0.15f*cscale*wire}
Nctl_h1_n ctl_h1 trim1_b vss vss nmos_rvt l=20n nfin=4
Nctl_h1_p ctl_h1 trim1_b vdd vdd pmos_rvt l=20n nfin=4
Cctl_h1 ctl_h1 vss {0.15f*cscale*wire}
* bit 2, drivers 8 fins to match the 8-fin varactor
Nbit2_n trim2_b trim2 vss vss nmos_rvt l=20n nfin=1
Nbit2_p trim2_b trim2 vdd vdd pmos_rvt l=20n nfin=1
Ctrim2_b trim2_b vss {0.15f*cscale*wire}
Non_p2_na on_p2 trim2_b vss vss nmos_rvt l=20n nfin=1
Non_p2_nb on_p2 trim_sign vss vss nmos_rvt l=20n nfin=1
Non_p2_pa on_p2_mid trim2_b vdd vdd pmos_rvt l=20n nfin=1
Non_p2_pb on_p2 trim_sign on_p2_mid vdd pmos_rvt l=20n nfin=1
Nctl_p2_n ctl_p2 on_p2 vss vss nmos_rvt l=20n nfin=8
Nctl_p2_p ctl_p2 on_p2 vdd vdd pmos_rvt l=20n nfin=8
Con_p2 on_p2 vss {0.15f*cscale*wire}
Con_p2_mid on_p2_mid vss {0.15f*cscale*wire}
Cctl_p2 ctl_p2 vss {0.15f*cscale*wire}
Non_n2_na on_n2 trim2_b vss vss nmos_rvt l=20n nfin=1
Non_n2_nb on_n2 sign_b vss vss nmos_rvt l=20n nfin=1
Non_n2_pa on_n2_mid trim2_b vdd vdd pmos_rvt l=20n nfin=1
Non_n2_pb on_n2 sign_b on_n2_mid vdd pmos_rvt l=20n nfin=1
Nctl_n2_n ctl_n2 on_n2 vss vss nmos_rvt l=20n nfin=8
Nctl_n2_p ctl_n2 on_n2 vdd vdd pmos_rvt l=20n nfin=8
Con_n2 on_n2 vss {0.15f*cscale*wire}
Con_n2_mid on_n2_mid vss {0.15f*cscale*wire}
Cctl_n2 ctl_n2 vss {0.15f*cscale*wire}
Nctl_h2_n ctl_h2 trim2_b vss vss nmos_rvt l=20n nfin=8
Nctl_h2_p ctl_h2 trim2_b vdd vdd pmos_rvt l=20n nfin=8
Cctl_h2 ctl_h2 vss {0.15f*cscale*wire}
* bit 3, drivers 16 fins to match the 16-fin varactor
Nbit3_n trim3_b trim3 vss vss nmos_rvt l=20n nfin=1
Nbit3_p trim3_b trim3 vdd vdd pmos_rvt l=20n nfin=1
Ctrim3_b trim3_b vss {0.15f*cscale*wire}
Non_p3_na on_p3 trim3_b vss vss nmos_rvt l=20n nfin=1
Non_p3_nb on_p3 trim_sign vss vss nmos_rvt l=20n nfin=1
Non_p3_pa on_p3_mid trim3_b vdd vdd pmos_rvt l=20n nfin=1
Non_p3_pb on_p3 trim_sign on_p3_mid vdd pmos_rvt l=20n nfin=1
Nctl_p3_n ctl_p3 on_p3 vss vss nmos_rvt l=20n nfin=16
Nctl_p3_p ctl_p3 on_p3 vdd vdd pmos_rvt l=20n nfin=16
Con_p3 on_p3 vss {0.15f*cscale*wire}
Con_p3_mid on_p3_mid vss {0.15f*cscale*wire}
Cctl_p3 ctl_p3 vss {0.15f*cscale*wire}
Non_n3_na on_n3 trim3_b vss vss nmos_rvt l=20n nfin=1
Non_n3_nb on_n3 sign_b vss vss nmos_rvt l=20n nfin=1
Non_n3_pa on_n3_mid trim3_b vdd vdd pmos_rvt l=20n nfin=1
Non_n3_pb on_n3 sign_b on_n3_mid vdd pmos_rvt l=20n nfin=1
Nctl_n3_n ctl_n3 on_n3 vss vss nmos_rvt l=20n nfin=16
Nctl_n3_p ctl_n3 on_n3 vdd vdd pmos_rvt l=20n nfin=16
Con_n3 on_n3 vss {0.15f*cscale*wire}
Con_n3_mid on_n3_mid vss {0.15f*cscale*wire}
Cctl_n3 ctl_n3 vss {0.15f*cscale*wire}
Nctl_h3_n ctl_h3 trim3_b vss vss nmos_rvt l=20n nfin=16
Nctl_h3_p ctl_h3 trim3_b vdd vdd pmos_rvt l=20n nfin=16
Cctl_h3 ctl_h3 vss {0.15f*cscale*wire}

* trim varactors on the core outputs
* A varactor is on while its control is low. A set bit puts its full weight on one side and
* a clear bit a quarter of it on both (none for bit 0). Without the quarters the step shrinks
* toward the ends of the range and with halves it grows, so quarters keep it near 3.3 mV.
* Positive codes load latch_p and raise the threshold.
Nvar_p0 ctl_p0 latch_p ctl_p0 vss nmos_rvt l=20n nfin=2
Nvar_n0 ctl_n0 latch_n ctl_n0 vss nmos_rvt l=20n nfin=2
Nvar_p1 ctl_p1 latch_p ctl_p1 vss nmos_rvt l=20n nfin=4
Nhalf_p1 ctl_h1 latch_p ctl_h1 vss nmos_rvt l=20n nfin=1
Nvar_n1 ctl_n1 latch_n ctl_n1 vss nmos_rvt l=20n nfin=4
Nhalf_n1 ctl_h1 latch_n ctl_h1 vss nmos_rvt l=20n nfin=1
Nvar_p2 ctl_p2 latch_p ctl_p2 vss nmos_rvt l=20n nfin=8
Nhalf_p2 ctl_h2 latch_p ctl_h2 vss nmos_rvt l=20n nfin=2
Nvar_n2 ctl_n2 latch_n ctl_n2 vss nmos_rvt l=20n nfin=8
Nhalf_n2 ctl_h2 latch_n ctl_h2 vss nmos_rvt l=20n nfin=2
Nvar_p3 ctl_p3 latch_p ctl_p3 vss nmos_rvt l=20n nfin=16
Nhalf_p3 ctl_h3 latch_p ctl_h3 vss nmos_rvt l=20n nfin=4
Nvar_n3 ctl_n3 latch_n ctl_n3 vss nmos_rvt l=20n nfin=16
Nhalf_n3 ctl_h3 latch_n ctl_h3 vss nmos_rvt l=20n nfin=4
.ends
