* pump block bench: steps per pulse, SLEW, floor, reset, leakage and static current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
* The default gmin of 1 pS would add pA currents on VCON, comparable to the pump current near the floor.
.option gmin=1e-15 reltol=1e-4 abstol=1e-16 chgtol=1e-18
.include ../../spice/pump.spice

* CORNER SUPPLIES
* tt 27 C: 1.2 / 0.6, ss 0 C: 0.9 / 0.45, ff 70 C: 1.9 / 1.0 (change with .lib and .temp)
.param vbv=1.2 vin=0.6

* SUPPLY AND RESET
vb vb 0 dc {vbv} pwl(0 {vbv} 1 {vbv})
vrel release 0 0
brst rst_src 0 v = v(vb) * u(time - v(release))
rrst rst_src rst_n 10k

* UP AND DN
* Continuous trains of T-long pulses every 2T, gated into two windows of five pulses each.
vdnt dn_train 0 pulse(0 {vbv} 1 20n 20n 1u 1)
vupt up_train 0 pulse(0 {vbv} 1 20n 20n 1u 1)
vwa wa 0 1
vwb wb 0 1
vwc wc 0 1
vwd wd 0 1
vwl wl 0 1
bdn dn_src 0 v = v(dn_train) * (u(time - v(wa)) * u(v(wa) + v(wl) - time) + u(time - v(wc)) * u(v(wc) + v(wl) - time))
bup up_src 0 v = v(up_train) * (u(time - v(wb)) * u(v(wb) + v(wl) - time) + u(time - v(wd)) * u(v(wd) + v(wl) - time))
rdn dn_src dn 10k
rup up_src up 10k
vsl slew_src 0 pulse(0 {vbv} 1 20n 20n 1 2)
rsl slew_src slew 10k

* DEVICE UNDER TEST
xpump vb 0 vcon up dn slew rst_n floor pump
* FLOOR load on its own supply, so that its leakage stays out of the pump current
vbload vb_load 0 {vbv}
xload_p floor_b floor vb_load vb_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n floor_b floor 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCON FORCE
* Closed only for the floor trip test, which drags VCON slowly down and back up.
vforce force 0 dc 0.4 pwl(0 0.4 1 0.4)
vhold_force hold_force 0 0
sforce vcon force hold_force 0 preset_switch

* VCON PRESET
* VCON is forced through the switch for the operating point and released at 1 us.
vpre preset 0 0.4
vhold hold 0 dc 1 pwl(0 1 1u 1 1.01u 0)
spre vcon preset hold 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=100 roff=1e20

* PASS DEVICE PROBE
* Ring pass device at VDS = VIN/2; its current sets T = 45 fC / I_pass for each VCON.
vprobe probe_d 0 {vin/2}
vprobe_g probe_g 0 0.4
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
let vbv = @vb[dc]
let half = vbv/2
set vbv = "$&vbv"
set half = "$&half"

* PROBE AT 0.30 V
* Kept for the floor test, where the bistable floor sense makes a second operating point fragile.
alter vpre dc = 0.30
alter vprobe_g dc = 0.30
op
let ip30 = -i(vprobe)
set ip30 = "$&ip30"
alter vprobe_g dc = 0.301
op
let slope30 = ln(-i(vprobe)/$ip30)/0.001
set slope30 = "$&slope30"

