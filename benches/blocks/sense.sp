Sensing path trip ratio: divider and comparator at codes 0, 4 and 7
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1

.include ../../spice/divider.spice
.include ../../spice/comparator.spice

* OPERATING POINT
* A compare cycle is 60 us (two ring periods of 30 us). Each VOUT ramps from (ratio - span) x VIN
* to (ratio + span) x VIN over 30 cycles and back, so every copy flips once each way.
.param vin=0.6 vb=1.2
.param span=0.03 tsweep=1.8m
.param ratio0={1+10/19} ratio4={1+14/19} ratio7={1+17/19}

* SUPPLIES
VIN vin 0 {vin}
VB vb 0 {vb}
VOUT0 vout0 0 pwl(0 {(ratio0-span)*vin} {tsweep} {(ratio0+span)*vin} {2*tsweep} {(ratio0-span)*vin})
VOUT4 vout4 0 pwl(0 {(ratio4-span)*vin} {tsweep} {(ratio4+span)*vin} {2*tsweep} {(ratio4-span)*vin})
VOUT7 vout7 0 pwl(0 {(ratio7-span)*vin} {tsweep} {(ratio7+span)*vin} {2*tsweep} {(ratio7-span)*vin})

* PHASES
* 100 ns edges and 0.9 us non-overlap. CLK rises half a period into PH_C and falls 0.5 us before it.
VPHR ph_r_src 0 pwl(0 0 0.5u 0 0.6u {vb} 29u {vb} 29.1u 0 60u 0) r=0
VPHC ph_c_src 0 pwl(0 0 30u 0 30.1u {vb} 59u {vb} 59.1u 0 60u 0) r=0
VCLK clk_src 0 pwl(0 0 45u 0 45.1u {vb} 58.5u {vb} 58.6u 0 60u 0) r=0

* TIME GRID
* Breakpoints every 2 ns for 400 ns after each CLK rise. The latch resolves within a few ns, and
* a coarser step can jump over it and return the wrong decision. The points after the PH_R and
* PH_C rises catch the end of their gate charging current.
VGRID grid 0 pwl(
+ 0 0 0.601u 1m 0.603u 0 0.61u 1m 0.63u 0 0.7u 1m 1u 0 30.101u 1m 30.103u 0 30.11u 1m 30.13u 0 30.2u 1m 30.5u 0
+ 45.000u 0 45.002u 1m 45.004u 0 45.006u 1m 45.008u 0 45.010u 1m 45.012u 0 45.014u 1m 45.016u 0
+ 45.018u 1m 45.020u 0 45.022u 1m 45.024u 0 45.026u 1m 45.028u 0 45.030u 1m 45.032u 0 45.034u 1m 45.036u 0
+ 45.038u 1m 45.040u 0 45.042u 1m 45.044u 0 45.046u 1m 45.048u 0 45.050u 1m 45.052u 0 45.054u 1m 45.056u 0
+ 45.058u 1m 45.060u 0 45.062u 1m 45.064u 0 45.066u 1m 45.068u 0 45.070u 1m 45.072u 0 45.074u 1m 45.076u 0
+ 45.078u 1m 45.080u 0 45.082u 1m 45.084u 0 45.086u 1m 45.088u 0 45.090u 1m 45.092u 0 45.094u 1m 45.096u 0
+ 45.098u 1m 45.100u 0 45.102u 1m 45.104u 0 45.106u 1m 45.108u 0 45.110u 1m 45.112u 0 45.114u 1m 45.116u 0
+ 45.118u 1m 45.120u 0 45.122u 1m 45.124u 0 45.126u 1m 45.128u 0 45.130u 1m 45.132u 0 45.134u 1m 45.136u 0
+ 45.138u 1m 45.140u 0 45.142u 1m 45.144u 0 45.146u 1m 45.148u 0 45.150u 1m 45.152u 0 45.154u 1m 45.156u 0
+ 45.158u 1m 45.160u 0 45.162u 1m 45.164u 0 45.166u 1m 45.168u 0 45.170u 1m 45.172u 0 45.174u 1m 45.176u 0
+ 45.178u 1m 45.180u 0 45.182u 1m 45.184u 0 45.186u 1m 45.188u 0 45.190u 1m 45.192u 0 45.194u 1m 45.196u 0
+ 45.198u 1m 45.200u 0 45.202u 1m 45.204u 0 45.206u 1m 45.208u 0 45.210u 1m 45.212u 0 45.214u 1m 45.216u 0
+ 45.218u 1m 45.220u 0 45.222u 1m 45.224u 0 45.226u 1m 45.228u 0 45.230u 1m 45.232u 0 45.234u 1m 45.236u 0
+ 45.238u 1m 45.240u 0 45.242u 1m 45.244u 0 45.246u 1m 45.248u 0 45.250u 1m 45.252u 0 45.254u 1m 45.256u 0
+ 45.258u 1m 45.260u 0 45.262u 1m 45.264u 0 45.266u 1m 45.268u 0 45.270u 1m 45.272u 0 45.274u 1m 45.276u 0
+ 45.278u 1m 45.280u 0 45.282u 1m 45.284u 0 45.286u 1m 45.288u 0 45.290u 1m 45.292u 0 45.294u 1m 45.296u 0
+ 45.298u 1m 45.300u 0 45.302u 1m 45.304u 0 45.306u 1m 45.308u 0 45.310u 1m 45.312u 0 45.314u 1m 45.316u 0
+ 45.318u 1m 45.320u 0 45.322u 1m 45.324u 0 45.326u 1m 45.328u 0 45.330u 1m 45.332u 0 45.334u 1m 45.336u 0
+ 45.338u 1m 45.340u 0 45.342u 1m 45.344u 0 45.346u 1m 45.348u 0 45.350u 1m 45.352u 0 45.354u 1m 45.356u 0
+ 45.358u 1m 45.360u 0 45.362u 1m 45.364u 0 45.366u 1m 45.368u 0 45.370u 1m 45.372u 0 45.374u 1m 45.376u 0
+ 45.378u 1m 45.380u 0 45.382u 1m 45.384u 0 45.386u 1m 45.388u 0 45.390u 1m 45.392u 0 45.394u 1m 45.396u 0
+ 45.398u 1m 45.400u 0 60u 0
+ ) r=0
RGRID grid 0 1g

