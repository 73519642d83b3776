* slave_tap_mux: even and odd 16:1 tap selection for the 32-stage slave line
.subckt slave_tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 even odd vdd vss

* The odd mux passes tap c or c+1, whichever is odd, and the even mux the even one, 30 at
* most. The pair is always (c, c+1), so a code step changes only the tap under zero weight.

* coarse complements
* 2 fins throughout the decode: static, settles within 200 ps at ss after a code change
Ncinv0n coarse0b coarse0 vss vss nmos_rvt l=20n nfin=2
Ncinv0p coarse0b coarse0 vdd vdd pmos_rvt l=20n nfin=2
Ncinv1n coarse1b coarse1 vss vss nmos_rvt l=20n nfin=2
Ncinv1p coarse1b coarse1 vdd vdd pmos_rvt l=20n nfin=2
Ncinv2n coarse2b coarse2 vss vss nmos_rvt l=20n nfin=2
Ncinv2p coarse2b coarse2 vdd vdd pmos_rvt l=20n nfin=2
Ncinv3n coarse3b coarse3 vss vss nmos_rvt l=20n nfin=2
Ncinv3p coarse3b coarse3 vdd vdd pmos_rvt l=20n nfin=2
Ncinv4n coarse4b coarse4 vss vss nmos_rvt l=20n nfin=2
Ncinv4p coarse4b coarse4 vdd vdd pmos_rvt l=20n nfin=2
Ncinv5n coarse5b coarse5 vss vss nmos_rvt l=20n nfin=2
Ncinv5p coarse5b coarse5 vdd vdd pmos_rvt l=20n nfin=2

* clamp codes above 31
* Any code with coarse5 set reads as coarse 31, so coarse5b alone is the clamp enable.
Nb0n0 b0 coarse0b b0_s0 vss nmos_rvt l=20n nfin=2
Nb0n1 b0_s0 coarse5b vss vss nmos_rvt l=20n nfin=2
Nb0p0 b0 coarse0b vdd vdd pmos_rvt l=20n nfin=2
Nb0p1 b0 coarse5b vdd vdd pmos_rvt l=20n nfin=2
Nb1n0 b1 coarse1b b1_s0 vss nmos_rvt l=20n nfin=2
Nb1n1 b1_s0 coarse5b vss vss nmos_rvt l=20n nfin=2
Nb1p0 b1 coarse1b vdd vdd pmos_rvt l=20n nfin=2
Nb1p1 b1 coarse5b vdd vdd pmos_rvt l=20n nfin=2
Nb2n0 b2 coarse2b b2_s0 vss nmos_rvt l=20n nfin=2
Nb2n1 b2_s0 coarse5b vss vss nmos_rvt l=20n nfin=2
Nb2p0 b2 coarse2b vdd vdd pmos_rvt l=20n nfin=2
Nb2p1 b2 coarse5b vdd vdd pmos_rvt l=20n nfin=2
Nb3n0 b3 coarse3b b3_s0 vss nmos_rvt l=20n nfin=2
Nb3n1 b3_s0 coarse5b vss vss nmos_rvt l=20n nfin=2
Nb3p0 b3 coarse3b vdd vdd pmos_rvt l=20n nfin=2
Nb3p1 b3 coarse5b vdd vdd pmos_rvt l=20n nfin=2
Nb4n0 b4 coarse4b b4_s0 vss nmos_rvt l=20n nfin=2
Nb4n1 b4_s0 coarse5b vss vss nmos_rvt l=20n nfin=2
Nb4p0 b4 coarse4b vdd vdd pmos_rvt l=20n nfin=2
Nb4p1 b4 coarse5b vdd vdd pmos_rvt l=20n nfin=2
Nbinv1n b1b b1 vss vss nmos_rvt l=20n nfin=2
Nbinv1p b1b b1 vdd vdd pmos_rvt l=20n nfin=2
Nbinv2n b2b b2 vss vss nmos_rvt l=20n nfin=2
Nbinv2p b2b b2 vdd vdd pmos_rvt l=20n nfin=2
Nbinv3n b3b b3 vss vss nmos_rvt l=20n nfin=2
Nbinv3p b3b b3 vdd vdd pmos_rvt l=20n nfin=2
Nbinv4n b4b b4 vss vss nmos_rvt l=20n nfin=2
Nbinv4p b4b b4 vdd vdd pmos_rvt l=20n nfin=2

