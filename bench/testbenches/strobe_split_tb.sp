* strobe_split testbench at tt: a delay_line output inverter drives it, each output clocks a slicer
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/clock_buffer.sp
.include ../../spice/strobe_split.sp
.include ../../spice/slicer.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option klu

* supplies and slicer levels, ramped because the slicer's operating point may not converge
Vvdd vdd 0 pwl(0 0 50p {vdd})
Vvddq vddq 0 pwl(0 0 50p {vdd})
Vvref vref 0 pwl(0 0 50p {0.7*vdd})
Vhigh high 0 pwl(0 0 50p {vdd})

* 2 GHz clock through 50 ohm, 20 ps edges (20-80), restored
Vck ck_src 0 pulse(0 {vdd} 100p 33.3p 33.3p 216.7p 500p)
Rck ck_src ck_pin 50
Xbuffer ck_pin ck vdd 0 clock_buffer

* stand-in for the delay_line output inverter
Nline_n in ck 0 0 nmos_rvt l=20n nfin=6
Nline_p in ck vdd vdd pmos_rvt l=20n nfin=6

Xsplit in t c vdd 0 strobe_split
Xslicer_t high vref t 0 0 0 0 0 0 qt qtb vdd vddq 0 slicer
Xslicer_c high vref c 0 0 0 0 0 0 qc qcb vdd vddq 0 slicer

.tran 1p 1.3n uic
.meas tran t_rise when v(t)={vdd/2} rise=1 td=700p
.meas tran c_fall when v(c)={vdd/2} fall=1 td=700p
.meas tran t_fall when v(t)={vdd/2} fall=1 td=700p
.meas tran c_rise when v(c)={vdd/2} rise=1 td=700p
.meas tran in_rise when v(in)={vdd/2} rise=1 td=700p
.meas tran skew_rise param='t_rise-c_fall'
.meas tran skew_fall param='t_fall-c_rise'
.meas tran delay_t param='t_rise-in_rise'
.meas tran t_edge trig v(t) val={0.2*vdd} rise=1 td=700p targ v(t) val={0.8*vdd} rise=1 td=700p
.end
