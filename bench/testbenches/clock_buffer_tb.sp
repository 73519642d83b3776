* clock_buffer testbench at tt: four bench phases, each loading two serialisers, CK0 and CK180 also a clock gate
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/clock_buffer.sp
.include ../../spice/clock_gate.sp
.include ../../spice/flop.sp
.include ../../spice/serialiser.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option klu

* supplies, ramped from zero
Vvdd vdd 0 pwl(0 0 50p {vdd})
Vhigh high 0 pwl(0 0 50p {vdd})

* 2 GHz phases through 50 ohm, 20 ps edges (20-80)
Vck0 ck0_src 0 pulse(0 {vdd} 300p 33.3p 33.3p 216.7p 500p)
Vck90 ck90_src 0 pulse(0 {vdd} 425p 33.3p 33.3p 216.7p 500p)
Vck180 ck180_src 0 pulse(0 {vdd} 550p 33.3p 33.3p 216.7p 500p)
Vck270 ck270_src 0 pulse(0 {vdd} 675p 33.3p 33.3p 216.7p 500p)
Rck0 ck0_src ck0_pin 50
Rck90 ck90_src ck90_pin 50
Rck180 ck180_src ck180_pin 50
Rck270 ck270_src ck270_pin 50
Xbuffer0 ck0_pin ck0 vdd 0 clock_buffer
Xbuffer90 ck90_pin ck90 vdd 0 clock_buffer
Xbuffer180 ck180_pin ck180 vdd 0 clock_buffer
Xbuffer270 ck270_pin ck270 vdd 0 clock_buffer

* lane loads: DQ and DQS serialisers, master and detector gates
Xserialiser_dq high 0 high 0 ck0 ck90 ck180 ck270 dq_out vdd 0 serialiser
Xserialiser_dqs high 0 high 0 ck0 ck90 ck180 ck270 dqs_out vdd 0 serialiser
Xgate_master ck0 high master_in vdd 0 clock_gate
Xgate_detector ck180 high detector_clock vdd 0 clock_gate
Cmaster_in master_in 0 0.5f
Cdetector_clock detector_clock 0 0.5f

.tran 1p 1.6n uic
.meas tran pin0 when v(ck0_pin)={vdd/2} rise=1 td=750p
.meas tran pin90 when v(ck90_pin)={vdd/2} rise=1 td=850p
.meas tran pin180 when v(ck180_pin)={vdd/2} rise=1 td=1000p
.meas tran pin270 when v(ck270_pin)={vdd/2} rise=1 td=1100p
.meas tran out0 when v(ck0)={vdd/2} rise=1 td=750p
.meas tran out90 when v(ck90)={vdd/2} rise=1 td=850p
.meas tran out180 when v(ck180)={vdd/2} rise=1 td=1000p
.meas tran out270 when v(ck270)={vdd/2} rise=1 td=1100p
.meas tran delay0 param='out0-pin0'
.meas tran delay90 param='out90-pin90'
.meas tran delay180 param='out180-pin180'
.meas tran delay270 param='out270-pin270'
.meas tran added90 param='delay90-delay0'
.meas tran added180 param='delay180-delay0'
.meas tran added270 param='delay270-delay0'
.meas tran high0 trig v(ck0) val={vdd/2} rise=1 td=750p targ v(ck0) val={vdd/2} fall=1 td=750p
.end