* odd selects, j = b[4:1]
Nloo0p0 lo_odd0 b2 loo0_s0 vdd pmos_rvt l=20n nfin=2
Nloo0p1 loo0_s0 b1 vdd vdd pmos_rvt l=20n nfin=2
Nloo0n0 lo_odd0 b2 vss vss nmos_rvt l=20n nfin=2
Nloo0n1 lo_odd0 b1 vss vss nmos_rvt l=20n nfin=2
Nlooinv0n lo_oddb0 lo_odd0 vss vss nmos_rvt l=20n nfin=2
Nlooinv0p lo_oddb0 lo_odd0 vdd vdd pmos_rvt l=20n nfin=2
Nloo1p0 lo_odd1 b2 loo1_s0 vdd pmos_rvt l=20n nfin=2
Nloo1p1 loo1_s0 b1b vdd vdd pmos_rvt l=20n nfin=2
Nloo1n0 lo_odd1 b2 vss vss nmos_rvt l=20n nfin=2
Nloo1n1 lo_odd1 b1b vss vss nmos_rvt l=20n nfin=2
Nlooinv1n lo_oddb1 lo_odd1 vss vss nmos_rvt l=20n nfin=2
Nlooinv1p lo_oddb1 lo_odd1 vdd vdd pmos_rvt l=20n nfin=2
Nloo2p0 lo_odd2 b2b loo2_s0 vdd pmos_rvt l=20n nfin=2
Nloo2p1 loo2_s0 b1 vdd vdd pmos_rvt l=20n nfin=2
Nloo2n0 lo_odd2 b2b vss vss nmos_rvt l=20n nfin=2
Nloo2n1 lo_odd2 b1 vss vss nmos_rvt l=20n nfin=2
Nlooinv2n lo_oddb2 lo_odd2 vss vss nmos_rvt l=20n nfin=2
Nlooinv2p lo_oddb2 lo_odd2 vdd vdd pmos_rvt l=20n nfin=2
Nloo3p0 lo_odd3 b2b loo3_s0 vdd pmos_rvt l=20n nfin=2
Nloo3p1 loo3_s0 b1b vdd vdd pmos_rvt l=20n nfin=2
Nloo3n0 lo_odd3 b2b vss vss nmos_rvt l=20n nfin=2
Nloo3n1 lo_odd3 b1b vss vss nmos_rvt l=20n nfin=2
Nlooinv3n lo_oddb3 lo_odd3 vss vss nmos_rvt l=20n nfin=2
Nlooinv3p lo_oddb3 lo_odd3 vdd vdd pmos_rvt l=20n nfin=2
Nhio0p0 hi_odd0 b4 hio0_s0 vdd pmos_rvt l=20n nfin=2
Nhio0p1 hio0_s0 b3 vdd vdd pmos_rvt l=20n nfin=2
Nhio0n0 hi_odd0 b4 vss vss nmos_rvt l=20n nfin=2
Nhio0n1 hi_odd0 b3 vss vss nmos_rvt l=20n nfin=2
Nhioinv0n hi_oddb0 hi_odd0 vss vss nmos_rvt l=20n nfin=2
Nhioinv0p hi_oddb0 hi_odd0 vdd vdd pmos_rvt l=20n nfin=2
Nhio1p0 hi_odd1 b4 hio1_s0 vdd pmos_rvt l=20n nfin=2
Nhio1p1 hio1_s0 b3b vdd vdd pmos_rvt l=20n nfin=2
Nhio1n0 hi_odd1 b4 vss vss nmos_rvt l=20n nfin=2
Nhio1n1 hi_odd1 b3b vss vss nmos_rvt l=20n nfin=2
Nhioinv1n hi_oddb1 hi_odd1 vss vss nmos_rvt l=20n nfin=2
Nhioinv1p hi_oddb1 hi_odd1 vdd vdd pmos_rvt l=20n nfin=2
Nhio2p0 hi_odd2 b4b hio2_s0 vdd pmos_rvt l=20n nfin=2
Nhio2p1 hio2_s0 b3 vdd vdd pmos_rvt l=20n nfin=2
Nhio2n0 hi_odd2 b4b vss vss nmos_rvt l=20n nfin=2
Nhio2n1 hi_odd2 b3 vss vss nmos_rvt l=20n nfin=2
Nhioinv2n hi_oddb2 hi_odd2 vss vss nmos_rvt l=20n nfin=2
Nhioinv2p hi_oddb2 hi_odd2 vdd vdd pmos_rvt l=20n nfin=2
Nhio3p0 hi_odd3 b4b hio3_s0 vdd pmos_rvt l=20n nfin=2
Nhio3p1 hio3_s0 b3b vdd vdd pmos_rvt l=20n nfin=2
Nhio3n0 hi_odd3 b4b vss vss nmos_rvt l=20n nfin=2
Nhio3n1 hi_odd3 b3b vss vss nmos_rvt l=20n nfin=2
Nhioinv3n hi_oddb3 hi_odd3 vss vss nmos_rvt l=20n nfin=2
Nhioinv3p hi_oddb3 hi_odd3 vdd vdd pmos_rvt l=20n nfin=2

