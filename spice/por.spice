* Undervoltage reset on VB: a fast detector releases it, a pA monitor holds it after release.
.subckt por VB VSS RST_N VCON

* MONITOR REFERENCE
* Off-state leakage of fifty nfet units sets the pA bias, so the monitor needs no start-up.
* One instance for the array: mult scales the kit's threshold mismatch to the fifty units'
* area (the spread of their mean), at the cost of one simulated device
xreference reference VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=50 mult=50 $ 4 pA in all at tt, 0.3 pA at ss
xreference_diode_1 reference reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_diode_2 reference reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_diode_3 reference reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_load_1 sense reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two thirds of the reference
xsense_load_2 sense reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhysteresis_switch hysteresis release VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while in reset
xhysteresis_load_1 sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.3x bias in reset
xhysteresis_load_2 sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhysteresis_load_3 sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhysteresis_load_4 sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhysteresis_load_5 sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-ON
* sense follows a fast VB ramp through this capacitor, so reset is asserted from the first
* microsecond; the pA bias alone would take milliseconds to get there
xpowerup sense VB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* MONITOR STACK
* An nfet with its gate on VB over two diode-connected nfets: the stack outruns the
* reference, and pulls sense low, once VB is above about three thresholds at pA.
xsense_top_1 sense VB stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units set the trip near 0.7 V
xsense_top_2 sense VB stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_top_3 sense VB stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_top_4 sense VB stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_1_1 stack_1 stack_1 stack_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_1_2 stack_1 stack_1 stack_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_1_3 stack_1 stack_1 stack_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_1_4 stack_1 stack_1 stack_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_2_1 stack_2 stack_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_2_2 stack_2 stack_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_2_3 stack_2 stack_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_2_4 stack_2 stack_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FAST DETECTOR
* Runs only in reset. A long pfet, on while run is low, pulls detect up against a copy of a
* two-stack of lvt diodes; the pfet current grows faster with VB, and the ratio of the two
* currents is nearly the same at every corner near 0.7 V. At the trip each branch carries
* about 1 nA at tt and 0.2 nA at ss, 0 C, so detect swings within a few us where the
* monitor needs milliseconds.
* run is a copy of RST_N from its own inverter, because the 80 fF gate of the wide pfet
* couples its driver to VB; on RST_N itself it lifted RST_N while VB ramped.
xrun_p run reset VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_n run reset VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetect_p detect run VB VB sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ sets the trip with the lvt units
* the ladder header is two long devices in series, because a single short header leaked
* 25 nA at ff, 70 C, 1.9 V
xladder_header_1 header_mid run VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xladder_header_2 ladder_supply run header_mid VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xladder_top ladder_supply ladder_supply ladder VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladder_bottom ladder ladder VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetect_n detect ladder VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of ladder_bottom
* detect is parked at VSS after release, when both of its branches are off
xdetect_park detect run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetect_inv_p detect_n detect VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetect_inv_n detect_n detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xabove_p above detect_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off with all of VB across it after release, so long
xabove_n above detect_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KICK
* Above the fast trip and still in reset, sense is pulled to VSS. The monitor then holds
* it there at pA, with its falling trip, once reset has gone. The kick also waits for VCON,
* because the pump starts at the top: released with VCON near 0 V, the clips shut and VOUT
* drained to VSS at tt, 0.45 V.
xkick_above sense above kick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_reset kick reset kick_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_vcon kick_low VCON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard threshold, so VCON must be near the top

* OUTPUT
* sense never goes below stack_1 (about 0.3 V), so the pull-down of the first stage is
* starved to leakage to keep that level from costing a crowbar current.
xrelease_p release sense VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
xrelease_n release sense starve VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
xstarve starve VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20 mult=20 $ 1.6 pA at tt
* release and reset are held by capacitors while VB ramps, because below about 0.5 V every
* device here passes less than the 100 fF of RST_N load needs to follow a 10 us ramp
xrelease_hold release VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xreset_hold reset VB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xreset_p reset release VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.15 leaks 27 nA at ff, 70 C, 1.9 V
xreset_n reset release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p RST_N reset VB VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pump pull-up gates and ctrl
xout_n RST_N reset VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on from VB of about 0.2 V

* WIRE LOAD
cw_reference reference VSS 0.5f
cw_hysteresis hysteresis VSS 0.5f
cw_sense sense VSS 0.5f
cw_stack_1 stack_1 VSS 0.5f
cw_stack_2 stack_2 VSS 0.5f
cw_release release VSS 0.5f
cw_starve starve VSS 0.5f
cw_reset reset VSS 0.5f
cw_ladder_supply ladder_supply VSS 0.5f
cw_run run VSS 1f
cw_header_mid header_mid VSS 0.2f
cw_detect detect VSS 0.5f
cw_ladder ladder VSS 0.5f
cw_detect_n detect_n VSS 0.5f
cw_above above VSS 0.5f
cw_kick kick VSS 0.2f
cw_kick_low kick_low VSS 0.2f
.ends por
