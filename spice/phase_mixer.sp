* phase_mixer: sixteen units between even and odd
.subckt phase_mixer even odd w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 out vdd vss

* weight complements
* 1 fin: static
Nwinv0n w0b w0 vss vss nmos_rvt l=20n nfin=1
Nwinv0p w0b w0 vdd vdd pmos_rvt l=20n nfin=1
Nwinv1n w1b w1 vss vss nmos_rvt l=20n nfin=1
Nwinv1p w1b w1 vdd vdd pmos_rvt l=20n nfin=1
Nwinv2n w2b w2 vss vss nmos_rvt l=20n nfin=1
Nwinv2p w2b w2 vdd vdd pmos_rvt l=20n nfin=1
Nwinv3n w3b w3 vss vss nmos_rvt l=20n nfin=1
Nwinv3p w3b w3 vdd vdd pmos_rvt l=20n nfin=1
Nwinv4n w4b w4 vss vss nmos_rvt l=20n nfin=1
Nwinv4p w4b w4 vdd vdd pmos_rvt l=20n nfin=1
Nwinv5n w5b w5 vss vss nmos_rvt l=20n nfin=1
Nwinv5p w5b w5 vdd vdd pmos_rvt l=20n nfin=1
Nwinv6n w6b w6 vss vss nmos_rvt l=20n nfin=1
Nwinv6p w6b w6 vdd vdd pmos_rvt l=20n nfin=1
Nwinv7n w7b w7 vss vss nmos_rvt l=20n nfin=1
Nwinv7p w7b w7 vdd vdd pmos_rvt l=20n nfin=1
Nwinv8n w8b w8 vss vss nmos_rvt l=20n nfin=1
Nwinv8p w8b w8 vdd vdd pmos_rvt l=20n nfin=1
Nwinv9n w9b w9 vss vss nmos_rvt l=20n nfin=1
Nwinv9p w9b w9 vdd vdd pmos_rvt l=20n nfin=1
Nwinv10n w10b w10 vss vss nmos_rvt l=20n nfin=1
Nwinv10p w10b w10 vdd vdd pmos_rvt l=20n nfin=1
Nwinv11n w11b w11 vss vss nmos_rvt l=20n nfin=1
Nwinv11p w11b w11 vdd vdd pmos_rvt l=20n nfin=1
Nwinv12n w12b w12 vss vss nmos_rvt l=20n nfin=1
Nwinv12p w12b w12 vdd vdd pmos_rvt l=20n nfin=1
Nwinv13n w13b w13 vss vss nmos_rvt l=20n nfin=1
Nwinv13p w13b w13 vdd vdd pmos_rvt l=20n nfin=1
Nwinv14n w14b w14 vss vss nmos_rvt l=20n nfin=1
Nwinv14p w14b w14 vdd vdd pmos_rvt l=20n nfin=1
Nwinv15n w15b w15 vss vss nmos_rvt l=20n nfin=1
Nwinv15p w15b w15 vdd vdd pmos_rvt l=20n nfin=1

