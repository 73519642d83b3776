* slicer testbench at tt: decision time for a 5 mV input of either sign, and kickback
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.include ../../spice/slicer.sp

* kit buffer BUFx2_ASAP7_75t_R, transistors only, for hand runs
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends

* supplies ramped from zero and static inputs
* The run starts without an operating point, because at ff the one of the kit buffers
* often fails to converge.
Vvdd vdd 0 pwl(0 0 50p {vdd})
Vvddq vddq 0 pwl(0 0 50p {vdd})
Vlow low 0 0
Xtrim0 0 vdd low trim0 BUFx2_ASAP7_75t_R
Xtrim1 0 vdd low trim1 BUFx2_ASAP7_75t_R
Xtrim2 0 vdd low trim2 BUFx2_ASAP7_75t_R
Xtrim3 0 vdd low trim3 BUFx2_ASAP7_75t_R
Xtrim_sign 0 vdd low trim_sign BUFx2_ASAP7_75t_R
Xcal 0 vdd low cal BUFx2_ASAP7_75t_R

* 4 GHz clock, first rising edge at 150 ps
Vclock clock_src 0 pulse(0 {vdd} 150p 33.3p 33.3p 91.7p 250p)
Xclock 0 vdd clock_src clk BUFx2_ASAP7_75t_R

* vref at 0.7 VDDQ through the DAC's output resistance and decoupling
Vref vref_src 0 {0.7*vdd}
Rref vref_src vref 3k
Cref vref 0 0.5p

* pad 5 mV above and below vref in turn, moved while the clock is low
Vpad pad_src 0 pwl(0 {0.7*vdd+5m}
+ 295p {0.7*vdd+5m} 305p {0.7*vdd-5m}
+ 545p {0.7*vdd-5m} 555p {0.7*vdd+5m}
+ 795p {0.7*vdd+5m} 805p {0.7*vdd-5m}
+ 1045p {0.7*vdd-5m} 1055p {0.7*vdd+5m}
+ 1295p {0.7*vdd+5m} 1305p {0.7*vdd-5m}
+ 1545p {0.7*vdd-5m} 1555p {0.7*vdd+5m}
+ 1795p {0.7*vdd+5m} 1805p {0.7*vdd-5m}
+ 2045p {0.7*vdd-5m} 2055p {0.7*vdd+5m}
+ 2295p {0.7*vdd+5m} 2305p {0.7*vdd-5m}
+ )
Rpad pad_src pad 24
Cpad pad 0 200f
.ic v(vref)={0.7*vdd} v(pad)={0.7*vdd+5m}

Xdut pad vref clk cal trim0 trim1 trim2 trim3 trim_sign q qb vdd vddq 0 slicer

* demux input stand-in on each output
Cq q 0 1f
Cqb qb 0 1f

.control
tran 1p 2.65n 0 1p uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let worst = 0
* clock edge to the later of q and qb, cycles 3 to 9
meas tran q3 trig v(clk) val=$&half rise=3 targ v(q) val=$&half cross=1 td=650p
meas tran qb3 trig v(clk) val=$&half rise=3 targ v(qb) val=$&half cross=1 td=650p
let worst = max(worst, max(q3, qb3))
meas tran q4 trig v(clk) val=$&half rise=4 targ v(q) val=$&half cross=1 td=900p
meas tran qb4 trig v(clk) val=$&half rise=4 targ v(qb) val=$&half cross=1 td=900p
let worst = max(worst, max(q4, qb4))
meas tran q5 trig v(clk) val=$&half rise=5 targ v(q) val=$&half cross=1 td=1150p
meas tran qb5 trig v(clk) val=$&half rise=5 targ v(qb) val=$&half cross=1 td=1150p
let worst = max(worst, max(q5, qb5))
meas tran q6 trig v(clk) val=$&half rise=6 targ v(q) val=$&half cross=1 td=1400p
meas tran qb6 trig v(clk) val=$&half rise=6 targ v(qb) val=$&half cross=1 td=1400p
let worst = max(worst, max(q6, qb6))
meas tran q7 trig v(clk) val=$&half rise=7 targ v(q) val=$&half cross=1 td=1650p
meas tran qb7 trig v(clk) val=$&half rise=7 targ v(qb) val=$&half cross=1 td=1650p
let worst = max(worst, max(q7, qb7))
meas tran q8 trig v(clk) val=$&half rise=8 targ v(q) val=$&half cross=1 td=1900p
meas tran qb8 trig v(clk) val=$&half rise=8 targ v(qb) val=$&half cross=1 td=1900p
let worst = max(worst, max(q8, qb8))
meas tran q9 trig v(clk) val=$&half rise=9 targ v(q) val=$&half cross=1 td=2150p
meas tran qb9 trig v(clk) val=$&half rise=9 targ v(qb) val=$&half cross=1 td=2150p
let worst = max(worst, max(q9, qb9))
let decision_ps = worst * 1e12
echo "decision_ps $&decision_ps"
* kickback seen on vref and at the pad
meas tran vref_pp pp v(vref) from=900p to=2.65n
meas tran sense_pp pp v(xdut.sense_n) from=900p to=2.65n
.endc
.end
