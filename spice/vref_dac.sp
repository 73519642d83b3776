* Vref DAC: 64-step ladder from 0.50 to 0.95 VDDQ with a transmission-gate tree
.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vdd vddq vss

* ladder
* 30 ohm a step and 4.2 kohm in all, so tap k sits at (70 + k)/140 VDDQ and draws 167 uA.
* The low ladder impedance keeps the full-scale settling under 8 ns at tt.
Rbottom vss tap0 {2100*rscale}
Rstep1 tap0 tap1 {30*rscale}
Rstep2 tap1 tap2 {30*rscale}
Rstep3 tap2 tap3 {30*rscale}
Rstep4 tap3 tap4 {30*rscale}
Rstep5 tap4 tap5 {30*rscale}
Rstep6 tap5 tap6 {30*rscale}
Rstep7 tap6 tap7 {30*rscale}
Rstep8 tap7 tap8 {30*rscale}
Rstep9 tap8 tap9 {30*rscale}
Rstep10 tap9 tap10 {30*rscale}
Rstep11 tap10 tap11 {30*rscale}
Rstep12 tap11 tap12 {30*rscale}
Rstep13 tap12 tap13 {30*rscale}
Rstep14 tap13 tap14 {30*rscale}
Rstep15 tap14 tap15 {30*rscale}
Rstep16 tap15 tap16 {30*rscale}
Rstep17 tap16 tap17 {30*rscale}
Rstep18 tap17 tap18 {30*rscale}
Rstep19 tap18 tap19 {30*rscale}
Rstep20 tap19 tap20 {30*rscale}
Rstep21 tap20 tap21 {30*rscale}
Rstep22 tap21 tap22 {30*rscale}
Rstep23 tap22 tap23 {30*rscale}
Rstep24 tap23 tap24 {30*rscale}
Rstep25 tap24 tap25 {30*rscale}
Rstep26 tap25 tap26 {30*rscale}
Rstep27 tap26 tap27 {30*rscale}
Rstep28 tap27 tap28 {30*rscale}
Rstep29 tap28 tap29 {30*rscale}
Rstep30 tap29 tap30 {30*rscale}
Rstep31 tap30 tap31 {30*rscale}
Rstep32 tap31 tap32 {30*rscale}
Rstep33 tap32 tap33 {30*rscale}
Rstep34 tap33 tap34 {30*rscale}
Rstep35 tap34 tap35 {30*rscale}
Rstep36 tap35 tap36 {30*rscale}
Rstep37 tap36 tap37 {30*rscale}
Rstep38 tap37 tap38 {30*rscale}
Rstep39 tap38 tap39 {30*rscale}
Rstep40 tap39 tap40 {30*rscale}
Rstep41 tap40 tap41 {30*rscale}
Rstep42 tap41 tap42 {30*rscale}
Rstep43 tap42 tap43 {30*rscale}
Rstep44 tap43 tap44 {30*rscale}
Rstep45 tap44 tap45 {30*rscale}
Rstep46 tap45 tap46 {30*rscale}
Rstep47 tap46 tap47 {30*rscale}
Rstep48 tap47 tap48 {30*rscale}
Rstep49 tap48 tap49 {30*rscale}
Rstep50 tap49 tap50 {30*rscale}
Rstep51 tap50 tap51 {30*rscale}
Rstep52 tap51 tap52 {30*rscale}
Rstep53 tap52 tap53 {30*rscale}
Rstep54 tap53 tap54 {30*rscale}
Rstep55 tap54 tap55 {30*rscale}
Rstep56 tap55 tap56 {30*rscale}
Rstep57 tap56 tap57 {30*rscale}
Rstep58 tap57 tap58 {30*rscale}
Rstep59 tap58 tap59 {30*rscale}
Rstep60 tap59 tap60 {30*rscale}
Rstep61 tap60 tap61 {30*rscale}
Rstep62 tap61 tap62 {30*rscale}
Rstep63 tap62 tap63 {30*rscale}
Rtop tap63 vddq {210*rscale}
Ctap0 tap0 vss {0.15f*cscale*wire}
Ctap1 tap1 vss {0.15f*cscale*wire}
Ctap2 tap2 vss {0.15f*cscale*wire}
Ctap3 tap3 vss {0.15f*cscale*wire}
Ctap4 tap4 vss {0.15f*cscale*wire}
Ctap5 tap5 vss {0.15f*cscale*wire}
Ctap6 tap6 vss {0.15f*cscale*wire}
Ctap7 tap7 vss {0.15f*cscale*wire}
Ctap8 tap8 vss {0.15f*cscale*wire}
Ctap9 tap9 vss {0.15f*cscale*wire}
Ctap10 tap10 vss {0.15f*cscale*wire}
Ctap11 tap11 vss {0.15f*cscale*wire}
Ctap12 tap12 vss {0.15f*cscale*wire}
Ctap13 tap13 vss {0.15f*cscale*wire}
Ctap14 tap14 vss {0.15f*cscale*wire}
Ctap15 tap15 vss {0.15f*cscale*wire}
Ctap16 tap16 vss {0.15f*cscale*wire}
Ctap17 tap17 vss {0.15f*cscale*wire}
Ctap18 tap18 vss {0.15f*cscale*wire}
Ctap19 tap19 vss {0.15f*cscale*wire}
Ctap20 tap20 vss {0.15f*cscale*wire}
Ctap21 tap21 vss {0.15f*cscale*wire}
Ctap22 tap22 vss {0.15f*cscale*wire}
Ctap23 tap23 vss {0.15f*cscale*wire}
Ctap24 tap24 vss {0.15f*cscale*wire}
Ctap25 tap25 vss {0.15f*cscale*wire}
Ctap26 tap26 vss {0.15f*cscale*wire}
Ctap27 tap27 vss {0.15f*cscale*wire}
Ctap28 tap28 vss {0.15f*cscale*wire}
Ctap29 tap29 vss {0.15f*cscale*wire}
Ctap30 tap30 vss {0.15f*cscale*wire}
Ctap31 tap31 vss {0.15f*cscale*wire}
Ctap32 tap32 vss {0.15f*cscale*wire}
Ctap33 tap33 vss {0.15f*cscale*wire}
Ctap34 tap34 vss {0.15f*cscale*wire}
Ctap35 tap35 vss {0.15f*cscale*wire}
Ctap36 tap36 vss {0.15f*cscale*wire}
Ctap37 tap37 vss {0.15f*cscale*wire}
Ctap38 tap38 vss {0.15f*cscale*wire}
Ctap39 tap39 vss {0.15f*cscale*wire}
Ctap40 tap40 vss {0.15f*cscale*wire}
Ctap41 tap41 vss {0.15f*cscale*wire}
Ctap42 tap42 vss {0.15f*cscale*wire}
Ctap43 tap43 vss {0.15f*cscale*wire}
Ctap44 tap44 vss {0.15f*cscale*wire}
Ctap45 tap45 vss {0.15f*cscale*wire}
Ctap46 tap46 vss {0.15f*cscale*wire}
Ctap47 tap47 vss {0.15f*cscale*wire}
Ctap48 tap48 vss {0.15f*cscale*wire}
Ctap49 tap49 vss {0.15f*cscale*wire}
Ctap50 tap50 vss {0.15f*cscale*wire}
Ctap51 tap51 vss {0.15f*cscale*wire}
Ctap52 tap52 vss {0.15f*cscale*wire}
Ctap53 tap53 vss {0.15f*cscale*wire}
Ctap54 tap54 vss {0.15f*cscale*wire}
Ctap55 tap55 vss {0.15f*cscale*wire}
Ctap56 tap56 vss {0.15f*cscale*wire}
Ctap57 tap57 vss {0.15f*cscale*wire}
Ctap58 tap58 vss {0.15f*cscale*wire}
Ctap59 tap59 vss {0.15f*cscale*wire}
Ctap60 tap60 vss {0.15f*cscale*wire}
Ctap61 tap61 vss {0.15f*cscale*wire}
Ctap62 tap62 vss {0.15f*cscale*wire}
Ctap63 tap63 vss {0.15f*cscale*wire}

