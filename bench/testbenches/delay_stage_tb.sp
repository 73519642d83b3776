* delay_stage testbench at tt: a chain of six stages, each tap on an open mux pass gate
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/clock_buffer.sp
.include ../../spice/delay_stage.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option klu

* supplies, ramped from zero
Vvdd vdd 0 pwl(0 0 50p {vdd})

* 2 GHz clock through 50 ohm, 20 ps edges (20-80), restored
Vck ck_src 0 pulse(0 {vdd} 300p 33.3p 33.3p 216.7p 500p)
Rck ck_src ck_pin 50
Xbuffer ck_pin line0 vdd 0 clock_buffer

Xstage0 line0 line1 tap0 vdd 0 delay_stage
Xstage1 line1 line2 tap1 vdd 0 delay_stage
Xstage2 line2 line3 tap2 vdd 0 delay_stage
Xstage3 line3 line4 tap3 vdd 0 delay_stage
Xstage4 line4 line5 tap4 vdd 0 delay_stage
Xstage5 line5 line6 tap5 vdd 0 delay_stage

* tap loads: the first-level pass gate of a tap_mux, switched off
.subckt tap_load tap vdd vss
Nn tap vss group vss nmos_rvt l=20n nfin=4
Np tap vdd group vdd pmos_rvt l=20n nfin=4
Cgroup group vss 0.5f
.ends
Xload0 tap0 vdd 0 tap_load
Xload1 tap1 vdd 0 tap_load
Xload2 tap2 vdd 0 tap_load
Xload3 tap3 vdd 0 tap_load
Xload4 tap4 vdd 0 tap_load
Xload5 tap5 vdd 0 tap_load
Xload6 line6 line7 tap6 vdd 0 delay_stage

.tran 1p 1.6n uic
.meas tran stage_rise trig v(line2) val={vdd/2} rise=1 td=750p targ v(line4) val={vdd/2} rise=1 td=750p
.meas tran stage_fall trig v(line2) val={vdd/2} fall=1 td=1000p targ v(line4) val={vdd/2} fall=1 td=1000p
.meas tran stage_delay param='(stage_rise+stage_fall)/4'
.meas tran tap_spacing trig v(tap2) val={vdd/2} rise=1 td=750p targ v(tap3) val={vdd/2} rise=1 td=750p
.meas tran tap_lag trig v(line2) val={vdd/2} rise=1 td=750p targ v(tap2) val={vdd/2} rise=1 td=750p
.meas tran tap_edge trig v(tap3) val={0.2*vdd} rise=1 td=750p targ v(tap3) val={0.8*vdd} rise=1 td=750p
.end