* even selects, j + 1 for an odd code
* At 31 the increment is held off because tap 30 is already the top even tap.
Ntopn0 topb b4 top_s0 vss nmos_rvt l=20n nfin=2
Ntopn1 top_s0 b3 top_s1 vss nmos_rvt l=20n nfin=2
Ntopn2 top_s1 b2 top_s2 vss nmos_rvt l=20n nfin=2
Ntopn3 top_s2 b1 vss vss nmos_rvt l=20n nfin=2
Ntopp0 topb b4 vdd vdd pmos_rvt l=20n nfin=2
Ntopp1 topb b3 vdd vdd pmos_rvt l=20n nfin=2
Ntopp2 topb b2 vdd vdd pmos_rvt l=20n nfin=2
Ntopp3 topb b1 vdd vdd pmos_rvt l=20n nfin=2
Nincn0 incb b0 inc_s0 vss nmos_rvt l=20n nfin=2
Nincn1 inc_s0 topb vss vss nmos_rvt l=20n nfin=2
Nincp0 incb b0 vdd vdd pmos_rvt l=20n nfin=2
Nincp1 incb topb vdd vdd pmos_rvt l=20n nfin=2
Nincinvn inc incb vss vss nmos_rvt l=20n nfin=2
Nincinvp inc incb vdd vdd pmos_rvt l=20n nfin=2
Ncarryn0 carryb inc carry_s0 vss nmos_rvt l=20n nfin=2
Ncarryn1 carry_s0 lo_odd3 vss vss nmos_rvt l=20n nfin=2
Ncarryp0 carryb inc vdd vdd pmos_rvt l=20n nfin=2
Ncarryp1 carryb lo_odd3 vdd vdd pmos_rvt l=20n nfin=2
Ncarryinvn carry carryb vss vss nmos_rvt l=20n nfin=2
Ncarryinvp carry carryb vdd vdd pmos_rvt l=20n nfin=2
Nloe0na1 lo_evenb0 lo_odd0 loe0_sa vss nmos_rvt l=20n nfin=2
Nloe0na2 loe0_sa incb vss vss nmos_rvt l=20n nfin=2
Nloe0nb1 lo_evenb0 lo_odd3 loe0_sb vss nmos_rvt l=20n nfin=2
Nloe0nb2 loe0_sb inc vss vss nmos_rvt l=20n nfin=2
Nloe0pa1 loe0_sp lo_odd0 vdd vdd pmos_rvt l=20n nfin=2
Nloe0pa2 loe0_sp incb vdd vdd pmos_rvt l=20n nfin=2
Nloe0pb1 lo_evenb0 lo_odd3 loe0_sp vdd pmos_rvt l=20n nfin=2
Nloe0pb2 lo_evenb0 inc loe0_sp vdd pmos_rvt l=20n nfin=2
Nloeinv0n lo_even0 lo_evenb0 vss vss nmos_rvt l=20n nfin=2
Nloeinv0p lo_even0 lo_evenb0 vdd vdd pmos_rvt l=20n nfin=2
Nloe1na1 lo_evenb1 lo_odd1 loe1_sa vss nmos_rvt l=20n nfin=2
Nloe1na2 loe1_sa incb vss vss nmos_rvt l=20n nfin=2
Nloe1nb1 lo_evenb1 lo_odd0 loe1_sb vss nmos_rvt l=20n nfin=2
Nloe1nb2 loe1_sb inc vss vss nmos_rvt l=20n nfin=2
Nloe1pa1 loe1_sp lo_odd1 vdd vdd pmos_rvt l=20n nfin=2
Nloe1pa2 loe1_sp incb vdd vdd pmos_rvt l=20n nfin=2
Nloe1pb1 lo_evenb1 lo_odd0 loe1_sp vdd pmos_rvt l=20n nfin=2
Nloe1pb2 lo_evenb1 inc loe1_sp vdd pmos_rvt l=20n nfin=2
Nloeinv1n lo_even1 lo_evenb1 vss vss nmos_rvt l=20n nfin=2
Nloeinv1p lo_even1 lo_evenb1 vdd vdd pmos_rvt l=20n nfin=2
Nloe2na1 lo_evenb2 lo_odd2 loe2_sa vss nmos_rvt l=20n nfin=2
Nloe2na2 loe2_sa incb vss vss nmos_rvt l=20n nfin=2
Nloe2nb1 lo_evenb2 lo_odd1 loe2_sb vss nmos_rvt l=20n nfin=2
Nloe2nb2 loe2_sb inc vss vss nmos_rvt l=20n nfin=2
Nloe2pa1 loe2_sp lo_odd2 vdd vdd pmos_rvt l=20n nfin=2
Nloe2pa2 loe2_sp incb vdd vdd pmos_rvt l=20n nfin=2
Nloe2pb1 lo_evenb2 lo_odd1 loe2_sp vdd pmos_rvt l=20n nfin=2
Nloe2pb2 lo_evenb2 inc loe2_sp vdd pmos_rvt l=20n nfin=2
Nloeinv2n lo_even2 lo_evenb2 vss vss nmos_rvt l=20n nfin=2
Nloeinv2p lo_even2 lo_evenb2 vdd vdd pmos_rvt l=20n nfin=2
Nloe3na1 lo_evenb3 lo_odd3 loe3_sa vss nmos_rvt l=20n nfin=2
Nloe3na2 loe3_sa incb vss vss nmos_rvt l=20n nfin=2
Nloe3nb1 lo_evenb3 lo_odd2 loe3_sb vss nmos_rvt l=20n nfin=2
Nloe3nb2 loe3_sb inc vss vss nmos_rvt l=20n nfin=2
Nloe3pa1 loe3_sp lo_odd3 vdd vdd pmos_rvt l=20n nfin=2
Nloe3pa2 loe3_sp incb vdd vdd pmos_rvt l=20n nfin=2
Nloe3pb1 lo_evenb3 lo_odd2 loe3_sp vdd pmos_rvt l=20n nfin=2
Nloe3pb2 lo_evenb3 inc loe3_sp vdd pmos_rvt l=20n nfin=2
Nloeinv3n lo_even3 lo_evenb3 vss vss nmos_rvt l=20n nfin=2
Nloeinv3p lo_even3 lo_evenb3 vdd vdd pmos_rvt l=20n nfin=2
Nhie0n0 hi_evenb0 hi_odd0 hie0_s0 vss nmos_rvt l=20n nfin=2
Nhie0n1 hie0_s0 carryb vss vss nmos_rvt l=20n nfin=2
Nhie0p0 hi_evenb0 hi_odd0 vdd vdd pmos_rvt l=20n nfin=2
Nhie0p1 hi_evenb0 carryb vdd vdd pmos_rvt l=20n nfin=2
Nhieinv0n hi_even0 hi_evenb0 vss vss nmos_rvt l=20n nfin=2
Nhieinv0p hi_even0 hi_evenb0 vdd vdd pmos_rvt l=20n nfin=2
Nhie1na1 hi_evenb1 hi_odd1 hie1_sa vss nmos_rvt l=20n nfin=2
Nhie1na2 hie1_sa carryb vss vss nmos_rvt l=20n nfin=2
Nhie1nb1 hi_evenb1 hi_odd0 hie1_sb vss nmos_rvt l=20n nfin=2
Nhie1nb2 hie1_sb carry vss vss nmos_rvt l=20n nfin=2
Nhie1pa1 hie1_sp hi_odd1 vdd vdd pmos_rvt l=20n nfin=2
Nhie1pa2 hie1_sp carryb vdd vdd pmos_rvt l=20n nfin=2
Nhie1pb1 hi_evenb1 hi_odd0 hie1_sp vdd pmos_rvt l=20n nfin=2
Nhie1pb2 hi_evenb1 carry hie1_sp vdd pmos_rvt l=20n nfin=2
Nhieinv1n hi_even1 hi_evenb1 vss vss nmos_rvt l=20n nfin=2
Nhieinv1p hi_even1 hi_evenb1 vdd vdd pmos_rvt l=20n nfin=2
Nhie2na1 hi_evenb2 hi_odd2 hie2_sa vss nmos_rvt l=20n nfin=2
Nhie2na2 hie2_sa carryb vss vss nmos_rvt l=20n nfin=2
Nhie2nb1 hi_evenb2 hi_odd1 hie2_sb vss nmos_rvt l=20n nfin=2
Nhie2nb2 hie2_sb carry vss vss nmos_rvt l=20n nfin=2
Nhie2pa1 hie2_sp hi_odd2 vdd vdd pmos_rvt l=20n nfin=2
Nhie2pa2 hie2_sp carryb vdd vdd pmos_rvt l=20n nfin=2
Nhie2pb1 hi_evenb2 hi_odd1 hie2_sp vdd pmos_rvt l=20n nfin=2
Nhie2pb2 hi_evenb2 carry hie2_sp vdd pmos_rvt l=20n nfin=2
Nhieinv2n hi_even2 hi_evenb2 vss vss nmos_rvt l=20n nfin=2
Nhieinv2p hi_even2 hi_evenb2 vdd vdd pmos_rvt l=20n nfin=2
Nhie3na1 hi_evenb3 hi_odd3 hie3_sa vss nmos_rvt l=20n nfin=2
Nhie3na2 hie3_sa carryb vss vss nmos_rvt l=20n nfin=2
Nhie3nb1 hi_evenb3 hi_odd2 hie3_sb vss nmos_rvt l=20n nfin=2
Nhie3nb2 hie3_sb carry vss vss nmos_rvt l=20n nfin=2
Nhie3pa1 hie3_sp hi_odd3 vdd vdd pmos_rvt l=20n nfin=2
Nhie3pa2 hie3_sp carryb vdd vdd pmos_rvt l=20n nfin=2
Nhie3pb1 hi_evenb3 hi_odd2 hie3_sp vdd pmos_rvt l=20n nfin=2
Nhie3pb2 hi_evenb3 carry hie3_sp vdd pmos_rvt l=20n nfin=2
Nhieinv3n hi_even3 hi_evenb3 vss vss nmos_rvt l=20n nfin=2
Nhieinv3p hi_even3 hi_evenb3 vdd vdd pmos_rvt l=20n nfin=2