* code complements, 2 fins: static, up to 64 gates each
Ninv0_n code0_b code0 vss vss nmos_rvt l=20n nfin=2
Ninv0_p code0_b code0 vdd vdd pmos_rvt l=20n nfin=2
Ninv1_n code1_b code1 vss vss nmos_rvt l=20n nfin=2
Ninv1_p code1_b code1 vdd vdd pmos_rvt l=20n nfin=2
Ninv2_n code2_b code2 vss vss nmos_rvt l=20n nfin=2
Ninv2_p code2_b code2 vdd vdd pmos_rvt l=20n nfin=2
Ninv3_n code3_b code3 vss vss nmos_rvt l=20n nfin=2
Ninv3_p code3_b code3 vdd vdd pmos_rvt l=20n nfin=2
Ninv4_n code4_b code4 vss vss nmos_rvt l=20n nfin=2
Ninv4_p code4_b code4 vdd vdd pmos_rvt l=20n nfin=2
Ninv5_n code5_b code5 vss vss nmos_rvt l=20n nfin=2
Ninv5_p code5_b code5 vdd vdd pmos_rvt l=20n nfin=2
Ccode0_b code0_b vss {0.15f*cscale*wire}
Ccode1_b code1_b vss {0.15f*cscale*wire}
Ccode2_b code2_b vss {0.15f*cscale*wire}
Ccode3_b code3_b vss {0.15f*cscale*wire}
Ccode4_b code4_b vss {0.15f*cscale*wire}
Ccode5_b code5_b vss {0.15f*cscale*wire}

