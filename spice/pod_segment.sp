* pod_segment: one 240 ohm POD segment, ZQ-trimmed pull-up and pull-down
.subckt pod_segment pu_b pd zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu_b0 zq_pu_b1 zq_pu_b2 zq_pu_b3 zq_pu_b4 zq_pu_b5 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd_b0 zq_pd_b1 zq_pd_b2 zq_pd_b3 zq_pd_b4 zq_pd_b5 pad vdd vddq vss

* data inverters
* 4 NMOS fins, 1 PMOS fin: the pull-up turns off early and on late, so it barely
* overlaps the pull-down
Npu_n pu pu_b vss vss nmos_rvt l=20n nfin=4
Npu_p pu pu_b vddq vddq pmos_rvt l=20n nfin=1
* 4 PMOS fins, 2 NMOS fins: the pull-down turn-on starts early, because its base leg then turns
* on slowly, so the pad fall delay matches the rise
Npd_n pd_b pd vss vss nmos_rvt l=20n nfin=2
Npd_p pd_b pd vdd vdd pmos_rvt l=20n nfin=4

* Every leg is a unit of 2 fins and its own resistor, scaled by its weight, so conductance
* is linear in code. The base leg of 33 units puts code 0 at 0.55 of 1/240 S at tt. Each leg
* gate is driven by its own inverter through a gate that the code bit opens, and a keeper
* holds a disabled leg off. The leg inverters turn legs on slowly, which sets the pad slew.
* Pull-down code bit 5 is set only where the devices are slow (code 40 at ss, 27 at tt and
* 17 at ff). It also opens a second gate drive on the pull-down base leg and drives the weight-32
* leg harder, so the pad fall stays within 25 to 40 ps from ff to ss.

* pull-up legs
* unit: 2 fins and 9.76 kohm, 14.3 kohm at 0.5 VDDQ with 68% in the resistor
* base leg, 33 units, gate always open
* 1+1 NMOS fins turn it on over about 130 ps, 4+4 PMOS fins turn it off in 40 ps
Nxub_n xub pu vss vss nmos_rvt l=20n nfin=1
Nxub_p xub pu vddq vddq pmos_rvt l=20n nfin=4
Ntub_n xub vddq gub vss nmos_rvt l=20n nfin=1
Ntub_p xub vss gub vddq pmos_rvt l=20n nfin=4
Nlub dub gub vddq vddq pmos_rvt l=20n nfin=6 m=11
Rlub dub pad {9760/33*rscale}
* weight 32, sized as the base leg
Nxu5_n xu5 pu vss vss nmos_rvt l=20n nfin=1
Nxu5_p xu5 pu vddq vddq pmos_rvt l=20n nfin=4
Ntu5_n xu5 zq_pu5 gu5 vss nmos_rvt l=20n nfin=1
Ntu5_p xu5 zq_pu_b5 gu5 vddq pmos_rvt l=20n nfin=4
Nku5 gu5 zq_pu5 vddq vddq pmos_rvt l=20n nfin=1
Nlu5 du5 gu5 vddq vddq pmos_rvt l=20n nfin=8 m=8
Rlu5 du5 pad {9760/32*rscale}
* weight 16, half the base leg turn-off drive
Nxu4_n xu4 pu vss vss nmos_rvt l=20n nfin=1
Nxu4_p xu4 pu vddq vddq pmos_rvt l=20n nfin=2
Ntu4_n xu4 zq_pu4 gu4 vss nmos_rvt l=20n nfin=1
Ntu4_p xu4 zq_pu_b4 gu4 vddq pmos_rvt l=20n nfin=2
Nku4 gu4 zq_pu4 vddq vddq pmos_rvt l=20n nfin=1
Nlu4 du4 gu4 vddq vddq pmos_rvt l=20n nfin=8 m=4
Rlu4 du4 pad {9760/16*rscale}
* weights 8 to 1: minimum drive, these legs switch early and carry little
Nxu3_n xu3 pu vss vss nmos_rvt l=20n nfin=1
Nxu3_p xu3 pu vddq vddq pmos_rvt l=20n nfin=1
Ntu3_n xu3 zq_pu3 gu3 vss nmos_rvt l=20n nfin=1
Ntu3_p xu3 zq_pu_b3 gu3 vddq pmos_rvt l=20n nfin=1
Nku3 gu3 zq_pu3 vddq vddq pmos_rvt l=20n nfin=1
Nlu3 du3 gu3 vddq vddq pmos_rvt l=20n nfin=8 m=2
Rlu3 du3 pad {9760/8*rscale}
Nxu2_n xu2 pu vss vss nmos_rvt l=20n nfin=1
Nxu2_p xu2 pu vddq vddq pmos_rvt l=20n nfin=1
Ntu2_n xu2 zq_pu2 gu2 vss nmos_rvt l=20n nfin=1
Ntu2_p xu2 zq_pu_b2 gu2 vddq pmos_rvt l=20n nfin=1
Nku2 gu2 zq_pu2 vddq vddq pmos_rvt l=20n nfin=1
Nlu2 du2 gu2 vddq vddq pmos_rvt l=20n nfin=8
Rlu2 du2 pad {9760/4*rscale}
Nxu1_n xu1 pu vss vss nmos_rvt l=20n nfin=1
Nxu1_p xu1 pu vddq vddq pmos_rvt l=20n nfin=1
Ntu1_n xu1 zq_pu1 gu1 vss nmos_rvt l=20n nfin=1
Ntu1_p xu1 zq_pu_b1 gu1 vddq pmos_rvt l=20n nfin=1
Nku1 gu1 zq_pu1 vddq vddq pmos_rvt l=20n nfin=1
Nlu1 du1 gu1 vddq vddq pmos_rvt l=20n nfin=4
Rlu1 du1 pad {9760/2*rscale}
Nxu0_n xu0 pu vss vss nmos_rvt l=20n nfin=1
Nxu0_p xu0 pu vddq vddq pmos_rvt l=20n nfin=1
Ntu0_n xu0 zq_pu0 gu0 vss nmos_rvt l=20n nfin=1
Ntu0_p xu0 zq_pu_b0 gu0 vddq pmos_rvt l=20n nfin=1
Nku0 gu0 zq_pu0 vddq vddq pmos_rvt l=20n nfin=1
Nlu0 du0 gu0 vddq vddq pmos_rvt l=20n nfin=2
Rlu0 du0 pad {9760*rscale}

