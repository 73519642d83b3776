* delay_line testbench at tt: code steps 255/256 and 511/512 on a running 4 GHz strobe
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/clock_buffer.sp
.include ../../spice/delay_stage.sp
.include ../../spice/tap_mux.sp
.include ../../spice/phase_mixer.sp
.include ../../spice/delay_line.sp
.include ../../spice/strobe_split.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option klu

* kit buffer BUFx2_ASAP7_75t_R, transistors only, for hand runs
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends

* slicer clock input stand-in, its 4-fin clock inverter
.subckt slicer_clock_load clk vdd vss
Nn clock_b clk vss vss nmos_rvt l=20n nfin=4
Np clock_b clk vdd vdd pmos_rvt l=20n nfin=4
Cclock_b clock_b vss 0.5f
.ends

* supplies, ramped because the tap decoder's operating point may not converge
Vvdd vdd 0 pwl(0 0 50p {vdd})
Vlow level_low 0 0

* strobe: two bursts of sixteen 4 GHz cycles through 50 ohm, 20 ps edges (20-80), restored
* The line is empty between the bursts, so the jump from 255 to 511 at 4.8 ns is not measured.
Vburst_a burst_a 0 pulse(0 {vdd} 300p 33.3p 33.3p 91.7p 250p 16)
Vburst_b strobe_src burst_a pulse(0 {vdd} 5200p 33.3p 33.3p 91.7p 250p 16)
Rstrobe strobe_src strobe_pin 50
Xstrobe_buffer strobe_pin strobe vdd 0 clock_buffer

* code register bits through kit buffers
* codes 255, 256, 255 in the first burst, then 511, 512, 511 in the second
* 255 = coarse 15 fine 15 and 511 = coarse 31 fine 15: coarse0..3 and fine0 high
* 256 = coarse 16 fine 0 and 512 = coarse 32 fine 0: coarse4 or coarse5 alone
* steps at 1.7 ns, 3.3625 ns, 4.8 ns, 6.625 ns and 8.1875 ns, each at another phase of the strobe
Vlow_bits low_bits 0 pwl(0 0 50p {vdd} 1700p {vdd} 1710p 0 3362.5p 0 3372.5p {vdd}
+ 6625p {vdd} 6635p 0 8187.5p 0 8197.5p {vdd})
Vcoarse4 coarse4_src 0 pwl(0 0 1700p 0 1710p {vdd} 3362.5p {vdd} 3372.5p 0 4800p 0 4810p {vdd}
+ 6625p {vdd} 6635p 0 8187.5p 0 8197.5p {vdd})
Vcoarse5 coarse5_src 0 pwl(0 0 6625p 0 6635p {vdd} 8187.5p {vdd} 8197.5p 0)
Rcoarse0 low_bits coarse0_in 100
Rcoarse1 low_bits coarse1_in 100
Rcoarse2 low_bits coarse2_in 100
Rcoarse3 low_bits coarse3_in 100
Rcoarse4 coarse4_src coarse4_in 100
Rcoarse5 coarse5_src coarse5_in 100
Rfine0 low_bits fine0_in 100
Xcoarse0 0 vdd coarse0_in coarse0 BUFx2_ASAP7_75t_R
Xcoarse1 0 vdd coarse1_in coarse1 BUFx2_ASAP7_75t_R
Xcoarse2 0 vdd coarse2_in coarse2 BUFx2_ASAP7_75t_R
Xcoarse3 0 vdd coarse3_in coarse3 BUFx2_ASAP7_75t_R
Xcoarse4 0 vdd coarse4_in coarse4 BUFx2_ASAP7_75t_R
Xcoarse5 0 vdd coarse5_in coarse5 BUFx2_ASAP7_75t_R
Xfine0 0 vdd fine0_in fine0 BUFx2_ASAP7_75t_R
* fine1..15 stay low in all four codes
Xfine_low 0 vdd level_low fine_low BUFx2_ASAP7_75t_R

Xline strobe coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low out vdd 0 delay_line

* read slave load: a strobe_split clocking two slicers
Xsplit out strobe_t strobe_c vdd 0 strobe_split
Xslicer_t strobe_t vdd 0 slicer_clock_load
Xslicer_c strobe_c vdd 0 slicer_clock_load