* STEPS
* Steps are taken over pulses 2 to 4 of each train, so the mirror nodes are in their pulse-to-pulse
* rhythm; the first DN pulse after a long pause is printed separately.
foreach vc 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter vpre dc = $vc
  alter vprobe_g dc = $vc
  op
  let ip = -i(vprobe)
  let tp = 45e-15/ip
  set ip = "$&ip"
  set tp = "$&tp"
  let vc1 = $vc + 0.001
  set vc1 = "$&vc1"
  alter vprobe_g dc = $vc1
  op
  let slope = ln(-i(vprobe)/$ip)/0.001
  set slope = "$&slope"
  let tp = $tp
  let ta = 1u + 3*tp
  let tb = ta + 20*tp
  let tc = tb + 20*tp
  let td = tc + 20*tp
  let tsl = tc - 5*tp
  let tend = td + 12*tp
  let per = 2*tp
  let tstep = tp/40
  let wa = ta - 0.5*tp
  let wb = tb - 0.5*tp
  let wc = tc - 0.5*tp
  let wd = td - 0.5*tp
  let wl = 10*tp
  let s0 = ta - 0.05*tp
  let s1 = ta + 1.95*tp
  let s4 = ta + 7.95*tp
  let u1 = tb + 1.95*tp
  let u4 = tb + 7.95*tp
  let c1 = tc + 1.95*tp
  let c4 = tc + 7.95*tp
  let d1 = td + 1.95*tp
  let d4 = td + 7.95*tp
  set ta = "$&ta"
  set tb = "$&tb"
  set tsl = "$&tsl"
  set tend = "$&tend"
  set per = "$&per"
  set tstep = "$&tstep"
  set wa = "$&wa"
  set wb = "$&wb"
  set wc = "$&wc"
  set wd = "$&wd"
  set wl = "$&wl"
  set s0 = "$&s0"
  set s1 = "$&s1"
  set s4 = "$&s4"
  set u1 = "$&u1"
  set u4 = "$&u4"
  set c1 = "$&c1"
  set c4 = "$&c4"
  set d1 = "$&d1"
  set d4 = "$&d4"
  alter vwa dc = $wa
  alter vwb dc = $wb
  alter vwc dc = $wc
  alter vwd dc = $wd
  alter vwl dc = $wl
  alter @vdnt[pulse] = [ 0 $vbv $ta 20n 20n $tp $per ]
  alter @vupt[pulse] = [ 0 $vbv $tb 20n 20n $tp $per ]
  alter @vsl[pulse] = [ 0 $vbv $tsl 20n 20n 1 2 ]
  tran $tstep $tend
  meas tran v_s0 find v(vcon) at=$s0
  meas tran v_s1 find v(vcon) at=$s1
  meas tran v_s4 find v(vcon) at=$s4
  meas tran v_u1 find v(vcon) at=$u1
  meas tran v_u4 find v(vcon) at=$u4
  meas tran v_c1 find v(vcon) at=$c1
  meas tran v_c4 find v(vcon) at=$c4
  meas tran v_d1 find v(vcon) at=$d1
  meas tran v_d4 find v(vcon) at=$d4
  let t_ring = $tp*1e6
  let first = (v_s1 - v_s0)*1000
  let dn = (v_s4 - v_s1)*1000/3
  let up = (v_u4 - v_u1)*1000/3
  let dn_slew = (v_c4 - v_c1)*1000/3
  let up_slew = (v_d4 - v_d1)*1000/3
  let dn_pct = 100*(exp(dn*0.001*$slope) - 1)
  let up_pct = 100*(exp(up*0.001*$slope) - 1)
  let ratio_dn = dn_slew/dn
  let ratio_up = up_slew/up
  echo "t_ring_us_$vc = $&t_ring"
  echo "dn_step_mv_$vc = $&dn"
  echo "up_step_mv_$vc = $&up"
  echo "dn_step_ipass_pct_$vc = $&dn_pct"
  echo "up_step_ipass_pct_$vc = $&up_pct"
  echo "dn_first_pulse_mv_$vc = $&first"
  echo "dn_slew_step_mv_$vc = $&dn_slew"
  echo "up_slew_step_mv_$vc = $&up_slew"
  echo "dn_slew_ratio_$vc = $&ratio_dn"
  echo "up_slew_ratio_$vc = $&ratio_up"
end

* LEAKAGE AND STATIC CURRENT
* No pulses for 1 ms. Drift is scaled to one 60 us comparator period.
* The trains are parked as well, so that their edges do not set time steps.
alter @vdnt[pulse] = [ 0 $vbv 10 20n 20n 1u 20 ]
alter @vupt[pulse] = [ 0 $vbv 10 20n 20n 1u 20 ]
alter vwa dc = 1
alter vwb dc = 1
alter vwc dc = 1
alter vwd dc = 1
alter @vsl[pulse] = [ 0 $vbv 1 20n 20n 1 2 ]
foreach vc 0.30 0.40 0.50
  alter vpre dc = $vc
  tran 1u 1m
  meas tran v_q0 find v(vcon) at=0.1m
  meas tran v_q1 find v(vcon) at=1m
  meas tran i_quiet avg i(vb) from=0.1m to=1m
  let drift = (v_q1 - v_q0)*1e6*60e-6/0.9e-3
  let i_static = -i_quiet*1e12
  echo "leak_drift_uv_per_60us_$vc = $&drift"
  echo "static_current_pa_$vc = $&i_static"