* mixer units
* 1 fin: sixteen units keep the out edge slower than the tap spacing, so the mix is linear
* The enable devices sit next to out. With the data devices there instead, a disabled unit
* dumps its stack node onto out when its input switches, and the last fine step grows to 4 ps.
Nu0ep1 u0e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu0ep2 out w0 u0e_p vdd pmos_rvt l=20n nfin=1
Nu0en2 out w0b u0e_n vss nmos_rvt l=20n nfin=1
Nu0en1 u0e_n even vss vss nmos_rvt l=20n nfin=1
Nu0op1 u0o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu0op2 out w0b u0o_p vdd pmos_rvt l=20n nfin=1
Nu0on2 out w0 u0o_n vss nmos_rvt l=20n nfin=1
Nu0on1 u0o_n odd vss vss nmos_rvt l=20n nfin=1
Nu1ep1 u1e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu1ep2 out w1 u1e_p vdd pmos_rvt l=20n nfin=1
Nu1en2 out w1b u1e_n vss nmos_rvt l=20n nfin=1
Nu1en1 u1e_n even vss vss nmos_rvt l=20n nfin=1
Nu1op1 u1o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu1op2 out w1b u1o_p vdd pmos_rvt l=20n nfin=1
Nu1on2 out w1 u1o_n vss nmos_rvt l=20n nfin=1
Nu1on1 u1o_n odd vss vss nmos_rvt l=20n nfin=1
Nu2ep1 u2e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu2ep2 out w2 u2e_p vdd pmos_rvt l=20n nfin=1
Nu2en2 out w2b u2e_n vss nmos_rvt l=20n nfin=1
Nu2en1 u2e_n even vss vss nmos_rvt l=20n nfin=1
Nu2op1 u2o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu2op2 out w2b u2o_p vdd pmos_rvt l=20n nfin=1
Nu2on2 out w2 u2o_n vss nmos_rvt l=20n nfin=1
Nu2on1 u2o_n odd vss vss nmos_rvt l=20n nfin=1
Nu3ep1 u3e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu3ep2 out w3 u3e_p vdd pmos_rvt l=20n nfin=1
Nu3en2 out w3b u3e_n vss nmos_rvt l=20n nfin=1
Nu3en1 u3e_n even vss vss nmos_rvt l=20n nfin=1
Nu3op1 u3o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu3op2 out w3b u3o_p vdd pmos_rvt l=20n nfin=1
Nu3on2 out w3 u3o_n vss nmos_rvt l=20n nfin=1
Nu3on1 u3o_n odd vss vss nmos_rvt l=20n nfin=1
Nu4ep1 u4e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu4ep2 out w4 u4e_p vdd pmos_rvt l=20n nfin=1
Nu4en2 out w4b u4e_n vss nmos_rvt l=20n nfin=1
Nu4en1 u4e_n even vss vss nmos_rvt l=20n nfin=1
Nu4op1 u4o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu4op2 out w4b u4o_p vdd pmos_rvt l=20n nfin=1
Nu4on2 out w4 u4o_n vss nmos_rvt l=20n nfin=1
Nu4on1 u4o_n odd vss vss nmos_rvt l=20n nfin=1
Nu5ep1 u5e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu5ep2 out w5 u5e_p vdd pmos_rvt l=20n nfin=1
Nu5en2 out w5b u5e_n vss nmos_rvt l=20n nfin=1
Nu5en1 u5e_n even vss vss nmos_rvt l=20n nfin=1
Nu5op1 u5o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu5op2 out w5b u5o_p vdd pmos_rvt l=20n nfin=1
Nu5on2 out w5 u5o_n vss nmos_rvt l=20n nfin=1
Nu5on1 u5o_n odd vss vss nmos_rvt l=20n nfin=1
Nu6ep1 u6e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu6ep2 out w6 u6e_p vdd pmos_rvt l=20n nfin=1
Nu6en2 out w6b u6e_n vss nmos_rvt l=20n nfin=1
Nu6en1 u6e_n even vss vss nmos_rvt l=20n nfin=1
Nu6op1 u6o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu6op2 out w6b u6o_p vdd pmos_rvt l=20n nfin=1
Nu6on2 out w6 u6o_n vss nmos_rvt l=20n nfin=1
Nu6on1 u6o_n odd vss vss nmos_rvt l=20n nfin=1
Nu7ep1 u7e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu7ep2 out w7 u7e_p vdd pmos_rvt l=20n nfin=1
Nu7en2 out w7b u7e_n vss nmos_rvt l=20n nfin=1
Nu7en1 u7e_n even vss vss nmos_rvt l=20n nfin=1
Nu7op1 u7o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu7op2 out w7b u7o_p vdd pmos_rvt l=20n nfin=1
Nu7on2 out w7 u7o_n vss nmos_rvt l=20n nfin=1
Nu7on1 u7o_n odd vss vss nmos_rvt l=20n nfin=1
Nu8ep1 u8e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu8ep2 out w8 u8e_p vdd pmos_rvt l=20n nfin=1
Nu8en2 out w8b u8e_n vss nmos_rvt l=20n nfin=1
Nu8en1 u8e_n even vss vss nmos_rvt l=20n nfin=1
Nu8op1 u8o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu8op2 out w8b u8o_p vdd pmos_rvt l=20n nfin=1
Nu8on2 out w8 u8o_n vss nmos_rvt l=20n nfin=1
Nu8on1 u8o_n odd vss vss nmos_rvt l=20n nfin=1
Nu9ep1 u9e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu9ep2 out w9 u9e_p vdd pmos_rvt l=20n nfin=1
Nu9en2 out w9b u9e_n vss nmos_rvt l=20n nfin=1
Nu9en1 u9e_n even vss vss nmos_rvt l=20n nfin=1
Nu9op1 u9o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu9op2 out w9b u9o_p vdd pmos_rvt l=20n nfin=1
Nu9on2 out w9 u9o_n vss nmos_rvt l=20n nfin=1
Nu9on1 u9o_n odd vss vss nmos_rvt l=20n nfin=1
Nu10ep1 u10e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu10ep2 out w10 u10e_p vdd pmos_rvt l=20n nfin=1
Nu10en2 out w10b u10e_n vss nmos_rvt l=20n nfin=1
Nu10en1 u10e_n even vss vss nmos_rvt l=20n nfin=1
Nu10op1 u10o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu10op2 out w10b u10o_p vdd pmos_rvt l=20n nfin=1
Nu10on2 out w10 u10o_n vss nmos_rvt l=20n nfin=1
Nu10on1 u10o_n odd vss vss nmos_rvt l=20n nfin=1
Nu11ep1 u11e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu11ep2 out w11 u11e_p vdd pmos_rvt l=20n nfin=1
Nu11en2 out w11b u11e_n vss nmos_rvt l=20n nfin=1
Nu11en1 u11e_n even vss vss nmos_rvt l=20n nfin=1
Nu11op1 u11o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu11op2 out w11b u11o_p vdd pmos_rvt l=20n nfin=1
Nu11on2 out w11 u11o_n vss nmos_rvt l=20n nfin=1
Nu11on1 u11o_n odd vss vss nmos_rvt l=20n nfin=1
Nu12ep1 u12e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu12ep2 out w12 u12e_p vdd pmos_rvt l=20n nfin=1
Nu12en2 out w12b u12e_n vss nmos_rvt l=20n nfin=1
Nu12en1 u12e_n even vss vss nmos_rvt l=20n nfin=1
Nu12op1 u12o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu12op2 out w12b u12o_p vdd pmos_rvt l=20n nfin=1
Nu12on2 out w12 u12o_n vss nmos_rvt l=20n nfin=1
Nu12on1 u12o_n odd vss vss nmos_rvt l=20n nfin=1
Nu13ep1 u13e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu13ep2 out w13 u13e_p vdd pmos_rvt l=20n nfin=1
Nu13en2 out w13b u13e_n vss nmos_rvt l=20n nfin=1
Nu13en1 u13e_n even vss vss nmos_rvt l=20n nfin=1
Nu13op1 u13o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu13op2 out w13b u13o_p vdd pmos_rvt l=20n nfin=1
Nu13on2 out w13 u13o_n vss nmos_rvt l=20n nfin=1
Nu13on1 u13o_n odd vss vss nmos_rvt l=20n nfin=1
Nu14ep1 u14e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu14ep2 out w14 u14e_p vdd pmos_rvt l=20n nfin=1
Nu14en2 out w14b u14e_n vss nmos_rvt l=20n nfin=1
Nu14en1 u14e_n even vss vss nmos_rvt l=20n nfin=1
Nu14op1 u14o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu14op2 out w14b u14o_p vdd pmos_rvt l=20n nfin=1
Nu14on2 out w14 u14o_n vss nmos_rvt l=20n nfin=1
Nu14on1 u14o_n odd vss vss nmos_rvt l=20n nfin=1
Nu15ep1 u15e_p even vdd vdd pmos_rvt l=20n nfin=1
Nu15ep2 out w15 u15e_p vdd pmos_rvt l=20n nfin=1
Nu15en2 out w15b u15e_n vss nmos_rvt l=20n nfin=1
Nu15en1 u15e_n even vss vss nmos_rvt l=20n nfin=1
Nu15op1 u15o_p odd vdd vdd pmos_rvt l=20n nfin=1
Nu15op2 out w15b u15o_p vdd pmos_rvt l=20n nfin=1
Nu15on2 out w15 u15o_n vss nmos_rvt l=20n nfin=1
Nu15on1 u15o_n odd vss vss nmos_rvt l=20n nfin=1