.control
tran 1p 9.55n 0 1p uic
let half = v(vdd)[length(v(vdd)) - 1] / 2

* static delays
* The first edge of a burst enters an empty line, so its output edge is the first one after it.
* Later edges are found from the delay of the code in force, less 80 ps.
compose static_after values 0.2n 2.2n 5.0n 7.1n
compose static_first values 1 0 1 0
compose rise_delay values 0 0 0 0
compose fall_delay values 0 0 0 0
let window = 0
while window < 4
  let after = static_after[window]
  let tin = 1
  let tout = -1
  meas tran tin when v(strobe)=$&half rise=1 td=$&after
  if static_first[window] > 0
    meas tran tout when v(out)=$&half rise=1 td=$&after
  else
    let from = tin + rise_delay[window - 1] - 80p
    meas tran tout when v(out)=$&half rise=1 td=$&from
  end
  let rise_delay[window] = tout - tin
  let tin_fall = 1
  let tout_fall = -1
  meas tran tin_fall when v(strobe)=$&half fall=1 td=$&after
  if static_first[window] > 0
    meas tran tout_fall when v(out)=$&half fall=1 td=$&after
  else
    let from = tin_fall + fall_delay[window - 1] - 80p
    meas tran tout_fall when v(out)=$&half fall=1 td=$&from
  end
  let fall_delay[window] = tout_fall - tin_fall
  if tout < 0 | tout_fall < 0 | tin > 0.5 | tin_fall > 0.5
    echo "error: no static edge in window $&window"
    quit 1
  end
  let window = window + 1
end
echo "static_rise_ps 255 256 511 512: $&rise_delay"
echo "static_fall_ps 255 256 511 512: $&fall_delay"

* edges in flight around each step
* Every input edge from 650 ps before a step to 450 ps after it is compared with the static
* delays of the codes on both sides; the displacement is its distance outside that bracket.
compose step_at values 1.7n 3.3625n 6.625n 8.1875n
compose old_index values 0 1 2 3
compose new_index values 1 0 3 2
let worst = 0
let edges = 0
let step = 0
while step < 4
  let first = step_at[step] - 650p
  let last = step_at[step] + 450p
  let old_rise = rise_delay[old_index[step]]
  let new_rise = rise_delay[new_index[step]]
  let old_fall = fall_delay[old_index[step]]
  let new_fall = fall_delay[new_index[step]]
  let low_rise = min(old_rise, new_rise)
  let high_rise = max(old_rise, new_rise)
  let low_fall = min(old_fall, new_fall)
  let high_fall = max(old_fall, new_fall)
  let worst_here = 0
  let t = first
  while t < last
    let tin = 1
    meas tran tin when v(strobe)=$&half rise=1 td=$&t
    if tin > last
      break
    end
    let from = tin + low_rise - 80p
    let tout = -1
    meas tran tout when v(out)=$&half rise=1 td=$&from
    if tout < 0
      echo "error: edge at $&tin lost"
      quit 1
    end
    let delay = tout - tin
    let shift = 0
    if delay < low_rise
      let shift = low_rise - delay
    end
    if delay > high_rise
      let shift = delay - high_rise
    end
    if shift > worst_here
      let worst_here = shift
    end
    let edges = edges + 1
    let t = tin + 1p
  end
  let t = first
  while t < last
    let tin = 1
    meas tran tin when v(strobe)=$&half fall=1 td=$&t
    if tin > last
      break
    end
    let from = tin + low_fall - 80p
    let tout = -1
    meas tran tout when v(out)=$&half fall=1 td=$&from
    if tout < 0
      echo "error: edge at $&tin lost"
      quit 1
    end
    let delay = tout - tin
    let shift = 0
    if delay < low_fall
      let shift = low_fall - delay
    end
    if delay > high_fall
      let shift = delay - high_fall
    end
    if shift > worst_here
      let worst_here = shift
    end
    let edges = edges + 1
    let t = tin + 1p
  end
  let worst_here_ps = worst_here * 1e12
  let step_ps = step_at[step] * 1e12
  echo "step $&step at $&step_ps ps: worst displacement $&worst_here_ps ps"
  if worst_here > worst
    let worst = worst_here
  end
  let step = step + 1
end
let edge_displacement_ps = worst * 1e12
print edges
print edge_displacement_ps
.endc
.end
