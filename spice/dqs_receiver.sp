* DQS receiver with idle-low offset and glitch-free gate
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
* 8 fins on dqs_c against 7 on dqs_t leave a small built-in offset toward low; a wider
* ratio also shifts the crossings of a toggling strobe and costs duty cycle
Ninput_c mirror dqs_c tail vss nmos_rvt l=20n nfin=8
Ninput_t amp dqs_t tail vss nmos_rvt l=20n nfin=7
* slvt mirror holds the drains near 0.4 V with both pins at VDDQ; 16 fins rather than 8
* halve its share of the mismatch offset
Nload_d mirror mirror vddq vddq pmos_slvt l=20n nfin=16
Nload_o amp mirror vddq vddq pmos_slvt l=20n nfin=16
Cmirror mirror vss {0.5f*cscale*wire}
Camp amp vss {0.5f*cscale*wire}

* idle sink
* Conducts only while both pins are high, as at idle, and pulls the mirror side down, so
* amp and out stay low. At the 0.44 V crossing of a toggling strobe it is nearly off.
* 2 fins: without the sink two of 16 mismatch seeds read high at tt
Nidle_t mirror dqs_t idle_m vss nmos_rvt l=20n nfin=2
Nidle_c idle_m dqs_c vss vss nmos_rvt l=20n nfin=2
Cidle_m idle_m vss {0.15f*cscale*wire}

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