* CODE 4 (TRIM = 100), WITH CURRENT PROBES
VIVIN4 vin vin4 0
VIVB4 vb vb4 0
VIDIV4 vout4 vout4_div 0
VICMP4 vout4 vout4_cmp 0
RPHR4 ph_r_src ph_r4 10k
RPHC4 ph_c_src ph_c4 10k
RCLK4 clk_src clk4 10k
XDIV4 vin4 vout4_div 0 vb4 ph_r4 ph_c4 vdiv4 0 0 vin divider
XCMP4 vout4_cmp 0 vdiv4 vin4 clk4 decp4 decn4 comparator

* CODE 0 (TRIM = 000)
RPHR0 ph_r_src ph_r0 10k
RPHC0 ph_c_src ph_c0 10k
RCLK0 clk_src clk0 10k
XDIV0 vin vout0 0 vb ph_r0 ph_c0 vdiv0 0 0 0 divider
XCMP0 vout0 0 vdiv0 vin clk0 decp0 decn0 comparator

* CODE 7 (TRIM = 111)
RPHR7 ph_r_src ph_r7 10k
RPHC7 ph_c_src ph_c7 10k
RCLK7 clk_src clk7 10k
XDIV7 vin vout7 0 vb ph_r7 ph_c7 vdiv7 vin vin vin divider
XCMP7 vout7 0 vdiv7 vin clk7 decp7 decn7 comparator

* NEXT-STAGE GATE LOADS
* One minimum inverter input of the VB logic on each decision output.
XLP0N 0 decp0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP0P vb decp0 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN0N 0 decn0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN0P vb decn0 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP4N 0 decp4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP4P vb decp4 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN4N 0 decn4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN4P vb decn4 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP7N 0 decp7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP7P vb decp7 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN7N 0 decn7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN7P vb decn7 vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
tran 200n 3.6m
let vin_dc = v(vin)[0]
let vb_dc = v(vb)[0]
let tcycle = 60u
let tend = 3.6m
echo vin = $&vin_dc
echo vb = $&vb_dc

* SUPPLY CHARGE, CODE 4 COPY
* The phase sources stand in for CMOS drivers on VB, so only their rising-edge charge is counted.
meas tran i_vout_divider avg i(vidiv4) from=$&tcycle to=$&tend
meas tran i_vout_comparator avg i(vicmp4) from=$&tcycle to=$&tend
meas tran i_vin avg i(vivin4) from=$&tcycle to=$&tend
meas tran i_vb avg i(vivb4) from=$&tcycle to=$&tend
meas tran vout_avg avg v(vout4) from=$&tcycle to=$&tend
let i_phases = (v(ph_r_src)-v(ph_r4) + v(ph_c_src)-v(ph_c4) + v(clk_src)-v(clk4))/10k
let i_drive = i_phases*pos(i_phases)
meas tran i_phase_drive avg i_drive from=$&tcycle to=$&tend
let p_divider = i_vout_divider*vout_avg + i_vin*vin_dc + i_vb*vb_dc
let p_comparator = i_vout_comparator*vout_avg
let p_phase_drive = i_phase_drive*vb_dc
let p_total = p_divider + p_comparator + p_phase_drive
let energy_per_decision = p_total*tcycle
echo p_divider = $&p_divider
echo p_comparator = $&p_comparator
echo p_phase_drive = $&p_phase_drive
echo p_total = $&p_total
echo energy_per_decision = $&energy_per_decision

