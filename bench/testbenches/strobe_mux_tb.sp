* strobe_mux testbench at tt: DQS to out in mission mode, CK to out in cal mode
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.include ../../spice/strobe_mux.sp
.include ../../spice/delay_stage.sp

* kit buffer BUFx2_ASAP7_75t_R, transistors only, for hand runs
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends

* strobe driver, the drive of the receiver's output nor
.subckt driver a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends

* supplies
Vvdd vdd 0 {vdd}

* 4 GHz strobe and clock, each through two inverters; the clock trails by 50 ps
Vdqs dqs_src 0 pulse(0 {vdd} 200p 20p 20p 105p 250p)
Xdqs1 dqs_src dqs_mid vdd 0 driver
Xdqs2 dqs_mid dqs vdd 0 driver
Vck ck_src 0 pulse(0 {vdd} 250p 20p 20p 105p 250p)
Xck1 ck_src ck_mid vdd 0 driver
Xck2 ck_mid ck vdd 0 driver
Cdqs dqs 0 0.5f
Cck ck 0 0.5f

* cal rises at 1.6 ns
Vcal cal_src 0 pwl(0 0 1.6n 0 1.62n {vdd})
Xcal 0 vdd cal_src cal BUFx2_ASAP7_75t_R

Xdut dqs ck cal out vdd 0 strobe_mux

* the read slave's first two stages; the first one's delay is the yardstick for the mux
Xstage0 out line1 tap0 vdd 0 delay_stage
Xstage1 line1 line2 tap1 vdd 0 delay_stage

.tran 0.5p 3.2n
.control
run
let half = v(vdd)[0] / 2
* dqs to out, edges 2 to 4
meas tran dqs_rise2 trig v(dqs) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran dqs_fall2 trig v(dqs) val=$&half fall=2 targ v(out) val=$&half fall=2
meas tran dqs_rise3 trig v(dqs) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran dqs_fall3 trig v(dqs) val=$&half fall=3 targ v(out) val=$&half fall=3
meas tran dqs_rise4 trig v(dqs) val=$&half rise=4 targ v(out) val=$&half rise=4
meas tran dqs_fall4 trig v(dqs) val=$&half fall=4 targ v(out) val=$&half fall=4
let dqs_rise_ps = (dqs_rise2 + dqs_rise3 + dqs_rise4) / 3 * 1e12
let dqs_fall_ps = (dqs_fall2 + dqs_fall3 + dqs_fall4) / 3 * 1e12
echo "dqs_rise_ps $&dqs_rise_ps dqs_fall_ps $&dqs_fall_ps"
meas tran stage_rise trig v(out) val=$&half rise=3 targ v(line1) val=$&half rise=3
meas tran stage_fall trig v(out) val=$&half fall=3 targ v(line1) val=$&half fall=3
let stage_ps = (stage_rise + stage_fall) / 2 * 1e12
let mux_stages = (dqs_rise_ps + dqs_fall_ps) / 2 / stage_ps
echo "stage_ps $&stage_ps mux_stages $&mux_stages"
* ck to out once cal is high
meas tran ck_rise9 trig v(ck) val=$&half rise=9 targ v(out) val=$&half rise=1 td=2250p
meas tran ck_fall9 trig v(ck) val=$&half fall=9 targ v(out) val=$&half fall=1 td=2250p
meas tran ck_rise10 trig v(ck) val=$&half rise=10 targ v(out) val=$&half rise=1 td=2500p
meas tran ck_fall10 trig v(ck) val=$&half fall=10 targ v(out) val=$&half fall=1 td=2500p
meas tran ck_rise11 trig v(ck) val=$&half rise=11 targ v(out) val=$&half rise=1 td=2750p
meas tran ck_fall11 trig v(ck) val=$&half fall=11 targ v(out) val=$&half fall=1 td=2750p
let ck_rise_ps = (ck_rise9 + ck_rise10 + ck_rise11) / 3 * 1e12
let ck_fall_ps = (ck_fall9 + ck_fall10 + ck_fall11) / 3 * 1e12
echo "ck_rise_ps $&ck_rise_ps ck_fall_ps $&ck_fall_ps"
.endc
.end
