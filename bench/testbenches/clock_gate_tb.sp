* clock_gate testbench at tt: en falls and rises while ck is high, the gate drives a delay stage
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/clock_buffer.sp
.include ../../spice/clock_gate.sp
.include ../../spice/delay_stage.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option klu

* supplies, ramped from zero
Vvdd vdd 0 pwl(0 0 50p {vdd})

* 2 GHz clock through 50 ohm, 20 ps edges (20-80), restored
Vck ck_src 0 pulse(0 {vdd} 300p 33.3p 33.3p 216.7p 500p)
Rck ck_src ck_pin 50
Xbuffer ck_pin ck vdd 0 clock_buffer

* enable: falls 230 ps into a high phase, rises 120 ps into a later one
Ven en 0 pwl(0 0 50p {vdd} 1030p {vdd} 1060p 0 1420p 0 1450p {vdd})

Xgate ck en out vdd 0 clock_gate
Xstage out line1 tap0 vdd 0 delay_stage
Cline1 line1 0 1f
Ctap0 tap0 0 0.5f

.tran 1p 2.4n uic
.meas tran delay_rise trig v(ck) val={vdd/2} rise=1 td=750p targ v(out) val={vdd/2} rise=1 td=750p
.meas tran delay_fall trig v(ck) val={vdd/2} fall=1 td=750p targ v(out) val={vdd/2} fall=1 td=750p
.meas tran last_width trig v(out) val={vdd/2} rise=1 td=750p targ v(out) val={vdd/2} fall=1 td=750p
.meas tran gated_max max v(out) from=1130p to=1790p
.meas tran back_rise trig v(ck) val={vdd/2} rise=1 td=1750p targ v(out) val={vdd/2} rise=1 td=1750p
.meas tran out_edge trig v(out) val={0.2*vdd} rise=1 td=750p targ v(out) val={0.8*vdd} rise=1 td=750p
.end
