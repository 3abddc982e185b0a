* ctrl block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* Gear avoids the trapezoidal ringing in the supply currents. The charge tolerance must be
* well below the fC node charges here, otherwise whole edges fit in one time step.
.option num_threads=1 method=gear chgtol=1e-17 trtol=1
.include ../../spice/ctrl.spice

* CORNER
.param vin=0.6 vb=1.2 vout=1.04 period=30u edge=50n

* TIMING
* Cycle k compares while PH_C runs from tstart+2k*period and pulses in the PH_R after it.
* The pattern sources step halfway through PH_R, while CLK is low.
.param tstart=1u cycle={2*period}
.param release={tstart+1.7*period} resetagain={tstart+28.2*period} tstop={tstart+30*period}

* SUPPLIES
Vvb vb 0 {vb}
Vvin vin 0 {vin}

* RING TAPS
Vtapa tapa_source 0 PULSE(0 {vin} {tstart} {edge} {edge} {period/2-edge} {period})
Vtapb tapb_source 0 PULSE(0 {vin} {tstart+0.4*period} {edge} {edge} {period/2-edge} {period})
Rtapa tapa_source tapa 10k
Rtapb tapb_source tapb 10k

* RESET
* low at the start, and again for one period near the end with SLEW and HOLD set
Vrst rst_source 0 PWL(0 0 {release} 0 {release+1u} {vb} {resetagain} {vb} {resetagain+1u} 0
+ {resetagain+period} 0 {resetagain+period+1u} {vb})
Rrst rst_source rst_n 10k

* DECISION PATTERN
* cycle     1 2 3 4 5 6 7 8 9 10 11 12 13
* decision  H L U L U L H H U H  H  H  H    (U unresolved)
* FLOOR     0 0 0 0 0 0 1 0 0 0  0  1  1
Bhigh high 0 V = pwl((time-{tstart})/{cycle}, 0,0, 0.74,0, 0.76,1, 1.74,1, 1.76,0, 6.74,0, 6.76,1,
+ 8.74,1, 8.76,0, 9.74,0, 9.76,1)
Blow low 0 V = pwl((time-{tstart})/{cycle}, 0,0, 1.74,0, 1.76,1, 2.74,1, 2.76,0, 3.74,0, 3.76,1,
+ 4.74,1, 4.76,0, 5.74,0, 5.76,1, 6.74,1, 6.76,0)
Bfloor floor_source 0 V = {vb}*pwl((time-{tstart})/{cycle}, 0,0, 6.74,0, 6.76,1, 7.74,1, 7.76,0,
+ 11.74,0, 11.76,1)
Rfloor floor_source floor 10k

* COMPARATOR STAND-IN
* DECP or DECN follows CLK up to VOUT, both stay low for an unresolved decision.
Bdecp decp_source 0 V = {vout}*v(high)*(0.5+0.5*tanh(30*(v(clk)/{vb}-0.5)))
Bdecn decn_source 0 V = {vout}*v(low)*(0.5+0.5*tanh(30*(v(clk)/{vb}-0.5)))
Rdecp decp_source decp 10k
Rdecn decn_source decn 10k
Cdecp decp 0 5f
Cdecn decn 0 5f

* DEVICE UNDER TEST
Xctrl vin vb 0 tapa tapb decp decn floor rst_n ph_r ph_c clk up dn slew hold ctrl

* NEXT-STAGE LOADS
Cph_r ph_r 0 10f
Cph_c ph_c 0 10f
Cclk clk 0 10f
Cup up 0 10f
Cdn dn 0 10f
Cslew slew 0 10f
Chold hold 0 10f

.csparam tstop={tstop} tstart={tstart} period={period} vbl={vb} vinl={vin}
.csparam release={release} resetagain={resetagain}

.control
let tmax = period/100
tran 100n $&tstop 0 $&tmax

* PER-CYCLE CHECK
* expected pulse, SLEW and HOLD after each decision of the pattern
compose expup values 0 1 1 1 1 1 0 0 1 0 0 0 0
compose expdn values 1 0 0 0 0 0 1 1 0 1 1 1 1
compose expslew values 0 0 0 0 1 1 0 0 0 0 0 0 1
compose exphold values 0 0 0 0 0 0 1 1 0 0 0 1 1
let vhalf = vbl/2
let errors = 0
let k = 1
while k le 13
  let tpulse = tstart + (2*k+1.5)*period
  let tgap = tstart + (2*k+2.5)*period
  meas tran uppulse find v(up) at=$&tpulse
  meas tran dnpulse find v(dn) at=$&tpulse
  meas tran slewpulse find v(slew) at=$&tpulse
  meas tran holdpulse find v(hold) at=$&tpulse
  meas tran upgap find v(up) at=$&tgap
  meas tran dngap find v(dn) at=$&tgap
  let got = vector(6)
  let got[0] = uppulse gt vhalf
  let got[1] = dnpulse gt vhalf
  let got[2] = slewpulse gt vhalf
  let got[3] = holdpulse gt vhalf
  let got[4] = upgap gt vhalf
  let got[5] = dngap gt vhalf
  let want = vector(6)*0
  let want[0] = expup[k-1]
  let want[1] = expdn[k-1]
  let want[2] = expslew[k-1]
  let want[3] = exphold[k-1]
  let bad = mean(got ne want)*6
  if bad gt 0
    echo cycle $&k wrong: up dn slew hold, then up dn in the gap = $&got
  end
  let errors = errors + bad
  let k = k + 1