* even taps onto four group nodes, j mod 4
* A tap still reaches the mixer through two pass gates, as in tap_mux, but only four pass
* gates share a group node here against six there, so the group node is lighter.
* 4 fins: the tap buffer sees the master's load
Neven_tap0n even_group0 hi_even0 tap0 vss nmos_rvt l=20n nfin=4
Neven_tap0p even_group0 hi_evenb0 tap0 vdd pmos_rvt l=20n nfin=4
Neven_tap2n even_group1 hi_even0 tap2 vss nmos_rvt l=20n nfin=4
Neven_tap2p even_group1 hi_evenb0 tap2 vdd pmos_rvt l=20n nfin=4
Neven_tap4n even_group2 hi_even0 tap4 vss nmos_rvt l=20n nfin=4
Neven_tap4p even_group2 hi_evenb0 tap4 vdd pmos_rvt l=20n nfin=4
Neven_tap6n even_group3 hi_even0 tap6 vss nmos_rvt l=20n nfin=4
Neven_tap6p even_group3 hi_evenb0 tap6 vdd pmos_rvt l=20n nfin=4
Neven_tap8n even_group0 hi_even1 tap8 vss nmos_rvt l=20n nfin=4
Neven_tap8p even_group0 hi_evenb1 tap8 vdd pmos_rvt l=20n nfin=4
Neven_tap10n even_group1 hi_even1 tap10 vss nmos_rvt l=20n nfin=4
Neven_tap10p even_group1 hi_evenb1 tap10 vdd pmos_rvt l=20n nfin=4
Neven_tap12n even_group2 hi_even1 tap12 vss nmos_rvt l=20n nfin=4
Neven_tap12p even_group2 hi_evenb1 tap12 vdd pmos_rvt l=20n nfin=4
Neven_tap14n even_group3 hi_even1 tap14 vss nmos_rvt l=20n nfin=4
Neven_tap14p even_group3 hi_evenb1 tap14 vdd pmos_rvt l=20n nfin=4
Neven_tap16n even_group0 hi_even2 tap16 vss nmos_rvt l=20n nfin=4
Neven_tap16p even_group0 hi_evenb2 tap16 vdd pmos_rvt l=20n nfin=4
Neven_tap18n even_group1 hi_even2 tap18 vss nmos_rvt l=20n nfin=4
Neven_tap18p even_group1 hi_evenb2 tap18 vdd pmos_rvt l=20n nfin=4
Neven_tap20n even_group2 hi_even2 tap20 vss nmos_rvt l=20n nfin=4
Neven_tap20p even_group2 hi_evenb2 tap20 vdd pmos_rvt l=20n nfin=4
Neven_tap22n even_group3 hi_even2 tap22 vss nmos_rvt l=20n nfin=4
Neven_tap22p even_group3 hi_evenb2 tap22 vdd pmos_rvt l=20n nfin=4
Neven_tap24n even_group0 hi_even3 tap24 vss nmos_rvt l=20n nfin=4
Neven_tap24p even_group0 hi_evenb3 tap24 vdd pmos_rvt l=20n nfin=4
Neven_tap26n even_group1 hi_even3 tap26 vss nmos_rvt l=20n nfin=4
Neven_tap26p even_group1 hi_evenb3 tap26 vdd pmos_rvt l=20n nfin=4
Neven_tap28n even_group2 hi_even3 tap28 vss nmos_rvt l=20n nfin=4
Neven_tap28p even_group2 hi_evenb3 tap28 vdd pmos_rvt l=20n nfin=4
Neven_tap30n even_group3 hi_even3 tap30 vss nmos_rvt l=20n nfin=4
Neven_tap30p even_group3 hi_evenb3 tap30 vdd pmos_rvt l=20n nfin=4

