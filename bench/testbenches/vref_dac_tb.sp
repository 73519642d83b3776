* vref_dac testbench at tt: full-scale settling, every code's level and the ladder current
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.include ../../spice/vref_dac.sp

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

* code 0, then 63 at 1 ns, then 0 at 21 ns; the DC value serves the code sweep
Vcode0 level0 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer0 0 vdd level0 code0 BUFx2_ASAP7_75t_R
Vcode1 level1 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer1 0 vdd level1 code1 BUFx2_ASAP7_75t_R
Vcode2 level2 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer2 0 vdd level2 code2 BUFx2_ASAP7_75t_R
Vcode3 level3 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer3 0 vdd level3 code3 BUFx2_ASAP7_75t_R
Vcode4 level4 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer4 0 vdd level4 code4 BUFx2_ASAP7_75t_R
Vcode5 level5 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 21n {vdd} 21.02n 0)
Xbuffer5 0 vdd level5 code5 BUFx2_ASAP7_75t_R

* slicer inputs on vref, gate load only
Cslicers vref 0 2f
Xdut code0 code1 code2 code3 code4 code5 vref vdd vddq 0 vref_dac

.tran 1p 41n
.control
run

* settling to half an LSB of the final level
meas tran up_end when v(vref)=0.6625 cross=last from=1n to=21n
meas tran down_end when v(vref)=0.3525 cross=last from=21n to=41n
let settle_up_ns = (up_end - 1e-9) * 1e9
let settle_down_ns = (down_end - 21e-9) * 1e9
echo "settle_up_ns $&settle_up_ns"
echo "settle_down_ns $&settle_down_ns"
meas tran ladder_current avg i(vvddq) from=0.5n to=1n

* every code from its DC levels
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level = 0.7 * (floor($code / 1) - 2 * floor($code / 2))
  alter vcode0 dc = $&level
  let level = 0.7 * (floor($code / 2) - 2 * floor($code / 4))
  alter vcode1 dc = $&level
  let level = 0.7 * (floor($code / 4) - 2 * floor($code / 8))
  alter vcode2 dc = $&level
  let level = 0.7 * (floor($code / 8) - 2 * floor($code / 16))
  alter vcode3 dc = $&level
  let level = 0.7 * (floor($code / 16) - 2 * floor($code / 32))
  alter vcode4 dc = $&level
  let level = 0.7 * (floor($code / 32) - 2 * floor($code / 64))
  alter vcode5 dc = $&level
  op
  let volts = v(vref)
  echo "code $code vref $&volts"
end
.endc
.end