end

* RESET CHECK
* before the first release and late in the second reset: PH_R high, all else low
let j = 0
while j lt 2
  if j eq 0
    let treset = release - 0.2*period
  else
    let treset = resetagain + 0.8*period
  end
  meas tran rph_r find v(ph_r) at=$&treset
  meas tran rph_c find v(ph_c) at=$&treset
  meas tran rclk find v(clk) at=$&treset
  meas tran rup find v(up) at=$&treset
  meas tran rdn find v(dn) at=$&treset
  meas tran rslew find v(slew) at=$&treset
  meas tran rhold find v(hold) at=$&treset
  let bad = (rph_r lt vhalf) + (rph_c gt vhalf) + (rclk gt vhalf) + (rup gt vhalf)
  let bad = bad + (rdn gt vhalf) + (rslew gt vhalf) + (rhold gt vhalf)
  if bad gt 0
    echo reset check $&j wrong
  end
  let errors = errors + bad
  let j = j + 1
end

* PULSE COUNT
* every rising edge of UP and DN over the whole run, 6 and 7 expected
let n = length(time)
let upl = v(up) gt vhalf
let dnl = v(dn) gt vhalf
let up_pulses = mean(upl[1,n-1] gt upl[0,n-2])*(n-1)
let dn_pulses = mean(dnl[1,n-1] gt dnl[0,n-2])*(n-1)
let errors = errors + abs(up_pulses - 6) + abs(dn_pulses - 7)

* TIMING
* non-overlap between 10 % points, CLK position in units of the ring period
let vlow = 0.1*vbl
meas tran up_width trig v(up) val=$&vhalf rise=1 targ v(up) val=$&vhalf fall=1
meas tran dn_width trig v(dn) val=$&vhalf rise=1 targ v(dn) val=$&vhalf fall=1
meas tran gap_r_to_c trig v(ph_r) val=$&vlow fall=3 targ v(ph_c) val=$&vlow rise=3
meas tran gap_c_to_r trig v(ph_c) val=$&vlow fall=3 targ v(ph_r) val=$&vlow rise=3
meas tran clk_delay trig v(ph_c) val=$&vhalf rise=3 targ v(clk) val=$&vhalf rise=3
meas tran clk_margin trig v(clk) val=$&vhalf fall=3 targ v(ph_c) val=$&vhalf fall=3
let clk_delay_periods = clk_delay/period
let clk_margin_periods = clk_margin/period

* ENERGY
* cycles 2 and 3, both supplies, output loads included
let te1 = tstart + 4*period
let te2 = tstart + 8*period
meas tran qvb integ i(vvb) from=$&te1 to=$&te2
meas tran qvin integ i(vvin) from=$&te1 to=$&te2
let energy_per_cycle = -(qvb*vbl + qvin*vinl)/2
let power = energy_per_cycle/(2*period)

echo
echo errors = $&errors
echo up_pulses = $&up_pulses
echo dn_pulses = $&dn_pulses
echo period = $&period
echo up_width = $&up_width
echo dn_width = $&dn_width
echo nonoverlap_r_to_c = $&gap_r_to_c
echo nonoverlap_c_to_r = $&gap_c_to_r
echo clk_delay_periods = $&clk_delay_periods
echo clk_margin_periods = $&clk_margin_periods
echo energy_per_cycle = $&energy_per_cycle
echo power = $&power

* LEAKAGE
* A short second run with a small gmin, which would otherwise add about 1 pA per junction.
* The window lies late in the first CLK high phase, far from any edge.
option gmin=1e-15
let tleak = tstart + 2.9*period
tran 100n $&tleak 0 $&tmax
let tq1 = tstart + 2.6*period
let tq2 = tstart + 2.85*period
meas tran ivb_quiet avg i(vvb) from=$&tq1 to=$&tq2
meas tran ivin_quiet avg i(vvin) from=$&tq1 to=$&tq2
let leakage_power = -(ivb_quiet*vbl + ivin_quiet*vinl)
echo leakage_power = $&leakage_power
.endc
.end
