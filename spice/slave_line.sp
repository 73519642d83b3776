* slave_line: 32 stages, tap mux, phase mixer
.subckt slave_line in coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 out vdd vss

* stages
Xstage0 in line1 tap0 vdd vss delay_stage
Xstage1 line1 line2 tap1 vdd vss delay_stage
Xstage2 line2 line3 tap2 vdd vss delay_stage
Xstage3 line3 line4 tap3 vdd vss delay_stage
Xstage4 line4 line5 tap4 vdd vss delay_stage
Xstage5 line5 line6 tap5 vdd vss delay_stage
Xstage6 line6 line7 tap6 vdd vss delay_stage
Xstage7 line7 line8 tap7 vdd vss delay_stage
Xstage8 line8 line9 tap8 vdd vss delay_stage
Xstage9 line9 line10 tap9 vdd vss delay_stage
Xstage10 line10 line11 tap10 vdd vss delay_stage
Xstage11 line11 line12 tap11 vdd vss delay_stage
Xstage12 line12 line13 tap12 vdd vss delay_stage
Xstage13 line13 line14 tap13 vdd vss delay_stage
Xstage14 line14 line15 tap14 vdd vss delay_stage
Xstage15 line15 line16 tap15 vdd vss delay_stage
Xstage16 line16 line17 tap16 vdd vss delay_stage
Xstage17 line17 line18 tap17 vdd vss delay_stage
Xstage18 line18 line19 tap18 vdd vss delay_stage
Xstage19 line19 line20 tap19 vdd vss delay_stage
Xstage20 line20 line21 tap20 vdd vss delay_stage
Xstage21 line21 line22 tap21 vdd vss delay_stage
Xstage22 line22 line23 tap22 vdd vss delay_stage
Xstage23 line23 line24 tap23 vdd vss delay_stage
Xstage24 line24 line25 tap24 vdd vss delay_stage
Xstage25 line25 line26 tap25 vdd vss delay_stage
Xstage26 line26 line27 tap26 vdd vss delay_stage
Xstage27 line27 line28 tap27 vdd vss delay_stage
Xstage28 line28 line29 tap28 vdd vss delay_stage
Xstage29 line29 line30 tap29 vdd vss delay_stage
Xstage30 line30 line31 tap30 vdd vss delay_stage
Xstage31 line31 line32 tap31 vdd vss delay_stage

* dummy stage, loads stage 31 like the others
Xdummy line32 line33 tap32 vdd vss delay_stage

* tap selection and mixing
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 even odd vdd vss slave_tap_mux
Xmixer even odd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 mixed vdd vss phase_mixer

* output inverter
* 6 fins: drives a flop input or a strobe_split
Noutn out mixed vss vss nmos_rvt l=20n nfin=6
Noutp out mixed vdd vdd pmos_rvt l=20n nfin=6

* wire load
Cw_out out vss {0.5f*cscale*wire}
.ends
