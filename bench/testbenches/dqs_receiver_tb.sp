* dqs_receiver testbench at tt: delay, duty cycle, current, gating and the idle level
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.include ../../spice/dqs_receiver.sp
.include ../../spice/strobe_mux.sp
.include ../../spice/delay_stage.sp

* kit buffer BUFx2_ASAP7_75t_R, transistors only, for hand runs
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}

* DQS legs 0.175 V to VDDQ, 30 ps 20-80% edges, through 40 ohm onto the pad capacitance
* Ten 4 GHz cycles from 200 ps, then both legs go to VDDQ as when the DRAM lets go.
Vdqs_t dqs_t_src 0 dc {vdd} pwl(0 0.175
+ 200p 0.175 250p {vdd} 325p {vdd} 375p 0.175 450p 0.175 500p {vdd} 575p {vdd} 625p 0.175
+ 700p 0.175 750p {vdd} 825p {vdd} 875p 0.175 950p 0.175 1000p {vdd} 1075p {vdd} 1125p 0.175
+ 1200p 0.175 1250p {vdd} 1325p {vdd} 1375p 0.175 1450p 0.175 1500p {vdd} 1575p {vdd} 1625p 0.175
+ 1700p 0.175 1750p {vdd} 1825p {vdd} 1875p 0.175 1950p 0.175 2000p {vdd} 2075p {vdd} 2125p 0.175
+ 2200p 0.175 2250p {vdd} 2325p {vdd} 2375p 0.175 2450p 0.175 2500p {vdd} 2575p {vdd} 2625p 0.175
+ 2750p 0.175 2800p {vdd}
+ )
Rdqs_t dqs_t_src dqs_t 40
Cdqs_t dqs_t 0 200f
Vdqs_c dqs_c_src 0 dc {vdd} pwl(0 {vdd}
+ 200p {vdd} 250p 0.175 325p 0.175 375p {vdd} 450p {vdd} 500p 0.175 575p 0.175 625p {vdd}
+ 700p {vdd} 750p 0.175 825p 0.175 875p {vdd} 950p {vdd} 1000p 0.175 1075p 0.175 1125p {vdd}
+ 1200p {vdd} 1250p 0.175 1325p 0.175 1375p {vdd} 1450p {vdd} 1500p 0.175 1575p 0.175 1625p {vdd}
+ 1700p {vdd} 1750p 0.175 1825p 0.175 1875p {vdd} 1950p {vdd} 2000p 0.175 2075p 0.175 2125p {vdd}
+ 2200p {vdd} 2250p 0.175 2325p 0.175 2375p {vdd} 2450p {vdd} 2500p 0.175 2575p 0.175 2625p {vdd}
+ 2750p {vdd} 2800p {vdd}
+ )
Rdqs_c dqs_c_src dqs_c 40
Cdqs_c dqs_c 0 200f

* en drops halfway through the fifth high phase and returns halfway through the seventh
Ven en_src 0 pwl(0 {vdd} 1260p {vdd} 1280p 0 1760p 0 1780p {vdd})
Xen 0 vdd en_src en BUFx2_ASAP7_75t_R

Xdut dqs_t dqs_c en out vdd vddq 0 dqs_receiver

* next stages on their own supply: the strobe_mux in mission mode, the wire between them,
* and the read slave's first stage
Vvdd_load vdd_load 0 {vdd}
Vcal cal 0 0
Vck ck 0 0
Cwire out 0 0.5f
Xmux out ck cal muxed vdd_load 0 strobe_mux
Xslave muxed slave_out slave_tap vdd_load 0 delay_stage

.tran 0.5p 3900p
.control
run
let diff = v(dqs_t) - v(dqs_c)
let half = v(vdd)[0] / 2
* delay from the differential crossing, cycles 2 to 4
meas tran rise2 trig diff val=0 rise=2 targ v(out) val=$&half rise=1 td=450p
meas tran fall2 trig diff val=0 fall=2 targ v(out) val=$&half fall=1 td=575p
meas tran rise3 trig diff val=0 rise=3 targ v(out) val=$&half rise=1 td=700p
meas tran fall3 trig diff val=0 fall=3 targ v(out) val=$&half fall=1 td=825p
meas tran rise4 trig diff val=0 rise=4 targ v(out) val=$&half rise=1 td=950p
meas tran fall4 trig diff val=0 fall=4 targ v(out) val=$&half fall=1 td=1075p
let rise_ps = (rise2 + rise3 + rise4) / 3 * 1e12
let fall_ps = (fall2 + fall3 + fall4) / 3 * 1e12
let dcd_ps = abs(rise_ps - fall_ps)
echo "rise_ps $&rise_ps fall_ps $&fall_ps dcd_ps $&dcd_ps"
* pad to the slave line's input, through the mux
meas tran muxed_rise trig diff val=0 rise=3 targ v(muxed) val=$&half rise=1 td=700p
meas tran muxed_fall trig diff val=0 fall=3 targ v(muxed) val=$&half fall=1 td=825p
let muxed_ps = (muxed_rise + muxed_fall) / 2 * 1e12
echo "muxed_ps $&muxed_ps"
* supply current while toggling and at idle
meas tran toggling_vdd avg i(vvdd) from=450p to=1200p
meas tran toggling_vddq avg i(vvddq) from=450p to=1200p
meas tran idle_vdd avg i(vvdd) from=3400p to=3900p
meas tran idle_vddq avg i(vvddq) from=3400p to=3900p
let toggling_ua = -(toggling_vdd + toggling_vddq) * 1e6
let idle_ua = -(idle_vdd + idle_vddq) * 1e6
echo "toggling_ua $&toggling_ua idle_ua $&idle_ua"
* out while en is low after the cut pulse, and at idle with en high
meas tran gated_max max v(out) from=1410p to=1860p
meas tran idle_max max v(out) from=3100p to=3900p
* idle margin: dqs_c pulled below VDDQ with dqs_t at VDDQ until out goes high
alter ven dc = 0.7
dc vdqs_c 0.7 0.5 -0.5m
meas dc trip when v(out)=0.35 cross=1
let idle_margin_mv = (0.7 - trip) * 1e3
echo "idle_margin_mv $&idle_margin_mv"
.endc
.end