* pull-down legs
* unit: 2 fins and 11.22 kohm, 14.3 kohm at 0.5 VDDQ with 78% in the resistor
* base leg, 33 units, gate always open
* 2+4 stacked and 2 PMOS fins turn it on, 1+1 NMOS fins turn it off, because on POD the pad
* edge in either direction follows the pull-down
Nxdb_n xdb pd_b vss vss nmos_rvt l=20n nfin=1
Nxdb_pa xdb_s pd_b vdd vdd pmos_rvt l=20n nfin=2
Nxdb_pb xdb pd_b xdb_s vdd pmos_rvt l=20n nfin=4
Ntdb_n xdb vdd gdb vss nmos_rvt l=20n nfin=1
Ntdb_p xdb vss gdb vdd pmos_rvt l=20n nfin=2
* slew boost with bit 5: 2+2 PMOS fins about double the turn-on drive, 1+1 NMOS fins add to
* the turn-off so the rise delay keeps pace with the faster fall
Nbdb_pa sdb_p zq_pd_b5 vdd vdd pmos_rvt l=20n nfin=2
Nbdb_pb gdb pd_b sdb_p vdd pmos_rvt l=20n nfin=2
Nbdb_na gdb pd_b sdb_n vss nmos_rvt l=20n nfin=1
Nbdb_nb sdb_n zq_pd5 vss vss nmos_rvt l=20n nfin=1
Nldb ddb gdb vss vss nmos_rvt l=20n nfin=6 m=11
Rldb ddb pad {11220/33*rscale}
* weight 32, on only at slow codes: 3+3 PMOS and 2+2 NMOS fins, faster than the base leg
Nxd5_n xd5 pd_b vss vss nmos_rvt l=20n nfin=2
Nxd5_p xd5 pd_b vdd vdd pmos_rvt l=20n nfin=3
Ntd5_n xd5 zq_pd5 gd5 vss nmos_rvt l=20n nfin=2
Ntd5_p xd5 zq_pd_b5 gd5 vdd pmos_rvt l=20n nfin=3
Nkd5 gd5 zq_pd_b5 vss vss nmos_rvt l=20n nfin=1
Nld5 dd5 gd5 vss vss nmos_rvt l=20n nfin=8 m=8
Rld5 dd5 pad {11220/32*rscale}
* weights 16 to 1: minimum drive
Nxd4_n xd4 pd_b vss vss nmos_rvt l=20n nfin=1
Nxd4_p xd4 pd_b vdd vdd pmos_rvt l=20n nfin=1
Ntd4_n xd4 zq_pd4 gd4 vss nmos_rvt l=20n nfin=1
Ntd4_p xd4 zq_pd_b4 gd4 vdd pmos_rvt l=20n nfin=1
Nkd4 gd4 zq_pd_b4 vss vss nmos_rvt l=20n nfin=1
Nld4 dd4 gd4 vss vss nmos_rvt l=20n nfin=8 m=4
Rld4 dd4 pad {11220/16*rscale}
Nxd3_n xd3 pd_b vss vss nmos_rvt l=20n nfin=1
Nxd3_p xd3 pd_b vdd vdd pmos_rvt l=20n nfin=1
Ntd3_n xd3 zq_pd3 gd3 vss nmos_rvt l=20n nfin=1
Ntd3_p xd3 zq_pd_b3 gd3 vdd pmos_rvt l=20n nfin=1
Nkd3 gd3 zq_pd_b3 vss vss nmos_rvt l=20n nfin=1
Nld3 dd3 gd3 vss vss nmos_rvt l=20n nfin=8 m=2
Rld3 dd3 pad {11220/8*rscale}
Nxd2_n xd2 pd_b vss vss nmos_rvt l=20n nfin=1
Nxd2_p xd2 pd_b vdd vdd pmos_rvt l=20n nfin=1
Ntd2_n xd2 zq_pd2 gd2 vss nmos_rvt l=20n nfin=1
Ntd2_p xd2 zq_pd_b2 gd2 vdd pmos_rvt l=20n nfin=1
Nkd2 gd2 zq_pd_b2 vss vss nmos_rvt l=20n nfin=1
Nld2 dd2 gd2 vss vss nmos_rvt l=20n nfin=8
Rld2 dd2 pad {11220/4*rscale}
Nxd1_n xd1 pd_b vss vss nmos_rvt l=20n nfin=1
Nxd1_p xd1 pd_b vdd vdd pmos_rvt l=20n nfin=1
Ntd1_n xd1 zq_pd1 gd1 vss nmos_rvt l=20n nfin=1
Ntd1_p xd1 zq_pd_b1 gd1 vdd pmos_rvt l=20n nfin=1
Nkd1 gd1 zq_pd_b1 vss vss nmos_rvt l=20n nfin=1
Nld1 dd1 gd1 vss vss nmos_rvt l=20n nfin=4
Rld1 dd1 pad {11220/2*rscale}
Nxd0_n xd0 pd_b vss vss nmos_rvt l=20n nfin=1
Nxd0_p xd0 pd_b vdd vdd pmos_rvt l=20n nfin=1
Ntd0_n xd0 zq_pd0 gd0 vss nmos_rvt l=20n nfin=1
Ntd0_p xd0 zq_pd_b0 gd0 vdd pmos_rvt l=20n nfin=1
Nkd0 gd0 zq_pd_b0 vss vss nmos_rvt l=20n nfin=1
Nld0 dd0 gd0 vss vss nmos_rvt l=20n nfin=2
Rld0 dd0 pad {11220*rscale}

