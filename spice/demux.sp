* demux: 1:2 read demux behind one slicer, strobe divided by two
.subckt demux in strobe rstb q0 q1 clkdiv vdd vss

* inverted strobe
* 6 fins: clocks f1 and f2, 8+8 gate fins
Nsb_n sb strobe vss vss nmos_rvt l=20n nfin=6
Nsb_p sb strobe vdd vdd pmos_rvt l=20n nfin=6

* decisions on the falling strobe edge
* f1 and f2 run free, so the first pair after reset holds two real decisions
Xf1 in sb vdd f1 vdd vss flop
Xf2 f1 sb vdd f2 vdd vss flop

* divide by two, held in reset while the strobe is gated
Xdiv divb strobe rstb div vdd vss flop
* 3 fins: toggle feedback and the clkdiv buffer
Ndb_n divb div vss vss nmos_rvt l=20n nfin=3
Ndb_p divb div vdd vdd pmos_rvt l=20n nfin=3
* 8 fins: two flop clocks and the FIFO write clock
Nck_n clkdiv divb vss vss nmos_rvt l=20n nfin=8
Nck_p clkdiv divb vdd vdd pmos_rvt l=20n nfin=8

* pair capture, older in q0
Xq0 f2 clkdiv rstb q0 vdd vss flop
Xq1 f1 clkdiv rstb q1 vdd vss flop

* wire load
Cw_in in vss {0.5f*cscale*wire}
Cw_strobe strobe vss {0.5f*cscale*wire}
Cw_sb sb vss {0.5f*cscale*wire}
Cw_f1 f1 vss {0.5f*cscale*wire}
Cw_f2 f2 vss {0.5f*cscale*wire}
Cw_div div vss {0.5f*cscale*wire}
Cw_divb divb vss {0.5f*cscale*wire}
Cw_clkdiv clkdiv vss {0.5f*cscale*wire}
Cw_q0 q0 vss {0.5f*cscale*wire}
Cw_q1 q1 vss {0.5f*cscale*wire}
.ends
