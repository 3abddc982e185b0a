* Current-starved charge pump on VCON, scaled to the ring pass device.
.subckt pump VB VSS VCON UP DN SLEW RST_N FLOOR
.param wpass=0.42 lpass=8

* CONTROL CAPACITOR
xcon VCON VSS sky130_fd_pr__cap_mim_m3_1 w=95 l=95 $ 18 pF: with L = 8 replicas and a ring-period pulse, about 0.3 mV (1% of the ring current) a step

* UP REPLICAS
* The replicas keep their sources on VSS and only their drains are switched, so the channel
* charge under the VCON gate hardly changes between pulses.
xup_replica up_drain VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wpass} l={lpass} ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} $ pass device copy
xup_replica_slew up_slew_drain VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wpass} l={lpass} ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} m=4 mult=4 $ four more copies, about 4x after mirror losses
xup_slew up_drain SLEW up_slew_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xup_switch up_mirror UP up_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* UP MIRROR
* The output stack stays on VCON. Charge left on up_mirror after a pulse drains through the
* diode and is mirrored into VCON, so a train of pulses delivers the full ratio.
xup_diode up_mirror up_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ holds 4 I_pass up to VCON = 0.5 V at ss
xup_source_1 up_1 up_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five diode units in series, 1/30 of the diode
xup_source_2 up_2 up_mirror up_1 VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
xup_source_3 up_3 up_mirror up_2 VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
xup_source_4 up_4 up_mirror up_3 VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
xup_source_5 VCON up_mirror up_4 VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit, only junction on VCON

* DOWN REPLICAS
xdown_replica down_drain VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wpass} l={lpass} ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} $ pass device copy
xdown_replica_slew down_slew_drain VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wpass} l={lpass} ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} m=4 mult=4 $ four more copies, about 4x after mirror losses
xdown_slew down_drain SLEW down_slew_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xdown_switch down_mirror DN down_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* DOWN MIRROR
xdown_diode down_mirror down_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ holds 4 I_pass up to VCON = 0.5 V at ss
xdown_feed down_gate down_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_pass / 4 keeps down_gate fast
xdown_gate_diode down_gate down_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
xfloor_clamp down_gate FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds DN off at the floor
xdown_sink_1 VCON down_gate down_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ seven sink units in series, 1/7 of the diode
xdown_sink_2 down_1 down_gate down_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
xdown_sink_3 down_2 down_gate down_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
xdown_sink_4 down_3 down_gate down_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
xdown_sink_5 down_4 down_gate down_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
xdown_sink_6 down_5 down_gate down_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
xdown_sink_7 down_6 down_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit

* PROPORTIONAL KICK
* Each pump pulse also lifts or drops VCON by about 2% of the ring rate while the pulse lasts,
* through a capacitor whose bottom plate follows the pulse, so the loop gets a damping term
* without a resistor. The kick is a charge ratio (14 fF x VB against 18 pF), not a current.
xkick_up VCON UP sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 2% at tt, 1.8% at ss_cold, 2.9% at ff_hot
xkick_down VCON dn_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ same, falls with DN
xdn_inv_p dn_n DN VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sits off across VB between pulses
xdn_inv_n dn_n DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sits off across VB during a pulse

* RESET PULL-UP
* VCON starts at the top, so it must follow VB within the start-up time: about 0.5 uA at
* tt with VB at 0.7 V, which only short-channel devices give. Off, a short pair still leaks
* about 1 nA at ff, 70 C, 1.9 V, far more than a pump step a decision, so the pair is a
* T-switch: its middle node is pulled to VSS after release, and the device on VCON then
* has its gate 1.6 V above its source.
xreset_top reset_mid RST_N VB VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short channel: 540 nA for the pair at tt, VB 0.7 V
xreset_bottom VCON RST_N reset_mid VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of reset_top
xreset_clamp reset_mid RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes reset_top's leakage to VSS after release

* FLOOR REFERENCE
* Off-state leakage of a wide nfet sets a pA bias for the floor comparison.
xreference reference VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=100 mult=100 $ 8 pA at tt, 0.7 pA at ss
xreference_diode reference reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ matches sense_load
xsense_load sense reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ 1:1 copy of the reference
xhysteresis_switch hysteresis floor_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while FLOOR is high
xhysteresis_load sense reference hysteresis VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ +1/4 bias, about 20 mV on the rising trip

* FLOOR SENSE
* Two lvt units on VCON over two diode-connected lvt units: sense falls when the stack
* carries more than the reference, which happens above about 0.28 V at tt.
xsense_top sense VCON sense_mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ pass device units
xsense_bottom sense_mid VCON sense_source VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ pass device units
xsense_diode_top sense_source sense_source sense_low VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ source degeneration, m=3 sets the trip
xsense_diode_bottom sense_low sense_source VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ source degeneration

* FLOOR OUTPUT
* The pull-up is starved to ten times the reference, so a VCON parked near the trip costs
* tens of pA, not a crowbar current. A weaker pull-up left FLOOR high for milliseconds after
* a start with VCON well above the floor, and the first 'high' decision then engaged the hold.
xfloor_n_starve floor_pull reference VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 mult=40 $ ten times the reference: FLOOR falls within a comparator period at ss, 0 C, from any start
xfloor_n_p floor_n sense floor_pull VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate load on the pA sense node
xfloor_n_n floor_n sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 keeps leakage at the low sense level well under the pull-up
xfloor_p FLOOR floor_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small output driver
xfloor_n FLOOR floor_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small output driver

* WIRE LOAD
cw_up_drain up_drain VSS 0.5f
cw_up_slew_drain up_slew_drain VSS 0.5f
cw_up_mirror up_mirror VSS 1f
cw_up_1 up_1 VSS 0.5f
cw_up_2 up_2 VSS 0.5f
cw_up_3 up_3 VSS 0.5f
cw_up_4 up_4 VSS 0.5f
cw_down_drain down_drain VSS 0.5f
cw_down_slew_drain down_slew_drain VSS 0.5f
cw_down_mirror down_mirror VSS 1f
cw_down_gate down_gate VSS 1f
cw_down_1 down_1 VSS 0.5f
cw_down_2 down_2 VSS 0.5f
cw_down_3 down_3 VSS 0.5f
cw_down_4 down_4 VSS 0.5f
cw_down_5 down_5 VSS 0.5f
cw_down_6 down_6 VSS 0.5f
cw_reset_mid reset_mid VSS 0.5f
cw_reference reference VSS 1f
cw_hysteresis hysteresis VSS 0.5f
cw_sense sense VSS 0.5f
cw_sense_mid sense_mid VSS 0.5f
cw_sense_source sense_source VSS 0.5f
cw_sense_low sense_low VSS 0.5f
cw_floor_n floor_n VSS 0.5f
cw_floor_pull floor_pull VSS 0.5f
cw_dn_n dn_n VSS 1f
.ends pump