end

* FLOOR TRIP POINTS
* VCON is dragged from 0.36 V to 0.20 V and back at 0.08 V/s, slow against the sense node
* (sub-pA at ss).
alter @vhold[pwl] = [ 0 0 1 0 ]
alter vhold_force dc = 1
alter @vforce[pwl] = [ 0 0.36 2 0.20 4 0.36 ]
tran 500u 4
meas tran floor_set find v(vcon) when v(floor)=$half rise=1
meas tran floor_clear find v(vcon) when v(floor)=$half fall=1
let floor_hyst = (floor_clear - floor_set)*1000
echo "floor_set_v = $&floor_set"
echo "floor_clear_v = $&floor_clear"
echo "floor_hysteresis_mv = $&floor_hyst"
set floor_set = "$&floor_set"
alter vhold_force dc = 0
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]

* FLOOR STOP
* SLEW DN pulses from 15 mV above the release point, at the ring period of the trip point,
* then 15 T without pulses.
let vstart = floor_clear + 0.015
set vstart = "$&vstart"
alter vpre dc = $vstart
let tp = 45e-15/($ip30*exp(($floor_set - 0.30)*$slope30))
let ta = 1u + 2*tp
let per = 2*tp
let wl = 30*per
let tend = ta + wl + 20*tp
let tstep = tp/20
let tlast = ta + 20*per
let tquiet = ta + wl + 5*tp
set tp = "$&tp"
set ta = "$&ta"
set per = "$&per"
set wl = "$&wl"
set tend = "$&tend"
set tstep = "$&tstep"
set tlast = "$&tlast"
set tquiet = "$&tquiet"
alter vwa dc = $ta
alter vwl dc = $wl
alter vwc dc = 1
alter @vdnt[pulse] = [ 0 $vbv $ta 20n 20n $tp $per ]
alter @vsl[pulse] = [ 0 $vbv 0 20n 20n 1 2 ]
tran $tstep $tend
meas tran vcon_at_floor_high find v(vcon) when v(floor)=$half rise=1
meas tran vcon_floor_min min v(vcon)
meas tran v_last find v(vcon) at=$tlast
meas tran vcon_floor_end find v(vcon) at=$tquiet
meas tran i_floor avg i(vb) from=$tlast to=$tquiet
meas tran i_floor_static avg i(vb) from=$tquiet to=$tend
let last_motion = (vcon_floor_end - v_last)*1000
let i_floor_pa = -i_floor*1e12
let i_floor_static_pa = -i_floor_static*1e12
let t_floor = $tp*1e6
echo "t_ring_at_floor_us = $&t_floor"
echo "vcon_at_floor_high = $&vcon_at_floor_high"
echo "vcon_floor_min = $&vcon_floor_min"
echo "vcon_floor_end = $&vcon_floor_end"
echo "floor_last_10_dn_mv = $&last_motion"
echo "floor_pulse_supply_current_pa = $&i_floor_pa"
echo "floor_static_current_pa = $&i_floor_static_pa"

* RESET
* VB ramps to its final value in 10 ms; RST_N follows VB from VB = 0.7 V on.
alter @vdnt[pulse] = [ 0 $vbv 10 20n 20n 1u 20 ]
alter vwa dc = 1
alter vpre dc = 0
alter @vsl[pulse] = [ 0 $vbv 1 20n 20n 1 2 ]
alter @vb[pwl] = [ 0 0 10m $vbv 1 $vbv ]
let trel = 10m*0.7/$vbv
set trel = "$&trel"
alter vrel dc = $trel
tran 5u 11m
meas tran vcon_at_release find v(vcon) at=$trel
meas tran vb_at_release find v(vb) at=$trel
let reset_gap = (vb_at_release - vcon_at_release)*1000
echo "vcon_at_release = $&vcon_at_release"
echo "reset_gap_mv = $&reset_gap"
.endc
.end