* even groups onto the output
* 6 fins: the selected tap buffer drives the mixer through two pass gates
Neven_group0n even lo_even0 even_group0 vss nmos_rvt l=20n nfin=6
Neven_group0p even lo_evenb0 even_group0 vdd pmos_rvt l=20n nfin=6
Neven_group1n even lo_even1 even_group1 vss nmos_rvt l=20n nfin=6
Neven_group1p even lo_evenb1 even_group1 vdd pmos_rvt l=20n nfin=6
Neven_group2n even lo_even2 even_group2 vss nmos_rvt l=20n nfin=6
Neven_group2p even lo_evenb2 even_group2 vdd pmos_rvt l=20n nfin=6
Neven_group3n even lo_even3 even_group3 vss nmos_rvt l=20n nfin=6
Neven_group3p even lo_evenb3 even_group3 vdd pmos_rvt l=20n nfin=6

* odd taps onto four group nodes, j mod 4
* 4 fins: the tap buffer sees the master's load
Nodd_tap1n odd_group0 hi_odd0 tap1 vss nmos_rvt l=20n nfin=4
Nodd_tap1p odd_group0 hi_oddb0 tap1 vdd pmos_rvt l=20n nfin=4
Nodd_tap3n odd_group1 hi_odd0 tap3 vss nmos_rvt l=20n nfin=4
Nodd_tap3p odd_group1 hi_oddb0 tap3 vdd pmos_rvt l=20n nfin=4
Nodd_tap5n odd_group2 hi_odd0 tap5 vss nmos_rvt l=20n nfin=4
Nodd_tap5p odd_group2 hi_oddb0 tap5 vdd pmos_rvt l=20n nfin=4
Nodd_tap7n odd_group3 hi_odd0 tap7 vss nmos_rvt l=20n nfin=4
Nodd_tap7p odd_group3 hi_oddb0 tap7 vdd pmos_rvt l=20n nfin=4
Nodd_tap9n odd_group0 hi_odd1 tap9 vss nmos_rvt l=20n nfin=4
Nodd_tap9p odd_group0 hi_oddb1 tap9 vdd pmos_rvt l=20n nfin=4
Nodd_tap11n odd_group1 hi_odd1 tap11 vss nmos_rvt l=20n nfin=4
Nodd_tap11p odd_group1 hi_oddb1 tap11 vdd pmos_rvt l=20n nfin=4
Nodd_tap13n odd_group2 hi_odd1 tap13 vss nmos_rvt l=20n nfin=4
Nodd_tap13p odd_group2 hi_oddb1 tap13 vdd pmos_rvt l=20n nfin=4
Nodd_tap15n odd_group3 hi_odd1 tap15 vss nmos_rvt l=20n nfin=4
Nodd_tap15p odd_group3 hi_oddb1 tap15 vdd pmos_rvt l=20n nfin=4
Nodd_tap17n odd_group0 hi_odd2 tap17 vss nmos_rvt l=20n nfin=4
Nodd_tap17p odd_group0 hi_oddb2 tap17 vdd pmos_rvt l=20n nfin=4
Nodd_tap19n odd_group1 hi_odd2 tap19 vss nmos_rvt l=20n nfin=4
Nodd_tap19p odd_group1 hi_oddb2 tap19 vdd pmos_rvt l=20n nfin=4
Nodd_tap21n odd_group2 hi_odd2 tap21 vss nmos_rvt l=20n nfin=4
Nodd_tap21p odd_group2 hi_oddb2 tap21 vdd pmos_rvt l=20n nfin=4
Nodd_tap23n odd_group3 hi_odd2 tap23 vss nmos_rvt l=20n nfin=4
Nodd_tap23p odd_group3 hi_oddb2 tap23 vdd pmos_rvt l=20n nfin=4
Nodd_tap25n odd_group0 hi_odd3 tap25 vss nmos_rvt l=20n nfin=4
Nodd_tap25p odd_group0 hi_oddb3 tap25 vdd pmos_rvt l=20n nfin=4
Nodd_tap27n odd_group1 hi_odd3 tap27 vss nmos_rvt l=20n nfin=4
Nodd_tap27p odd_group1 hi_oddb3 tap27 vdd pmos_rvt l=20n nfin=4
Nodd_tap29n odd_group2 hi_odd3 tap29 vss nmos_rvt l=20n nfin=4
Nodd_tap29p odd_group2 hi_oddb3 tap29 vdd pmos_rvt l=20n nfin=4
Nodd_tap31n odd_group3 hi_odd3 tap31 vss nmos_rvt l=20n nfin=4
Nodd_tap31p odd_group3 hi_oddb3 tap31 vdd pmos_rvt l=20n nfin=4