* DECISION DELAY, LAST CYCLE
let clk_half = vb_dc/2
let dec_half = v(vout4)[length(v(vout4))-1]/2
meas tran t_clk when v(clk4)=$&clk_half rise=last
meas tran t_dec when v(decn4)=$&dec_half rise=last
let decision_delay = t_dec - t_clk
echo decision_delay = $&decision_delay

* PER-CYCLE SAMPLES
* VDIV - VIN and the reset state are taken 0.4 us before CLK rises, the decision 10 us after.
linearize v(vin) v(vout0) v(vout4) v(vout7) v(vdiv0) v(vdiv4) v(vdiv7) v(decp0) v(decp4) v(decp7) v(decn0) v(decn4) v(decn7)
let tstep = time[1]-time[0]
let tcycle = 60u
let ncycles = 60
let vin_dc = v(vin)[0]
let vout_sample = vector(3*ncycles)
let m_sample = vector(3*ncycles)
let dec_sample = vector(3*ncycles)
let unresolved = 0
let both_high = 0
let high_in_reset = 0
let k = 0
while k lt ncycles
  let isample = floor((44.6u + k*tcycle)/tstep + 0.5)
  let idecide = floor((55u + k*tcycle)/tstep + 0.5)
  let vout_sample[k] = v(vout0)[isample]
  let vout_sample[k+ncycles] = v(vout4)[isample]
  let vout_sample[k+2*ncycles] = v(vout7)[isample]
  let m_sample[k] = v(vdiv0)[isample] - vin_dc
  let m_sample[k+ncycles] = v(vdiv4)[isample] - vin_dc
  let m_sample[k+2*ncycles] = v(vdiv7)[isample] - vin_dc
  let p0 = v(decp0)[idecide] gt v(vout0)[idecide]/2
  let n0 = v(decn0)[idecide] gt v(vout0)[idecide]/2
  let p4 = v(decp4)[idecide] gt v(vout4)[idecide]/2
  let n4 = v(decn4)[idecide] gt v(vout4)[idecide]/2
  let p7 = v(decp7)[idecide] gt v(vout7)[idecide]/2
  let n7 = v(decn7)[idecide] gt v(vout7)[idecide]/2
  let dec_sample[k] = p0
  let dec_sample[k+ncycles] = p4
  let dec_sample[k+2*ncycles] = p7
  let unresolved = unresolved + (not p0 and not n0) + (not p4 and not n4) + (not p7 and not n7)
  let both_high = both_high + (p0 and n0) + (p4 and n4) + (p7 and n7)
  let high_in_reset = high_in_reset + (v(decp4)[isample] gt v(vout4)[isample]/2) + (v(decn4)[isample] gt v(vout4)[isample]/2)
  let k = k + 1
end
echo decisions_unresolved = $&unresolved
echo decisions_both_high = $&both_high
echo outputs_high_in_reset = $&high_in_reset
let ratio_step = (vout_sample[ncycles+1] - vout_sample[ncycles])/vin_dc
echo ratio_step = $&ratio_step

* TRIP POINTS
* Up sweep: first 'high' decision, and the zero crossing of VDIV - VIN for the divider alone.
* Down sweep: first 'low' decision. The trip ratio is the mean of both flips.
let slot = 0
foreach code 0 4 7
  let up = -1
  let down = -1
  let zero = -1
  let k = 1
  while k lt ncycles
    let j = slot*ncycles + k
    if k lt ncycles/2
      if up lt 0 and dec_sample[j] eq 1 and dec_sample[j-1] eq 0
        let up = (vout_sample[j-1] + vout_sample[j])/2
      end
      if zero lt 0 and m_sample[j] ge 0 and m_sample[j-1] lt 0
        let zero = vout_sample[j-1] - m_sample[j-1]*(vout_sample[j] - vout_sample[j-1])/(m_sample[j] - m_sample[j-1])
      end
    else
      if down lt 0 and dec_sample[j] eq 0 and dec_sample[j-1] eq 1
        let down = (vout_sample[j-1] + vout_sample[j])/2
      end
    end
    let k = k + 1
  end
  if up gt 0 and down gt 0
    let trip_ratio = (up + down)/2/vin_dc
    let hysteresis = (up - down)/vin_dc
    echo trip_ratio_code$code = $&trip_ratio
    echo hysteresis_code$code = $&hysteresis
  else
    echo trip_ratio_code$code = not found
  end
  if zero gt 0
    let divider_ratio = zero/vin_dc
    echo divider_ratio_code$code = $&divider_ratio
  else
    echo divider_ratio_code$code = not found
  end
  let slot = slot + 1
end
.endc
.end