* wire load
Cw_pu pu vss {0.15f*cscale*wire}
Cw_pd_b pd_b vss {0.15f*cscale*wire}
Cw_xub xub vss {0.15f*cscale*wire}
Cw_gub gub vss {0.15f*cscale*wire}
Cw_dub dub vss {0.15f*cscale*wire}
Cw_xu5 xu5 vss {0.15f*cscale*wire}
Cw_gu5 gu5 vss {0.15f*cscale*wire}
Cw_du5 du5 vss {0.15f*cscale*wire}
Cw_xu4 xu4 vss {0.15f*cscale*wire}
Cw_gu4 gu4 vss {0.15f*cscale*wire}
Cw_du4 du4 vss {0.15f*cscale*wire}
Cw_xu3 xu3 vss {0.15f*cscale*wire}
Cw_gu3 gu3 vss {0.15f*cscale*wire}
Cw_du3 du3 vss {0.15f*cscale*wire}
Cw_xu2 xu2 vss {0.15f*cscale*wire}
Cw_gu2 gu2 vss {0.15f*cscale*wire}
Cw_du2 du2 vss {0.15f*cscale*wire}
Cw_xu1 xu1 vss {0.15f*cscale*wire}
Cw_gu1 gu1 vss {0.15f*cscale*wire}
Cw_du1 du1 vss {0.15f*cscale*wire}
Cw_xu0 xu0 vss {0.15f*cscale*wire}
Cw_gu0 gu0 vss {0.15f*cscale*wire}
Cw_du0 du0 vss {0.15f*cscale*wire}
Cw_xdb xdb vss {0.15f*cscale*wire}
Cw_xdb_s xdb_s vss {0.15f*cscale*wire}
Cw_sdb_p sdb_p vss {0.15f*cscale*wire}
Cw_sdb_n sdb_n vss {0.15f*cscale*wire}
Cw_gdb gdb vss {0.15f*cscale*wire}
Cw_ddb ddb vss {0.15f*cscale*wire}
Cw_xd5 xd5 vss {0.15f*cscale*wire}
Cw_gd5 gd5 vss {0.15f*cscale*wire}
Cw_dd5 dd5 vss {0.15f*cscale*wire}
Cw_xd4 xd4 vss {0.15f*cscale*wire}
Cw_gd4 gd4 vss {0.15f*cscale*wire}
Cw_dd4 dd4 vss {0.15f*cscale*wire}
Cw_xd3 xd3 vss {0.15f*cscale*wire}
Cw_gd3 gd3 vss {0.15f*cscale*wire}
Cw_dd3 dd3 vss {0.15f*cscale*wire}
Cw_xd2 xd2 vss {0.15f*cscale*wire}
Cw_gd2 gd2 vss {0.15f*cscale*wire}
Cw_dd2 dd2 vss {0.15f*cscale*wire}
Cw_xd1 xd1 vss {0.15f*cscale*wire}
Cw_gd1 gd1 vss {0.15f*cscale*wire}
Cw_dd1 dd1 vss {0.15f*cscale*wire}
Cw_xd0 xd0 vss {0.15f*cscale*wire}
Cw_gd0 gd0 vss {0.15f*cscale*wire}
Cw_dd0 dd0 vss {0.15f*cscale*wire}
.ends
