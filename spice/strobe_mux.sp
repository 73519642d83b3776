* strobe select: DQS in mission mode, local CK0 in cal mode
.subckt strobe_mux dqs ck cal out vdd vss

* cal select, static
Ncal_n cal_b cal vss vss nmos_rvt l=20n nfin=1
Ncal_p cal_b cal vdd vdd pmos_rvt l=20n nfin=1
Ccal_b cal_b vss {0.15f*cscale*wire}

* Every NAND2 is sized from the delay_stage inverter (5 NMOS, 6 PMOS fins): 10-fin stacked
* NMOS and 6-fin PMOS give the same drive, so the mux tracks the line's stages over
* voltage and temperature. The strobe inputs sit next to the output and the selects next
* to the rails.

* input NANDs
Ndqs_na dqs_n dqs dqs_s vss nmos_rvt l=20n nfin=10
Ndqs_nb dqs_s cal_b vss vss nmos_rvt l=20n nfin=10
Ndqs_pa dqs_n dqs vdd vdd pmos_rvt l=20n nfin=6
Ndqs_pb dqs_n cal_b vdd vdd pmos_rvt l=20n nfin=6
Nck_na ck_n ck ck_s vss nmos_rvt l=20n nfin=10
Nck_nb ck_s cal vss vss nmos_rvt l=20n nfin=10
Nck_pa ck_n ck vdd vdd pmos_rvt l=20n nfin=6
Nck_pb ck_n cal vdd vdd pmos_rvt l=20n nfin=6
Cdqs_n dqs_n vss {0.5f*cscale*wire}
Cck_n ck_n vss {0.5f*cscale*wire}
Cdqs_s dqs_s vss {0.5f*cscale*wire}
Cck_s ck_s vss {0.5f*cscale*wire}

* output NAND, into the slave line's first stage
Nout_na out dqs_n out_s vss nmos_rvt l=20n nfin=10
Nout_nb out_s ck_n vss vss nmos_rvt l=20n nfin=10
Nout_pa out dqs_n vdd vdd pmos_rvt l=20n nfin=6
Nout_pb out ck_n vdd vdd pmos_rvt l=20n nfin=6
Cout_s out_s vss {0.5f*cscale*wire}
Cout out vss {0.5f*cscale*wire}
.ends
