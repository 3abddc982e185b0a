* Undervoltage reset on VB with about 0.1 V of hysteresis.
.subckt por VB VSS RST_N

* REFERENCE
* Off-state leakage of a wide nfet sets the pA bias, so the block needs no start-up.
xreference reference VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=50 $ 4 pA at tt, 0.3 pA at ss
xreference_diode reference reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ matches sense_load
xsense_load sense reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 1:1 copy of the reference
xhysteresis_switch hysteresis release VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while in reset
xhysteresis_load sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 2.5x bias in reset lifts the rising trip by 0.1 V

* POWER-ON
* sense follows a fast VB ramp through this capacitor, so reset is asserted from the first
* microsecond; the pA bias alone would take milliseconds to get there
xpowerup sense VB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* SENSE STACK
* An nfet with its gate on VB over two diode-connected nfets: the stack outruns the
* reference, and pulls sense low, once VB is above about three thresholds at pA.
xsense_top sense VB stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ m=4 sets the trip near 0.7 V
xdiode_1 stack_1 stack_1 stack_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same units as sense_top
xdiode_2 stack_2 stack_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same units as sense_top

* OUTPUT
* sense never goes below stack_1 (about 0.3 V), so the pull-down of the first stage is
* starved to leakage to keep that level from costing a crowbar current.
xrelease_p release sense VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
xrelease_n release sense starve VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
xstarve starve VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20 $ 1.6 pA at tt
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
.ends por
