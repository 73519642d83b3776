* DQS receiver with an idle-low sink that rests while DQS toggles, and a glitch-free gate
.subckt dqs_receiver dqs_t dqs_c en out vdd vddq vss

* bias
* The diode is fed from a grounded-gate 1-fin PMOS, not a resistor, so the tail current
* follows the transistor corner alone. A resistor feed lost a quarter of it at R +15%.
Nbias_src bias vss vddq vddq pmos_rvt l=20n nfin=1
Nbias bias bias vss vss nmos_rvt l=20n nfin=2
* tail 14 fins, 7 to 1 from the diode: the block draws 120 to 284 uA at idle over the corners
Ntail tail bias vss vss nmos_rvt l=20n nfin=14
Cbias bias vss {0.15f*cscale*wire}
Ctail tail vss {0.15f*cscale*wire}

* input pair on vddq
* 8 fins a side: equal halves put the output edges where the pads cross, so the idle
* sink alone sets the idle-low offset
Ninput_c mirror dqs_c tail vss nmos_rvt l=20n nfin=8
Ninput_t amp dqs_t tail vss nmos_rvt l=20n nfin=8
* slvt mirror holds the drains near 0.4 V with both pins at VDDQ; 16 fins rather than 8
* halve its share of the mismatch offset
Nload_d mirror mirror vddq vddq pmos_slvt l=20n nfin=16
Nload_o amp mirror vddq vddq pmos_slvt l=20n nfin=16
Cmirror mirror vss {0.5f*cscale*wire}
Camp amp vss {0.5f*cscale*wire}

* idle sink
* Conducts only while both pins are high and quiet is up, and pulls the mirror side down,
* so amp and out stay low at idle. On a toggling strobe it still carried an eighth of the
* tail at the crossings and delayed rising edges against falling ones, so quiet takes it
* out of the toggling path. 4 fins a device: with the pair at 8:8 the sink alone holds
* every mismatch seed low.
Nidle_t mirror dqs_t idle_m vss nmos_rvt l=20n nfin=4
Nidle_c idle_m dqs_c idle_q vss nmos_rvt l=20n nfin=4
Nidle_q idle_q quiet vss vss nmos_rvt l=20n nfin=4
Cidle_m idle_m vss {0.15f*cscale*wire}
Cidle_q idle_q vss {0.15f*cscale*wire}

* leg detectors
* 3-fin p over 1-fin n raises the trip point above the pads' crossing level, so at a
* crossing both legs already read low
Nlow_t_n low_t dqs_t vss vss nmos_rvt l=20n nfin=1
Nlow_t_p low_t dqs_t vdd vdd pmos_rvt l=20n nfin=3
Nlow_c_n low_c dqs_c vss vss nmos_rvt l=20n nfin=1
Nlow_c_p low_c dqs_c vdd vdd pmos_rvt l=20n nfin=3
Clow_t low_t vss {0.15f*cscale*wire}
Clow_c low_c vss {0.15f*cscale*wire}

* quiet
* NOR of the leg detectors: up once both legs have stayed high, as at idle. The 1-fin
* series pull-up charges Cquiet in about 100 ps, so the short spans where both legs sit
* above the trip point on a toggling strobe leave the sink off. 2-fin pull-downs drop it
* within a few ps of the first low leg.
Nquiet_na quiet low_t vss vss nmos_rvt l=20n nfin=2
Nquiet_nb quiet low_c vss vss nmos_rvt l=20n nfin=2
Nquiet_pa quiet_pm low_t vdd vdd pmos_rvt l=20n nfin=1
Nquiet_pb quiet low_c quiet_pm vdd pmos_rvt l=20n nfin=1
Cquiet quiet vss {3f*cscale}
Cquiet_wire quiet vss {0.15f*cscale*wire}
Cquiet_pm quiet_pm vss {0.15f*cscale*wire}

* latch clock, 1 fin: two latch gates only
Nclock_n amp_b amp vss vss nmos_rvt l=20n nfin=1
Nclock_p amp_b amp vdd vdd pmos_rvt l=20n nfin=1
Camp_b amp_b vss {0.15f*cscale*wire}

* enable latch
* Transparent while the strobe is low (amp high), so en only takes effect between pulses
* and never cuts one short. gate_b is the inverted, latched enable.
Nlatch_pa latch_pm en vdd vdd pmos_rvt l=20n nfin=1
Nlatch_pb gate_b amp_b latch_pm vdd pmos_rvt l=20n nfin=1
Nlatch_na latch_nm en vss vss nmos_rvt l=20n nfin=1
Nlatch_nb gate_b amp latch_nm vss nmos_rvt l=20n nfin=1
Nhold_n gate gate_b vss vss nmos_rvt l=20n nfin=1
Nhold_p gate gate_b vdd vdd pmos_rvt l=20n nfin=1
Nhold_pa hold_pm gate vdd vdd pmos_rvt l=20n nfin=1
Nhold_pb gate_b amp hold_pm vdd pmos_rvt l=20n nfin=1
Nhold_na hold_nm gate vss vss nmos_rvt l=20n nfin=1
Nhold_nb gate_b amp_b hold_nm vss nmos_rvt l=20n nfin=1
Clatch_pm latch_pm vss {0.15f*cscale*wire}
Clatch_nm latch_nm vss {0.15f*cscale*wire}
Cgate_b gate_b vss {0.5f*cscale*wire}
Cgate gate vss {0.15f*cscale*wire}
Chold_pm hold_pm vss {0.15f*cscale*wire}
Chold_nm hold_nm vss {0.15f*cscale*wire}

* output nor
* amp swings rail to rail on a toggling strobe and drives the nor directly, so no restoring
* inverter sits in the strobe path. 3 fins n, 9-fin p stack: drives the strobe_mux's
* delay_stage-sized nand with rise and fall within 1.4 ps.
Nout_na out amp vss vss nmos_rvt l=20n nfin=3
Nout_nb out gate_b vss vss nmos_rvt l=20n nfin=3
Nout_pa out_pm gate_b vdd vdd pmos_rvt l=20n nfin=9
Nout_pb out amp out_pm vdd pmos_rvt l=20n nfin=9
Cout_pm out_pm vss {0.5f*cscale*wire}
Cout out vss {0.5f*cscale*wire}
.ends
