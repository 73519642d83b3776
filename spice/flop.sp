* flop: TG master-slave flip-flop, rising edge, async active-low reset
.subckt flop d clk rstb q vdd vss

* local clock pair
* 4 fins: sharp edges on four TG pairs, so the sampling instant is tight
Nckb_n clkb clk vss vss nmos_rvt l=20n nfin=4
Nckb_p clkb clk vdd vdd pmos_rvt l=20n nfin=4
Ncki_n clki clkb vss vss nmos_rvt l=20n nfin=4
Ncki_p clki clkb vdd vdd pmos_rvt l=20n nfin=4

* master input gate
* 2 fins: a follows d within the setup time
Ntg1_n d clkb a vss nmos_rvt l=20n nfin=2
Ntg1_p d clki a vdd pmos_rvt l=20n nfin=2

* master NAND, b high in reset
* 3 fins in the stack against 3 PMOS fins: trip point set so rising and falling d share one threshold
Nmf_n1 b a mfs vss nmos_rvt l=20n nfin=3
Nmf_n2 mfs rstb vss vss nmos_rvt l=20n nfin=3
Nmf_p1 b a vdd vdd pmos_rvt l=20n nfin=3
* 1 fin: reset only
Nmf_p2 b rstb vdd vdd pmos_rvt l=20n nfin=1

* master keeper
* 2 fins: clocked, so it never fights d, and it sets the regeneration time
Nmk_n fa b vss vss nmos_rvt l=20n nfin=2
Nmk_p fa b vdd vdd pmos_rvt l=20n nfin=2
Ntg2_n fa clki a vss nmos_rvt l=20n nfin=2
Ntg2_p fa clkb a vdd pmos_rvt l=20n nfin=2

* slave input gate
* 3 fins: sets clock-to-q
Ntg3_n b clki c vss nmos_rvt l=20n nfin=3
Ntg3_p b clkb c vdd pmos_rvt l=20n nfin=3

* output inverter
* 4 fins: drives the next flop and a few fF of wire
Nsf_n q c vss vss nmos_rvt l=20n nfin=4
Nsf_p q c vdd vdd pmos_rvt l=20n nfin=4

* slave keeper
* 1 fin: weak, the slave input and the reset override it
Nsk_n fc q vss vss nmos_rvt l=20n nfin=1
Nsk_p fc q vdd vdd pmos_rvt l=20n nfin=1
Ntg4_n fc clkb c vss nmos_rvt l=20n nfin=1
Ntg4_p fc clki c vdd pmos_rvt l=20n nfin=1

* slave reset, c high
* 2 fins: beats the keeper at once with the clock stopped low
Nsr c rstb vdd vdd pmos_rvt l=20n nfin=2

* wire load
Cw_clkb clkb vss {0.15f*cscale*wire}
Cw_clki clki vss {0.15f*cscale*wire}
Cw_a a vss {0.15f*cscale*wire}
Cw_b b vss {0.15f*cscale*wire}
Cw_mfs mfs vss {0.15f*cscale*wire}
Cw_fa fa vss {0.15f*cscale*wire}
Cw_c c vss {0.15f*cscale*wire}
Cw_fc fc vss {0.15f*cscale*wire}
Cw_q q vss {0.15f*cscale*wire}
.ends