* selection tree
* slvt switches, because between 0.35 and 0.67 V an rvt pair is near threshold on both sides.
* Fins grow from 8 at the taps to 48 at the output, close to the root-count optimum for
* path resistance against total width: about 2.5 kohm through six levels.
* level 0, 8 fins, selected by code0
Nsel0_0_ln tap0 code0_b sel0_0 vss nmos_slvt l=20n nfin=8
Nsel0_0_lp tap0 code0 sel0_0 vddq pmos_slvt l=20n nfin=8
Nsel0_0_hn tap1 code0 sel0_0 vss nmos_slvt l=20n nfin=8
Nsel0_0_hp tap1 code0_b sel0_0 vddq pmos_slvt l=20n nfin=8
Nsel0_1_ln tap2 code0_b sel0_1 vss nmos_slvt l=20n nfin=8
Nsel0_1_lp tap2 code0 sel0_1 vddq pmos_slvt l=20n nfin=8
Nsel0_1_hn tap3 code0 sel0_1 vss nmos_slvt l=20n nfin=8
Nsel0_1_hp tap3 code0_b sel0_1 vddq pmos_slvt l=20n nfin=8
Nsel0_2_ln tap4 code0_b sel0_2 vss nmos_slvt l=20n nfin=8
Nsel0_2_lp tap4 code0 sel0_2 vddq pmos_slvt l=20n nfin=8
Nsel0_2_hn tap5 code0 sel0_2 vss nmos_slvt l=20n nfin=8
Nsel0_2_hp tap5 code0_b sel0_2 vddq pmos_slvt l=20n nfin=8
Nsel0_3_ln tap6 code0_b sel0_3 vss nmos_slvt l=20n nfin=8
Nsel0_3_lp tap6 code0 sel0_3 vddq pmos_slvt l=20n nfin=8
Nsel0_3_hn tap7 code0 sel0_3 vss nmos_slvt l=20n nfin=8
Nsel0_3_hp tap7 code0_b sel0_3 vddq pmos_slvt l=20n nfin=8
Nsel0_4_ln tap8 code0_b sel0_4 vss nmos_slvt l=20n nfin=8
Nsel0_4_lp tap8 code0 sel0_4 vddq pmos_slvt l=20n nfin=8
Nsel0_4_hn tap9 code0 sel0_4 vss nmos_slvt l=20n nfin=8
Nsel0_4_hp tap9 code0_b sel0_4 vddq pmos_slvt l=20n nfin=8
Nsel0_5_ln tap10 code0_b sel0_5 vss nmos_slvt l=20n nfin=8
Nsel0_5_lp tap10 code0 sel0_5 vddq pmos_slvt l=20n nfin=8
Nsel0_5_hn tap11 code0 sel0_5 vss nmos_slvt l=20n nfin=8
Nsel0_5_hp tap11 code0_b sel0_5 vddq pmos_slvt l=20n nfin=8
Nsel0_6_ln tap12 code0_b sel0_6 vss nmos_slvt l=20n nfin=8
Nsel0_6_lp tap12 code0 sel0_6 vddq pmos_slvt l=20n nfin=8
Nsel0_6_hn tap13 code0 sel0_6 vss nmos_slvt l=20n nfin=8
Nsel0_6_hp tap13 code0_b sel0_6 vddq pmos_slvt l=20n nfin=8
Nsel0_7_ln tap14 code0_b sel0_7 vss nmos_slvt l=20n nfin=8
Nsel0_7_lp tap14 code0 sel0_7 vddq pmos_slvt l=20n nfin=8
Nsel0_7_hn tap15 code0 sel0_7 vss nmos_slvt l=20n nfin=8
Nsel0_7_hp tap15 code0_b sel0_7 vddq pmos_slvt l=20n nfin=8
Nsel0_8_ln tap16 code0_b sel0_8 vss nmos_slvt l=20n nfin=8
Nsel0_8_lp tap16 code0 sel0_8 vddq pmos_slvt l=20n nfin=8
Nsel0_8_hn tap17 code0 sel0_8 vss nmos_slvt l=20n nfin=8
Nsel0_8_hp tap17 code0_b sel0_8 vddq pmos_slvt l=20n nfin=8
Nsel0_9_ln tap18 code0_b sel0_9 vss nmos_slvt l=20n nfin=8
Nsel0_9_lp tap18 code0 sel0_9 vddq pmos_slvt l=20n nfin=8
Nsel0_9_hn tap19 code0 sel0_9 vss nmos_slvt l=20n nfin=8
Nsel0_9_hp tap19 code0_b sel0_9 vddq pmos_slvt l=20n nfin=8
Nsel0_10_ln tap20 code0_b sel0_10 vss nmos_slvt l=20n nfin=8
Nsel0_10_lp tap20 code0 sel0_10 vddq pmos_slvt l=20n nfin=8
Nsel0_10_hn tap21 code0 sel0_10 vss nmos_slvt l=20n nfin=8
Nsel0_10_hp tap21 code0_b sel0_10 vddq pmos_slvt l=20n nfin=8
Nsel0_11_ln tap22 code0_b sel0_11 vss nmos_slvt l=20n nfin=8
Nsel0_11_lp tap22 code0 sel0_11 vddq pmos_slvt l=20n nfin=8
Nsel0_11_hn tap23 code0 sel0_11 vss nmos_slvt l=20n nfin=8
Nsel0_11_hp tap23 code0_b sel0_11 vddq pmos_slvt l=20n nfin=8
Nsel0_12_ln tap24 code0_b sel0_12 vss nmos_slvt l=20n nfin=8
Nsel0_12_lp tap24 code0 sel0_12 vddq pmos_slvt l=20n nfin=8
Nsel0_12_hn tap25 code0 sel0_12 vss nmos_slvt l=20n nfin=8
Nsel0_12_hp tap25 code0_b sel0_12 vddq pmos_slvt l=20n nfin=8
Nsel0_13_ln tap26 code0_b sel0_13 vss nmos_slvt l=20n nfin=8
Nsel0_13_lp tap26 code0 sel0_13 vddq pmos_slvt l=20n nfin=8
Nsel0_13_hn tap27 code0 sel0_13 vss nmos_slvt l=20n nfin=8
Nsel0_13_hp tap27 code0_b sel0_13 vddq pmos_slvt l=20n nfin=8
Nsel0_14_ln tap28 code0_b sel0_14 vss nmos_slvt l=20n nfin=8
Nsel0_14_lp tap28 code0 sel0_14 vddq pmos_slvt l=20n nfin=8
Nsel0_14_hn tap29 code0 sel0_14 vss nmos_slvt l=20n nfin=8
Nsel0_14_hp tap29 code0_b sel0_14 vddq pmos_slvt l=20n nfin=8
Nsel0_15_ln tap30 code0_b sel0_15 vss nmos_slvt l=20n nfin=8
Nsel0_15_lp tap30 code0 sel0_15 vddq pmos_slvt l=20n nfin=8
Nsel0_15_hn tap31 code0 sel0_15 vss nmos_slvt l=20n nfin=8
Nsel0_15_hp tap31 code0_b sel0_15 vddq pmos_slvt l=20n nfin=8
Nsel0_16_ln tap32 code0_b sel0_16 vss nmos_slvt l=20n nfin=8
Nsel0_16_lp tap32 code0 sel0_16 vddq pmos_slvt l=20n nfin=8
Nsel0_16_hn tap33 code0 sel0_16 vss nmos_slvt l=20n nfin=8
Nsel0_16_hp tap33 code0_b sel0_16 vddq pmos_slvt l=20n nfin=8
Nsel0_17_ln tap34 code0_b sel0_17 vss nmos_slvt l=20n nfin=8
Nsel0_17_lp tap34 code0 sel0_17 vddq pmos_slvt l=20n nfin=8
Nsel0_17_hn tap35 code0 sel0_17 vss nmos_slvt l=20n nfin=8
Nsel0_17_hp tap35 code0_b sel0_17 vddq pmos_slvt l=20n nfin=8
Nsel0_18_ln tap36 code0_b sel0_18 vss nmos_slvt l=20n nfin=8
Nsel0_18_lp tap36 code0 sel0_18 vddq pmos_slvt l=20n nfin=8
Nsel0_18_hn tap37 code0 sel0_18 vss nmos_slvt l=20n nfin=8
Nsel0_18_hp tap37 code0_b sel0_18 vddq pmos_slvt l=20n nfin=8
Nsel0_19_ln tap38 code0_b sel0_19 vss nmos_slvt l=20n nfin=8
Nsel0_19_lp tap38 code0 sel0_19 vddq pmos_slvt l=20n nfin=8
Nsel0_19_hn tap39 code0 sel0_19 vss nmos_slvt l=20n nfin=8
Nsel0_19_hp tap39 code0_b sel0_19 vddq pmos_slvt l=20n nfin=8
Nsel0_20_ln tap40 code0_b sel0_20 vss nmos_slvt l=20n nfin=8
Nsel0_20_lp tap40 code0 sel0_20 vddq pmos_slvt l=20n nfin=8
Nsel0_20_hn tap41 code0 sel0_20 vss nmos_slvt l=20n nfin=8
Nsel0_20_hp tap41 code0_b sel0_20 vddq pmos_slvt l=20n nfin=8
Nsel0_21_ln tap42 code0_b sel0_21 vss nmos_slvt l=20n nfin=8
Nsel0_21_lp tap42 code0 sel0_21 vddq pmos_slvt l=20n nfin=8
Nsel0_21_hn tap43 code0 sel0_21 vss nmos_slvt l=20n nfin=8
Nsel0_21_hp tap43 code0_b sel0_21 vddq pmos_slvt l=20n nfin=8
Nsel0_22_ln tap44 code0_b sel0_22 vss nmos_slvt l=20n nfin=8
Nsel0_22_lp tap44 code0 sel0_22 vddq pmos_slvt l=20n nfin=8
Nsel0_22_hn tap45 code0 sel0_22 vss nmos_slvt l=20n nfin=8
Nsel0_22_hp tap45 code0_b sel0_22 vddq pmos_slvt l=20n nfin=8
Nsel0_23_ln tap46 code0_b sel0_23 vss nmos_slvt l=20n nfin=8
Nsel0_23_lp tap46 code0 sel0_23 vddq pmos_slvt l=20n nfin=8
Nsel0_23_hn tap47 code0 sel0_23 vss nmos_slvt l=20n nfin=8
Nsel0_23_hp tap47 code0_b sel0_23 vddq pmos_slvt l=20n nfin=8
Nsel0_24_ln tap48 code0_b sel0_24 vss nmos_slvt l=20n nfin=8
Nsel0_24_lp tap48 code0 sel0_24 vddq pmos_slvt l=20n nfin=8
Nsel0_24_hn tap49 code0 sel0_24 vss nmos_slvt l=20n nfin=8
Nsel0_24_hp tap49 code0_b sel0_24 vddq pmos_slvt l=20n nfin=8
Nsel0_25_ln tap50 code0_b sel0_25 vss nmos_slvt l=20n nfin=8
Nsel0_25_lp tap50 code0 sel0_25 vddq pmos_slvt l=20n nfin=8
Nsel0_25_hn tap51 code0 sel0_25 vss nmos_slvt l=20n nfin=8
Nsel0_25_hp tap51 code0_b sel0_25 vddq pmos_slvt l=20n nfin=8
Nsel0_26_ln tap52 code0_b sel0_26 vss nmos_slvt l=20n nfin=8
Nsel0_26_lp tap52 code0 sel0_26 vddq pmos_slvt l=20n nfin=8
Nsel0_26_hn tap53 code0 sel0_26 vss nmos_slvt l=20n nfin=8
Nsel0_26_hp tap53 code0_b sel0_26 vddq pmos_slvt l=20n nfin=8
Nsel0_27_ln tap54 code0_b sel0_27 vss nmos_slvt l=20n nfin=8
Nsel0_27_lp tap54 code0 sel0_27 vddq pmos_slvt l=20n nfin=8
Nsel0_27_hn tap55 code0 sel0_27 vss nmos_slvt l=20n nfin=8
Nsel0_27_hp tap55 code0_b sel0_27 vddq pmos_slvt l=20n nfin=8
Nsel0_28_ln tap56 code0_b sel0_28 vss nmos_slvt l=20n nfin=8
Nsel0_28_lp tap56 code0 sel0_28 vddq pmos_slvt l=20n nfin=8
Nsel0_28_hn tap57 code0 sel0_28 vss nmos_slvt l=20n nfin=8
Nsel0_28_hp tap57 code0_b sel0_28 vddq pmos_slvt l=20n nfin=8
Nsel0_29_ln tap58 code0_b sel0_29 vss nmos_slvt l=20n nfin=8
Nsel0_29_lp tap58 code0 sel0_29 vddq pmos_slvt l=20n nfin=8
Nsel0_29_hn tap59 code0 sel0_29 vss nmos_slvt l=20n nfin=8
Nsel0_29_hp tap59 code0_b sel0_29 vddq pmos_slvt l=20n nfin=8
Nsel0_30_ln tap60 code0_b sel0_30 vss nmos_slvt l=20n nfin=8
Nsel0_30_lp tap60 code0 sel0_30 vddq pmos_slvt l=20n nfin=8
Nsel0_30_hn tap61 code0 sel0_30 vss nmos_slvt l=20n nfin=8
Nsel0_30_hp tap61 code0_b sel0_30 vddq pmos_slvt l=20n nfin=8
Nsel0_31_ln tap62 code0_b sel0_31 vss nmos_slvt l=20n nfin=8
Nsel0_31_lp tap62 code0 sel0_31 vddq pmos_slvt l=20n nfin=8
Nsel0_31_hn tap63 code0 sel0_31 vss nmos_slvt l=20n nfin=8
Nsel0_31_hp tap63 code0_b sel0_31 vddq pmos_slvt l=20n nfin=8
Csel0_0 sel0_0 vss {0.15f*cscale*wire}
Csel0_1 sel0_1 vss {0.15f*cscale*wire}
Csel0_2 sel0_2 vss {0.15f*cscale*wire}
Csel0_3 sel0_3 vss {0.15f*cscale*wire}
Csel0_4 sel0_4 vss {0.15f*cscale*wire}
Csel0_5 sel0_5 vss {0.15f*cscale*wire}
Csel0_6 sel0_6 vss {0.15f*cscale*wire}
Csel0_7 sel0_7 vss {0.15f*cscale*wire}
Csel0_8 sel0_8 vss {0.15f*cscale*wire}
Csel0_9 sel0_9 vss {0.15f*cscale*wire}
Csel0_10 sel0_10 vss {0.15f*cscale*wire}
Csel0_11 sel0_11 vss {0.15f*cscale*wire}
Csel0_12 sel0_12 vss {0.15f*cscale*wire}
Csel0_13 sel0_13 vss {0.15f*cscale*wire}
Csel0_14 sel0_14 vss {0.15f*cscale*wire}
Csel0_15 sel0_15 vss {0.15f*cscale*wire}
Csel0_16 sel0_16 vss {0.15f*cscale*wire}
Csel0_17 sel0_17 vss {0.15f*cscale*wire}
Csel0_18 sel0_18 vss {0.15f*cscale*wire}
Csel0_19 sel0_19 vss {0.15f*cscale*wire}
Csel0_20 sel0_20 vss {0.15f*cscale*wire}
Csel0_21 sel0_21 vss {0.15f*cscale*wire}
Csel0_22 sel0_22 vss {0.15f*cscale*wire}
Csel0_23 sel0_23 vss {0.15f*cscale*wire}
Csel0_24 sel0_24 vss {0.15f*cscale*wire}
Csel0_25 sel0_25 vss {0.15f*cscale*wire}
Csel0_26 sel0_26 vss {0.15f*cscale*wire}
Csel0_27 sel0_27 vss {0.15f*cscale*wire}
Csel0_28 sel0_28 vss {0.15f*cscale*wire}
Csel0_29 sel0_29 vss {0.15f*cscale*wire}
Csel0_30 sel0_30 vss {0.15f*cscale*wire}
Csel0_31 sel0_31 vss {0.15f*cscale*wire}
* level 1, 12 fins, selected by code1
Nsel1_0_ln sel0_0 code1_b sel1_0 vss nmos_slvt l=20n nfin=12
Nsel1_0_lp sel0_0 code1 sel1_0 vddq pmos_slvt l=20n nfin=12
Nsel1_0_hn sel0_1 code1 sel1_0 vss nmos_slvt l=20n nfin=12
Nsel1_0_hp sel0_1 code1_b sel1_0 vddq pmos_slvt l=20n nfin=12
Nsel1_1_ln sel0_2 code1_b sel1_1 vss nmos_slvt l=20n nfin=12
Nsel1_1_lp sel0_2 code1 sel1_1 vddq pmos_slvt l=20n nfin=12
Nsel1_1_hn sel0_3 code1 sel1_1 vss nmos_slvt l=20n nfin=12
Nsel1_1_hp sel0_3 code1_b sel1_1 vddq pmos_slvt l=20n nfin=12
Nsel1_2_ln sel0_4 code1_b sel1_2 vss nmos_slvt l=20n nfin=12
Nsel1_2_lp sel0_4 code1 sel1_2 vddq pmos_slvt l=20n nfin=12
Nsel1_2_hn sel0_5 code1 sel1_2 vss nmos_slvt l=20n nfin=12
Nsel1_2_hp sel0_5 code1_b sel1_2 vddq pmos_slvt l=20n nfin=12
Nsel1_3_ln sel0_6 code1_b sel1_3 vss nmos_slvt l=20n nfin=12
Nsel1_3_lp sel0_6 code1 sel1_3 vddq pmos_slvt l=20n nfin=12
Nsel1_3_hn sel0_7 code1 sel1_3 vss nmos_slvt l=20n nfin=12
Nsel1_3_hp sel0_7 code1_b sel1_3 vddq pmos_slvt l=20n nfin=12
Nsel1_4_ln sel0_8 code1_b sel1_4 vss nmos_slvt l=20n nfin=12
Nsel1_4_lp sel0_8 code1 sel1_4 vddq pmos_slvt l=20n nfin=12
Nsel1_4_hn sel0_9 code1 sel1_4 vss nmos_slvt l=20n nfin=12
Nsel1_4_hp sel0_9 code1_b sel1_4 vddq pmos_slvt l=20n nfin=12
Nsel1_5_ln sel0_10 code1_b sel1_5 vss nmos_slvt l=20n nfin=12
Nsel1_5_lp sel0_10 code1 sel1_5 vddq pmos_slvt l=20n nfin=12
Nsel1_5_hn sel0_11 code1 sel1_5 vss nmos_slvt l=20n nfin=12
Nsel1_5_hp sel0_11 code1_b sel1_5 vddq pmos_slvt l=20n nfin=12
Nsel1_6_ln sel0_12 code1_b sel1_6 vss nmos_slvt l=20n nfin=12
Nsel1_6_lp sel0_12 code1 sel1_6 vddq pmos_slvt l=20n nfin=12
Nsel1_6_hn sel0_13 code1 sel1_6 vss nmos_slvt l=20n nfin=12
Nsel1_6_hp sel0_13 code1_b sel1_6 vddq pmos_slvt l=20n nfin=12
Nsel1_7_ln sel0_14 code1_b sel1_7 vss nmos_slvt l=20n nfin=12
Nsel1_7_lp sel0_14 code1 sel1_7 vddq pmos_slvt l=20n nfin=12
Nsel1_7_hn sel0_15 code1 sel1_7 vss nmos_slvt l=20n nfin=12
Nsel1_7_hp sel0_15 code1_b sel1_7 vddq pmos_slvt l=20n nfin=12
Nsel1_8_ln sel0_16 code1_b sel1_8 vss nmos_slvt l=20n nfin=12
Nsel1_8_lp sel0_16 code1 sel1_8 vddq pmos_slvt l=20n nfin=12
Nsel1_8_hn sel0_17 code1 sel1_8 vss nmos_slvt l=20n nfin=12
Nsel1_8_hp sel0_17 code1_b sel1_8 vddq pmos_slvt l=20n nfin=12
Nsel1_9_ln sel0_18 code1_b sel1_9 vss nmos_slvt l=20n nfin=12
Nsel1_9_lp sel0_18 code1 sel1_9 vddq pmos_slvt l=20n nfin=12
Nsel1_9_hn sel0_19 code1 sel1_9 vss nmos_slvt l=20n nfin=12
Nsel1_9_hp sel0_19 code1_b sel1_9 vddq pmos_slvt l=20n nfin=12
Nsel1_10_ln sel0_20 code1_b sel1_10 vss nmos_slvt l=20n nfin=12
Nsel1_10_lp sel0_20 code1 sel1_10 vddq pmos_slvt l=20n nfin=12
Nsel1_10_hn sel0_21 code1 sel1_10 vss nmos_slvt l=20n nfin=12
Nsel1_10_hp sel0_21 code1_b sel1_10 vddq pmos_slvt l=20n nfin=12
Nsel1_11_ln sel0_22 code1_b sel1_11 vss nmos_slvt l=20n nfin=12
Nsel1_11_lp sel0_22 code1 sel1_11 vddq pmos_slvt l=20n nfin=12
Nsel1_11_hn sel0_23 code1 sel1_11 vss nmos_slvt l=20n nfin=12
Nsel1_11_hp sel0_23 code1_b sel1_11 vddq pmos_slvt l=20n nfin=12
Nsel1_12_ln sel0_24 code1_b sel1_12 vss nmos_slvt l=20n nfin=12
Nsel1_12_lp sel0_24 code1 sel1_12 vddq pmos_slvt l=20n nfin=12
Nsel1_12_hn sel0_25 code1 sel1_12 vss nmos_slvt l=20n nfin=12
Nsel1_12_hp sel0_25 code1_b sel1_12 vddq pmos_slvt l=20n nfin=12
Nsel1_13_ln sel0_26 code1_b sel1_13 vss nmos_slvt l=20n nfin=12
Nsel1_13_lp sel0_26 code1 sel1_13 vddq pmos_slvt l=20n nfin=12
Nsel1_13_hn sel0_27 code1 sel1_13 vss nmos_slvt l=20n nfin=12
Nsel1_13_hp sel0_27 code1_b sel1_13 vddq pmos_slvt l=20n nfin=12
Nsel1_14_ln sel0_28 code1_b sel1_14 vss nmos_slvt l=20n nfin=12
Nsel1_14_lp sel0_28 code1 sel1_14 vddq pmos_slvt l=20n nfin=12
Nsel1_14_hn sel0_29 code1 sel1_14 vss nmos_slvt l=20n nfin=12
Nsel1_14_hp sel0_29 code1_b sel1_14 vddq pmos_slvt l=20n nfin=12
Nsel1_15_ln sel0_30 code1_b sel1_15 vss nmos_slvt l=20n nfin=12
Nsel1_15_lp sel0_30 code1 sel1_15 vddq pmos_slvt l=20n nfin=12
Nsel1_15_hn sel0_31 code1 sel1_15 vss nmos_slvt l=20n nfin=12
Nsel1_15_hp sel0_31 code1_b sel1_15 vddq pmos_slvt l=20n nfin=12
Csel1_0 sel1_0 vss {0.15f*cscale*wire}
Csel1_1 sel1_1 vss {0.15f*cscale*wire}
Csel1_2 sel1_2 vss {0.15f*cscale*wire}
Csel1_3 sel1_3 vss {0.15f*cscale*wire}
Csel1_4 sel1_4 vss {0.15f*cscale*wire}
Csel1_5 sel1_5 vss {0.15f*cscale*wire}
Csel1_6 sel1_6 vss {0.15f*cscale*wire}
Csel1_7 sel1_7 vss {0.15f*cscale*wire}
Csel1_8 sel1_8 vss {0.15f*cscale*wire}
Csel1_9 sel1_9 vss {0.15f*cscale*wire}
Csel1_10 sel1_10 vss {0.15f*cscale*wire}
Csel1_11 sel1_11 vss {0.15f*cscale*wire}
Csel1_12 sel1_12 vss {0.15f*cscale*wire}
Csel1_13 sel1_13 vss {0.15f*cscale*wire}
Csel1_14 sel1_14 vss {0.15f*cscale*wire}
Csel1_15 sel1_15 vss {0.15f*cscale*wire}
* level 2, 16 fins, selected by code2
Nsel2_0_ln sel1_0 code2_b sel2_0 vss nmos_slvt l=20n nfin=16
Nsel2_0_lp sel1_0 code2 sel2_0 vddq pmos_slvt l=20n nfin=16
Nsel2_0_hn sel1_1 code2 sel2_0 vss nmos_slvt l=20n nfin=16
Nsel2_0_hp sel1_1 code2_b sel2_0 vddq pmos_slvt l=20n nfin=16
Nsel2_1_ln sel1_2 code2_b sel2_1 vss nmos_slvt l=20n nfin=16
Nsel2_1_lp sel1_2 code2 sel2_1 vddq pmos_slvt l=20n nfin=16
Nsel2_1_hn sel1_3 code2 sel2_1 vss nmos_slvt l=20n nfin=16
Nsel2_1_hp sel1_3 code2_b sel2_1 vddq pmos_slvt l=20n nfin=16
Nsel2_2_ln sel1_4 code2_b sel2_2 vss nmos_slvt l=20n nfin=16
Nsel2_2_lp sel1_4 code2 sel2_2 vddq pmos_slvt l=20n nfin=16
Nsel2_2_hn sel1_5 code2 sel2_2 vss nmos_slvt l=20n nfin=16
Nsel2_2_hp sel1_5 code2_b sel2_2 vddq pmos_slvt l=20n nfin=16
Nsel2_3_ln sel1_6 code2_b sel2_3 vss nmos_slvt l=20n nfin=16
Nsel2_3_lp sel1_6 code2 sel2_3 vddq pmos_slvt l=20n nfin=16
Nsel2_3_hn sel1_7 code2 sel2_3 vss nmos_slvt l=20n nfin=16
Nsel2_3_hp sel1_7 code2_b sel2_3 vddq pmos_slvt l=20n nfin=16
Nsel2_4_ln sel1_8 code2_b sel2_4 vss nmos_slvt l=20n nfin=16
Nsel2_4_lp sel1_8 code2 sel2_4 vddq pmos_slvt l=20n nfin=16
Nsel2_4_hn sel1_9 code2 sel2_4 vss nmos_slvt l=20n nfin=16
Nsel2_4_hp sel1_9 code2_b sel2_4 vddq pmos_slvt l=20n nfin=16
Nsel2_5_ln sel1_10 code2_b sel2_5 vss nmos_slvt l=20n nfin=16
Nsel2_5_lp sel1_10 code2 sel2_5 vddq pmos_slvt l=20n nfin=16
Nsel2_5_hn sel1_11 code2 sel2_5 vss nmos_slvt l=20n nfin=16
Nsel2_5_hp sel1_11 code2_b sel2_5 vddq pmos_slvt l=20n nfin=16
Nsel2_6_ln sel1_12 code2_b sel2_6 vss nmos_slvt l=20n nfin=16
Nsel2_6_lp sel1_12 code2 sel2_6 vddq pmos_slvt l=20n nfin=16
Nsel2_6_hn sel1_13 code2 sel2_6 vss nmos_slvt l=20n nfin=16
Nsel2_6_hp sel1_13 code2_b sel2_6 vddq pmos_slvt l=20n nfin=16
Nsel2_7_ln sel1_14 code2_b sel2_7 vss nmos_slvt l=20n nfin=16
Nsel2_7_lp sel1_14 code2 sel2_7 vddq pmos_slvt l=20n nfin=16
Nsel2_7_hn sel1_15 code2 sel2_7 vss nmos_slvt l=20n nfin=16
Nsel2_7_hp sel1_15 code2_b sel2_7 vddq pmos_slvt l=20n nfin=16
Csel2_0 sel2_0 vss {0.15f*cscale*wire}
Csel2_1 sel2_1 vss {0.15f*cscale*wire}
Csel2_2 sel2_2 vss {0.15f*cscale*wire}
Csel2_3 sel2_3 vss {0.15f*cscale*wire}
Csel2_4 sel2_4 vss {0.15f*cscale*wire}
Csel2_5 sel2_5 vss {0.15f*cscale*wire}
Csel2_6 sel2_6 vss {0.15f*cscale*wire}
Csel2_7 sel2_7 vss {0.15f*cscale*wire}
* level 3, 24 fins, selected by code3
Nsel3_0_ln sel2_0 code3_b sel3_0 vss nmos_slvt l=20n nfin=24
Nsel3_0_lp sel2_0 code3 sel3_0 vddq pmos_slvt l=20n nfin=24
Nsel3_0_hn sel2_1 code3 sel3_0 vss nmos_slvt l=20n nfin=24
Nsel3_0_hp sel2_1 code3_b sel3_0 vddq pmos_slvt l=20n nfin=24
Nsel3_1_ln sel2_2 code3_b sel3_1 vss nmos_slvt l=20n nfin=24
Nsel3_1_lp sel2_2 code3 sel3_1 vddq pmos_slvt l=20n nfin=24
Nsel3_1_hn sel2_3 code3 sel3_1 vss nmos_slvt l=20n nfin=24
Nsel3_1_hp sel2_3 code3_b sel3_1 vddq pmos_slvt l=20n nfin=24
Nsel3_2_ln sel2_4 code3_b sel3_2 vss nmos_slvt l=20n nfin=24
Nsel3_2_lp sel2_4 code3 sel3_2 vddq pmos_slvt l=20n nfin=24
Nsel3_2_hn sel2_5 code3 sel3_2 vss nmos_slvt l=20n nfin=24
Nsel3_2_hp sel2_5 code3_b sel3_2 vddq pmos_slvt l=20n nfin=24
Nsel3_3_ln sel2_6 code3_b sel3_3 vss nmos_slvt l=20n nfin=24
Nsel3_3_lp sel2_6 code3 sel3_3 vddq pmos_slvt l=20n nfin=24
Nsel3_3_hn sel2_7 code3 sel3_3 vss nmos_slvt l=20n nfin=24
Nsel3_3_hp sel2_7 code3_b sel3_3 vddq pmos_slvt l=20n nfin=24
Csel3_0 sel3_0 vss {0.15f*cscale*wire}
Csel3_1 sel3_1 vss {0.15f*cscale*wire}
Csel3_2 sel3_2 vss {0.15f*cscale*wire}
Csel3_3 sel3_3 vss {0.15f*cscale*wire}
* level 4, 32 fins, selected by code4
Nsel4_0_ln sel3_0 code4_b sel4_0 vss nmos_slvt l=20n nfin=32
Nsel4_0_lp sel3_0 code4 sel4_0 vddq pmos_slvt l=20n nfin=32
Nsel4_0_hn sel3_1 code4 sel4_0 vss nmos_slvt l=20n nfin=32
Nsel4_0_hp sel3_1 code4_b sel4_0 vddq pmos_slvt l=20n nfin=32
Nsel4_1_ln sel3_2 code4_b sel4_1 vss nmos_slvt l=20n nfin=32
Nsel4_1_lp sel3_2 code4 sel4_1 vddq pmos_slvt l=20n nfin=32
Nsel4_1_hn sel3_3 code4 sel4_1 vss nmos_slvt l=20n nfin=32
Nsel4_1_hp sel3_3 code4_b sel4_1 vddq pmos_slvt l=20n nfin=32
Csel4_0 sel4_0 vss {0.15f*cscale*wire}
Csel4_1 sel4_1 vss {0.15f*cscale*wire}
* level 5, 48 fins, selected by code5
Nsel5_0_ln sel4_0 code5_b vref vss nmos_slvt l=20n nfin=48
Nsel5_0_lp sel4_0 code5 vref vddq pmos_slvt l=20n nfin=48
Nsel5_0_hn sel4_1 code5 vref vss nmos_slvt l=20n nfin=48
Nsel5_0_hp sel4_1 code5_b vref vddq pmos_slvt l=20n nfin=48

* decoupling, also takes the slicer kickback
Cdecouple vref vss {0.5p*cscale}
.ends
