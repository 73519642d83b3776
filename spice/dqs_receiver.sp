* DQS receiver with idle-low offset and glitch-free gate
.subckt dqs_receiver dqs_t dqs_c en out vdd vddq vss

* bias, about 30 uA in the diode
Rbias vddq bias {10000*rscale}
Nbias bias bias vss vss nmos_rvt l=20n nfin=2
* tail 16 fins, 8 to 1 from the diode: 175 uA at idle, less at the 0.44 V toggling common mode
Ntail tail bias vss vss nmos_rvt l=20n nfin=16
Cbias bias vss {0.15f*cscale*wire}
Ctail tail vss {0.15f*cscale*wire}

* input pair on vddq
* 6 fins on dqs_t against 8 on dqs_c set the idle-low offset. At the idle common mode
* (both pins at VDDQ) the output trips only above +62 mV, at the 0.44 V toggling one above +15 mV.
Ninput_t mirror dqs_t tail vss nmos_rvt l=20n nfin=6
Ninput_c amp dqs_c tail vss nmos_rvt l=20n nfin=8
* slvt mirror, 8 fins: holds the drains near 0.4 V so the pair stays saturated with both pins at VDDQ
Nload_d mirror mirror vddq vddq pmos_slvt l=20n nfin=8
Nload_o amp mirror vddq vddq pmos_slvt l=20n nfin=8
Cmirror mirror vss {0.5f*cscale*wire}
Camp amp vss {0.5f*cscale*wire}

* restoring inverter, 3p:2n sets the trip near the mirror level
Namp_n amp_b amp vss vss nmos_rvt l=20n nfin=2
Namp_p amp_b amp vdd vdd pmos_rvt l=20n nfin=3
Camp_b amp_b vss {0.5f*cscale*wire}

* enable latch
* Transparent while the strobe is low, so en only takes effect between pulses and
* never cuts one short. gate_b is the inverted, latched enable.
Nlatch_pa latch_pm en vdd vdd pmos_rvt l=20n nfin=1
Nlatch_pb gate_b amp latch_pm vdd pmos_rvt l=20n nfin=1
Nlatch_na latch_nm en vss vss nmos_rvt l=20n nfin=1
Nlatch_nb gate_b amp_b latch_nm vss nmos_rvt l=20n nfin=1
Nhold_n gate gate_b vss vss nmos_rvt l=20n nfin=1
Nhold_p gate gate_b vdd vdd pmos_rvt l=20n nfin=1
Nhold_pa hold_pm gate vdd vdd pmos_rvt l=20n nfin=1
Nhold_pb gate_b amp_b hold_pm vdd pmos_rvt l=20n nfin=1
Nhold_na hold_nm gate vss vss nmos_rvt l=20n nfin=1
Nhold_nb gate_b amp hold_nm vss nmos_rvt l=20n nfin=1
Clatch_pm latch_pm vss {0.15f*cscale*wire}
Clatch_nm latch_nm vss {0.15f*cscale*wire}
Cgate_b gate_b vss {0.5f*cscale*wire}
Cgate gate vss {0.15f*cscale*wire}
Chold_pm hold_pm vss {0.15f*cscale*wire}
Chold_nm hold_nm vss {0.15f*cscale*wire}

* output nor, 6-fin p stack against 2-fin n for equal rise and fall into the mux
Nout_na out amp_b vss vss nmos_rvt l=20n nfin=2
Nout_nb out gate_b vss vss nmos_rvt l=20n nfin=2
Nout_pa out_pm gate_b vdd vdd pmos_rvt l=20n nfin=6
Nout_pb out amp_b out_pm vdd pmos_rvt l=20n nfin=6
Cout_pm out_pm vss {0.5f*cscale*wire}
Cout out vss {0.5f*cscale*wire}
.ends