* wire load
Cw_w0b w0b vss {0.5f*cscale*wire}
Cw_w1b w1b vss {0.5f*cscale*wire}
Cw_w2b w2b vss {0.5f*cscale*wire}
Cw_w3b w3b vss {0.5f*cscale*wire}
Cw_w4b w4b vss {0.5f*cscale*wire}
Cw_w5b w5b vss {0.5f*cscale*wire}
Cw_w6b w6b vss {0.5f*cscale*wire}
Cw_w7b w7b vss {0.5f*cscale*wire}
Cw_w8b w8b vss {0.5f*cscale*wire}
Cw_w9b w9b vss {0.5f*cscale*wire}
Cw_w10b w10b vss {0.5f*cscale*wire}
Cw_w11b w11b vss {0.5f*cscale*wire}
Cw_w12b w12b vss {0.5f*cscale*wire}
Cw_w13b w13b vss {0.5f*cscale*wire}
Cw_w14b w14b vss {0.5f*cscale*wire}
Cw_w15b w15b vss {0.5f*cscale*wire}
Cw_u0e_p u0e_p vss {0.15f*cscale*wire}
Cw_u0e_n u0e_n vss {0.15f*cscale*wire}
Cw_u0o_p u0o_p vss {0.15f*cscale*wire}
Cw_u0o_n u0o_n vss {0.15f*cscale*wire}
Cw_u1e_p u1e_p vss {0.15f*cscale*wire}
Cw_u1e_n u1e_n vss {0.15f*cscale*wire}
Cw_u1o_p u1o_p vss {0.15f*cscale*wire}
Cw_u1o_n u1o_n vss {0.15f*cscale*wire}
Cw_u2e_p u2e_p vss {0.15f*cscale*wire}
Cw_u2e_n u2e_n vss {0.15f*cscale*wire}
Cw_u2o_p u2o_p vss {0.15f*cscale*wire}
Cw_u2o_n u2o_n vss {0.15f*cscale*wire}
Cw_u3e_p u3e_p vss {0.15f*cscale*wire}
Cw_u3e_n u3e_n vss {0.15f*cscale*wire}
Cw_u3o_p u3o_p vss {0.15f*cscale*wire}
Cw_u3o_n u3o_n vss {0.15f*cscale*wire}
Cw_u4e_p u4e_p vss {0.15f*cscale*wire}
Cw_u4e_n u4e_n vss {0.15f*cscale*wire}
Cw_u4o_p u4o_p vss {0.15f*cscale*wire}
Cw_u4o_n u4o_n vss {0.15f*cscale*wire}
Cw_u5e_p u5e_p vss {0.15f*cscale*wire}
Cw_u5e_n u5e_n vss {0.15f*cscale*wire}
Cw_u5o_p u5o_p vss {0.15f*cscale*wire}
Cw_u5o_n u5o_n vss {0.15f*cscale*wire}
Cw_u6e_p u6e_p vss {0.15f*cscale*wire}
Cw_u6e_n u6e_n vss {0.15f*cscale*wire}
Cw_u6o_p u6o_p vss {0.15f*cscale*wire}
Cw_u6o_n u6o_n vss {0.15f*cscale*wire}
Cw_u7e_p u7e_p vss {0.15f*cscale*wire}
Cw_u7e_n u7e_n vss {0.15f*cscale*wire}
Cw_u7o_p u7o_p vss {0.15f*cscale*wire}
Cw_u7o_n u7o_n vss {0.15f*cscale*wire}
Cw_u8e_p u8e_p vss {0.15f*cscale*wire}
Cw_u8e_n u8e_n vss {0.15f*cscale*wire}
Cw_u8o_p u8o_p vss {0.15f*cscale*wire}
Cw_u8o_n u8o_n vss {0.15f*cscale*wire}
Cw_u9e_p u9e_p vss {0.15f*cscale*wire}
Cw_u9e_n u9e_n vss {0.15f*cscale*wire}
Cw_u9o_p u9o_p vss {0.15f*cscale*wire}
Cw_u9o_n u9o_n vss {0.15f*cscale*wire}
Cw_u10e_p u10e_p vss {0.15f*cscale*wire}
Cw_u10e_n u10e_n vss {0.15f*cscale*wire}
Cw_u10o_p u10o_p vss {0.15f*cscale*wire}
Cw_u10o_n u10o_n vss {0.15f*cscale*wire}
Cw_u11e_p u11e_p vss {0.15f*cscale*wire}
Cw_u11e_n u11e_n vss {0.15f*cscale*wire}
Cw_u11o_p u11o_p vss {0.15f*cscale*wire}
Cw_u11o_n u11o_n vss {0.15f*cscale*wire}
Cw_u12e_p u12e_p vss {0.15f*cscale*wire}
Cw_u12e_n u12e_n vss {0.15f*cscale*wire}
Cw_u12o_p u12o_p vss {0.15f*cscale*wire}
Cw_u12o_n u12o_n vss {0.15f*cscale*wire}
Cw_u13e_p u13e_p vss {0.15f*cscale*wire}
Cw_u13e_n u13e_n vss {0.15f*cscale*wire}
Cw_u13o_p u13o_p vss {0.15f*cscale*wire}
Cw_u13o_n u13o_n vss {0.15f*cscale*wire}
Cw_u14e_p u14e_p vss {0.15f*cscale*wire}
Cw_u14e_n u14e_n vss {0.15f*cscale*wire}
Cw_u14o_p u14o_p vss {0.15f*cscale*wire}
Cw_u14o_n u14o_n vss {0.15f*cscale*wire}
Cw_u15e_p u15e_p vss {0.15f*cscale*wire}
Cw_u15e_n u15e_n vss {0.15f*cscale*wire}
Cw_u15o_p u15o_p vss {0.15f*cscale*wire}
Cw_u15o_n u15o_n vss {0.15f*cscale*wire}
Cw_out out vss {0.5f*cscale*wire}
.ends
