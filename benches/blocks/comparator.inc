* SIMULATOR
.option num_threads=1
.option gmin=1e-15

* CLK DRIVER
* ctrl's clock decoder, same devices, on VB
.subckt clock_driver VB VSS PHASE_B TAP_A_N TAP_B_N CLK
xclk_p0 clk_p1 PHASE_B VB VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xclk_p1 clk_p2 TAP_A_N clk_p1 VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xclk_p2 CLK TAP_B_N clk_p2 VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xclk_n0 CLK PHASE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_n1 CLK TAP_A_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_n2 CLK TAP_B_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_clk_p1 clk_p1 VSS 0.2f
cw_clk_p2 clk_p2 VSS 0.2f
cw_clk CLK VSS 5f
.ends clock_driver

* ONE COPY
* VDIV is 715 fF held at VIN + DV through 10 MOhm, about 7 us, so it is isolated during the
* evaluation and recovers before the next CLK. DECP and DECN carry ctrl's decision inputs.
.subckt slice VIN VOUT VB VSS PHASE_B TAP_A_N TAP_B_N params: dv=0
vdiv_src vdiv_src VSS {vin+dv}
rdiv vdiv_src vdiv 10meg
cdiv vdiv VSS 715f
xdriver VB VSS PHASE_B TAP_A_N TAP_B_N clk clock_driver
xcmp VOUT VSS vdiv VIN clk decp decn comparator
xdecp_in load_p decp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecp_limit load_pl decp VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecn_in load_n decn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecn_limit load_nl decn VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_decp decp VSS 3f
cw_decn decn VSS 3f
.ends slice

* SUPPLIES
VIN vin 0 {vin}
VOUT vout 0 {vout}
VB vb 0 {vb}

* TAPS AND PHASE
* Gray states 10, 11, 01, 00 over one ring period; phase_b is low every second period, and
* CLK is high in state 11 of those periods (0.2 to 0.5 of the period)
VTAPAN tap_a_n 0 pulse(0 {vb} {period/2} {tedge} {tedge} {period/2-tedge} {period})
VTAPBN tap_b_n 0 pulse({vb} 0 {0.2*period} {tedge} {tedge} {period/2-tedge} {period})
VPHASEB phase_b 0 pulse({vb} 0 {0.85*period} {tedge} {tedge} {period-tedge} {2*period})

* COPIES
* VDIV - VIN from -4 to +4 mV in 0.5 mV steps
xs0 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-4.0m
xs1 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-3.5m
xs2 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-3.0m
xs3 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-2.5m
xs4 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-2.0m
xs5 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-1.5m
xs6 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-1.0m
xs7 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=-0.5m
xs8 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=0
xs9 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=0.5m
xs10 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=1.0m
xs11 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=1.5m
xs12 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=2.0m
xs13 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=2.5m
xs14 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=3.0m
xs15 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=3.5m
xs16 vin vout vb 0 phase_b tap_a_n tap_b_n slice dv=4.0m

.csparam period={period}
.csparam tstep={tstep}
.csparam vbv={vb}
.csparam voutv={vout}

.control
* SAVED NETS
save v(xs8.clk) v(xs8.vdiv) v(xs8.xcmp.drainp) v(xs8.xcmp.drainn)
+ v(xs8.xcmp.latchp) v(xs8.xcmp.latchn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save v(xs{$k}.decp) v(xs{$k}.decn) v(xs{$k}.xcmp.tail)
end

* RUN
* three comparator periods; CLK rises near 1.2, 3.2 and 5.2 ring periods
let tstop = 5.7*period
tran $&tstep $&tstop

* TAIL
* highest level over all copies, and in the CLK-low span before each evaluation
let tail_max = 0
let tail_min = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let top = vecmax(v(xs{$k}.xcmp.tail))
  let bottom = vecmin(v(xs{$k}.xcmp.tail))
  if top gt tail_max
    let tail_max = top
  end
  if bottom lt tail_min
    let tail_min = bottom
  end
end
echo tail_max_v = $&tail_max
echo tail_min_v = $&tail_min

* DECISIONS AND OFFSET
* each copy is read a quarter period after CLK rises; the offset is the midpoint between the
* highest 'low' and the lowest 'high' of VDIV - VIN. A reset glitch is the other output
* crossing half of VOUT around the fall of CLK, which ctrl's decision latch would take.
let half_clk = vbv/2
let half_out = voutv/2
foreach n 1 2 3
  meas tran t_clk when v(xs8.clk)=$&half_clk rise=$n
  let t_read = t_clk + 0.25*period
  let t_before = t_clk - 0.01*period
  let t_reset = t_clk + 0.28*period
  let t_quiet = t_clk + 0.5*period
  meas tran tail_before find v(xs8.xcmp.tail) at=$&t_before
  let last_low = -1
  let first_high = 17
  let unresolved = 0
  let both = 0
  let glitches = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran dp find v(xs{$k}.decp) at=$&t_read
    meas tran dn find v(xs{$k}.decn) at=$&t_read
    let high = dp gt half_out
    let low = dn gt half_out
    if high and low
      let both = both + 1
    end
    meas tran dp_reset max v(xs{$k}.decp) from=$&t_reset to=$&t_quiet
    meas tran dn_reset max v(xs{$k}.decn) from=$&t_reset to=$&t_quiet
    if (high and (dn_reset gt half_out)) or (low and (dp_reset gt half_out))
      let glitches = glitches + 1
    end
    if not high and not low
      let unresolved = unresolved + 1
    end
    if low and ($k gt last_low)
      let last_low = $k
    end
    if high and ($k lt first_high)
      let first_high = $k
    end
  end
  let offset_mv = ((last_low + first_high)/2 - 8)*0.5
  meas tran t_p when v(xs12.decp)=$&half_out rise=1 from=$&t_clk
  meas tran t_n when v(xs4.decn)=$&half_out rise=1 from=$&t_clk
  let decide_p_ns = (t_p - t_clk)*1e9
  let decide_n_ns = (t_n - t_clk)*1e9
  echo cycle $n: tail_before_clk_v = $&tail_before offset_mv = $&offset_mv (low up to $&last_low, high from $&first_high) unresolved = $&unresolved both_high = $&both reset_glitches = $&glitches
  echo cycle $n: decision_ns at +2 mV = $&decide_p_ns, at -2 mV = $&decide_n_ns
end
rusage totiter
rusage time
.endc
