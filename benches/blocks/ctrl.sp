* ctrl block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* The charge tolerance must be far below the fC node charges here. With looser settings or a
* larger tmax, steps grow past the latch regeneration time and latches were seen to settle
* in the wrong state between two time points. Gear also avoids the trapezoidal ringing in
* the supply currents.
.option num_threads=1 method=gear chgtol=1e-17 trtol=1
.include ../../spice/ctrl.spice

* CORNER
* Other corners change the .lib corner, .temp and this line:
* ss 0 C vin=0.45 vb=0.9 vout=0.78 period=60u edge=2u, ff 70 C vin=1.0 vb=1.9 vout=1.73 period=30u edge=20n
.param vin=0.6 vb=1.2 vout=1.04 period=30u edge=50n

* TIMING
* Cycle k compares while PH_C runs from tstart+(2k-1)*period and pulses in the PH_R after it.
* The pattern sources step halfway through PH_R, while CLK is low.
.param tstart=1u cycle={2*period}
.param release={tstart+0.7*period} resetagain={tstart+25.2*period} tstop={tstart+26*period}

* SUPPLIES
Vvb vb 0 {vb}
Vvin vin 0 {vin}

* RING TAPS
Vtapa tapa_source 0 PULSE(0 {vin} {tstart} {edge} {edge} {period/2-edge} {period})
Vtapb tapb_source 0 PULSE(0 {vin} {tstart+0.4*period} {edge} {edge} {period/2-edge} {period})
Rtapa tapa_source tapa 10k
Rtapb tapb_source tapb 10k

* RESET
* low at the start, and again after the last pulse with SLEW and HOLD set
* Pattern sources are behavioural (no breakpoints). Brace expressions in B lines hold a
* single parameter, because sums inside braces are misread there.
Brst rst_source 0 V = {vb}*pwl((time-{tstart})/{period}, 0,0, 0.7,0, 0.73,1, 25.2,1, 25.23,0)
Rrst rst_source rst_n 10k

* DECISION PATTERN
* cycle     1 2 3 4 5 6 7 8 9 10 11 12
* decision  L U L U L H H U H H  H  H    (U unresolved)
* FLOOR     0 0 0 0 0 1 0 0 0 0  1  0
Bhigh high 0 V = pwl((time-{tstart}+{period})/{cycle}, 0,0, 5.74,0, 5.76,1, 7.74,1, 7.76,0, 8.74,0, 8.76,1)
Blow low 0 V = pwl((time-{tstart}+{period})/{cycle}, 0,0, 0.74,0, 0.76,1, 1.74,1, 1.76,0, 2.74,0, 2.76,1,
+ 3.74,1, 3.76,0, 4.74,0, 4.76,1, 5.74,1, 5.76,0)
Bfloor floor_source 0 V = {vb}*pwl((time-{tstart}+{period})/{cycle}, 0,0, 5.74,0, 5.76,1, 6.74,1, 6.76,0,
+ 10.74,0, 10.76,1, 11.74,1, 11.76,0)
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
compose expup values 1 1 1 1 1 0 0 1 0 0 0 0
compose expdn values 0 0 0 0 0 1 1 0 1 1 1 1
compose expslew values 0 0 0 1 1 0 0 0 0 0 0 1
compose exphold values 0 0 0 0 0 1 1 0 0 0 1 1
let vhalf = vbl/2
let errors = 0
let k = 1
while k le 12
  let tpulse = tstart + (2*k+0.5)*period
  let tgap = tstart + (2*k+1.5)*period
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
  let bad = (got[0] ne want[0]) + (got[1] ne want[1]) + (got[2] ne want[2])
  let bad = bad + (got[3] ne want[3]) + (got[4] ne want[4]) + (got[5] ne want[5])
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
    let treset = resetagain + 0.6*period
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
* every rising edge of UP and DN over the whole run, 6 of each expected
let n = length(time)
let upl = v(up) gt vhalf
let dnl = v(dn) gt vhalf
let up_pulses = floor(mean(upl[1,n-1] gt upl[0,n-2])*(n-1) + 0.5)
let dn_pulses = floor(mean(dnl[1,n-1] gt dnl[0,n-2])*(n-1) + 0.5)
let errors = errors + abs(up_pulses - 6) + abs(dn_pulses - 6)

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
let te1 = tstart + 3*period
let te2 = tstart + 7*period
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
let tleak = tstart + 1.9*period
tran 100n $&tleak 0 $&tmax
let tq1 = tstart + 1.6*period
let tq2 = tstart + 1.85*period
meas tran ivb_quiet avg i(vvb) from=$&tq1 to=$&tq2
meas tran ivin_quiet avg i(vvin) from=$&tq1 to=$&tq2
let leakage_power = -(ivb_quiet*vbl + ivin_quiet*vinl)
echo leakage_power = $&leakage_power
.endc
.end