* odd groups onto the output
* 6 fins: the selected tap buffer drives the mixer through two pass gates
Nodd_group0n odd lo_odd0 odd_group0 vss nmos_rvt l=20n nfin=6
Nodd_group0p odd lo_oddb0 odd_group0 vdd pmos_rvt l=20n nfin=6
Nodd_group1n odd lo_odd1 odd_group1 vss nmos_rvt l=20n nfin=6
Nodd_group1p odd lo_oddb1 odd_group1 vdd pmos_rvt l=20n nfin=6
Nodd_group2n odd lo_odd2 odd_group2 vss nmos_rvt l=20n nfin=6
Nodd_group2p odd lo_oddb2 odd_group2 vdd pmos_rvt l=20n nfin=6
Nodd_group3n odd lo_odd3 odd_group3 vss nmos_rvt l=20n nfin=6
Nodd_group3p odd lo_oddb3 odd_group3 vdd pmos_rvt l=20n nfin=6

* wire load
Cw_coarse0b coarse0b vss {0.5f*cscale*wire}
Cw_coarse1b coarse1b vss {0.5f*cscale*wire}
Cw_coarse2b coarse2b vss {0.5f*cscale*wire}
Cw_coarse3b coarse3b vss {0.5f*cscale*wire}
Cw_coarse4b coarse4b vss {0.5f*cscale*wire}
Cw_coarse5b coarse5b vss {0.5f*cscale*wire}
Cw_b0 b0 vss {0.5f*cscale*wire}
Cw_b0_s0 b0_s0 vss {0.15f*cscale*wire}
Cw_b1 b1 vss {0.5f*cscale*wire}
Cw_b1_s0 b1_s0 vss {0.15f*cscale*wire}
Cw_b2 b2 vss {0.5f*cscale*wire}
Cw_b2_s0 b2_s0 vss {0.15f*cscale*wire}
Cw_b3 b3 vss {0.5f*cscale*wire}
Cw_b3_s0 b3_s0 vss {0.15f*cscale*wire}
Cw_b4 b4 vss {0.5f*cscale*wire}
Cw_b4_s0 b4_s0 vss {0.15f*cscale*wire}
Cw_b1b b1b vss {0.5f*cscale*wire}
Cw_b2b b2b vss {0.5f*cscale*wire}
Cw_b3b b3b vss {0.5f*cscale*wire}
Cw_b4b b4b vss {0.5f*cscale*wire}
Cw_lo_odd0 lo_odd0 vss {0.5f*cscale*wire}
Cw_loo0_s0 loo0_s0 vss {0.15f*cscale*wire}
Cw_lo_oddb0 lo_oddb0 vss {0.5f*cscale*wire}
Cw_lo_odd1 lo_odd1 vss {0.5f*cscale*wire}
Cw_loo1_s0 loo1_s0 vss {0.15f*cscale*wire}
Cw_lo_oddb1 lo_oddb1 vss {0.5f*cscale*wire}
Cw_lo_odd2 lo_odd2 vss {0.5f*cscale*wire}
Cw_loo2_s0 loo2_s0 vss {0.15f*cscale*wire}
Cw_lo_oddb2 lo_oddb2 vss {0.5f*cscale*wire}
Cw_lo_odd3 lo_odd3 vss {0.5f*cscale*wire}
Cw_loo3_s0 loo3_s0 vss {0.15f*cscale*wire}
Cw_lo_oddb3 lo_oddb3 vss {0.5f*cscale*wire}
Cw_hi_odd0 hi_odd0 vss {0.5f*cscale*wire}
Cw_hio0_s0 hio0_s0 vss {0.15f*cscale*wire}
Cw_hi_oddb0 hi_oddb0 vss {0.5f*cscale*wire}
Cw_hi_odd1 hi_odd1 vss {0.5f*cscale*wire}
Cw_hio1_s0 hio1_s0 vss {0.15f*cscale*wire}
Cw_hi_oddb1 hi_oddb1 vss {0.5f*cscale*wire}
Cw_hi_odd2 hi_odd2 vss {0.5f*cscale*wire}
Cw_hio2_s0 hio2_s0 vss {0.15f*cscale*wire}
Cw_hi_oddb2 hi_oddb2 vss {0.5f*cscale*wire}
Cw_hi_odd3 hi_odd3 vss {0.5f*cscale*wire}
Cw_hio3_s0 hio3_s0 vss {0.15f*cscale*wire}
Cw_hi_oddb3 hi_oddb3 vss {0.5f*cscale*wire}
Cw_topb topb vss {0.5f*cscale*wire}
Cw_top_s0 top_s0 vss {0.15f*cscale*wire}
Cw_top_s1 top_s1 vss {0.15f*cscale*wire}
Cw_top_s2 top_s2 vss {0.15f*cscale*wire}
Cw_incb incb vss {0.5f*cscale*wire}
Cw_inc_s0 inc_s0 vss {0.15f*cscale*wire}
Cw_inc inc vss {0.5f*cscale*wire}
Cw_carryb carryb vss {0.5f*cscale*wire}
Cw_carry_s0 carry_s0 vss {0.15f*cscale*wire}
Cw_carry carry vss {0.5f*cscale*wire}
Cw_lo_evenb0 lo_evenb0 vss {0.5f*cscale*wire}
Cw_loe0_sa loe0_sa vss {0.15f*cscale*wire}
Cw_loe0_sb loe0_sb vss {0.15f*cscale*wire}
Cw_loe0_sp loe0_sp vss {0.15f*cscale*wire}
Cw_lo_even0 lo_even0 vss {0.5f*cscale*wire}
Cw_lo_evenb1 lo_evenb1 vss {0.5f*cscale*wire}
Cw_loe1_sa loe1_sa vss {0.15f*cscale*wire}
Cw_loe1_sb loe1_sb vss {0.15f*cscale*wire}
Cw_loe1_sp loe1_sp vss {0.15f*cscale*wire}
Cw_lo_even1 lo_even1 vss {0.5f*cscale*wire}
Cw_lo_evenb2 lo_evenb2 vss {0.5f*cscale*wire}
Cw_loe2_sa loe2_sa vss {0.15f*cscale*wire}
Cw_loe2_sb loe2_sb vss {0.15f*cscale*wire}
Cw_loe2_sp loe2_sp vss {0.15f*cscale*wire}
Cw_lo_even2 lo_even2 vss {0.5f*cscale*wire}
Cw_lo_evenb3 lo_evenb3 vss {0.5f*cscale*wire}
Cw_loe3_sa loe3_sa vss {0.15f*cscale*wire}
Cw_loe3_sb loe3_sb vss {0.15f*cscale*wire}
Cw_loe3_sp loe3_sp vss {0.15f*cscale*wire}
Cw_lo_even3 lo_even3 vss {0.5f*cscale*wire}
Cw_hi_evenb0 hi_evenb0 vss {0.5f*cscale*wire}
Cw_hie0_s0 hie0_s0 vss {0.15f*cscale*wire}
Cw_hi_even0 hi_even0 vss {0.5f*cscale*wire}
Cw_hi_evenb1 hi_evenb1 vss {0.5f*cscale*wire}
Cw_hie1_sa hie1_sa vss {0.15f*cscale*wire}
Cw_hie1_sb hie1_sb vss {0.15f*cscale*wire}
Cw_hie1_sp hie1_sp vss {0.15f*cscale*wire}
Cw_hi_even1 hi_even1 vss {0.5f*cscale*wire}
Cw_hi_evenb2 hi_evenb2 vss {0.5f*cscale*wire}
Cw_hie2_sa hie2_sa vss {0.15f*cscale*wire}
Cw_hie2_sb hie2_sb vss {0.15f*cscale*wire}
Cw_hie2_sp hie2_sp vss {0.15f*cscale*wire}
Cw_hi_even2 hi_even2 vss {0.5f*cscale*wire}
Cw_hi_evenb3 hi_evenb3 vss {0.5f*cscale*wire}
Cw_hie3_sa hie3_sa vss {0.15f*cscale*wire}
Cw_hie3_sb hie3_sb vss {0.15f*cscale*wire}
Cw_hie3_sp hie3_sp vss {0.15f*cscale*wire}
Cw_hi_even3 hi_even3 vss {0.5f*cscale*wire}
Cw_even_group0 even_group0 vss {0.5f*cscale*wire}
Cw_even_group1 even_group1 vss {0.5f*cscale*wire}
Cw_even_group2 even_group2 vss {0.5f*cscale*wire}
Cw_even_group3 even_group3 vss {0.5f*cscale*wire}
Cw_odd_group0 odd_group0 vss {0.5f*cscale*wire}
Cw_odd_group1 odd_group1 vss {0.5f*cscale*wire}
Cw_odd_group2 odd_group2 vss {0.5f*cscale*wire}
Cw_odd_group3 odd_group3 vss {0.5f*cscale*wire}
Cw_even even vss {0.5f*cscale*wire}
Cw_odd odd vss {0.5f*cscale*wire}
.ends
