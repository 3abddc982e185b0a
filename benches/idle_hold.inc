* Settled idle state in the hold, at tt and 0.6 V, for a tran uic start. Values come from the pump
* alone swept in VCON at VB = 1.13 V and from a whole-circuit run started in the hold. The deck
* sets vpre (VIN), vbpre (VB), vconpre (VCON), vopre (VOUT) and vflypre (flying capacitors)
* before including this.

* POR RELEASED
.ic v(xdut.xpor.reference)={vbpre-0.39} v(xdut.xpor.sense)=0.25 v(xdut.xpor.release)={vbpre}
+ v(xdut.xpor.reset)=0 v(xdut.rst_n)={vbpre}

* VCON AND THE CLIP BIASES
* vclipn follows VCON through the reset switch. Left at 0 V it takes about 0.4 pF of clip gate
* charge from the 18 pF on VCON and pulls VCON down by 5 mV. In the hold vclipp sits at VOUT,
* which turns the delivery clips off.
.ic v(xdut.vcon)={vconpre} v(xdut.xcore.vclipn)={vconpre} v(xdut.xcore.vclipp)={vopre}

* FLOOR FLAG HIGH
* sense well above the inverter trip, the hysteresis branch on, the down sinks clamped
.ic v(xdut.xpump.reference)={vbpre-0.386} v(xdut.xpump.sense)={vbpre-0.052}
+ v(xdut.xpump.sense_mid)=0.143 v(xdut.xpump.sense_source)=0.121 v(xdut.xpump.sense_low)=0.017
+ v(xdut.xpump.floor_n)=0 v(xdut.xpump.floor_pull)={vbpre-0.007} v(xdut.xpump.hysteresis)={vbpre}
+ v(xdut.floor)={vbpre} v(xdut.xpump.down_gate)=0 v(xdut.xpump.dn_n)={vbpre}
+ v(xdut.xpump.up_mirror)={vbpre-0.146} v(xdut.xpump.down_mirror)={vbpre-0.164}

* COMPARATOR PERIOD STARTS WITH A DIVIDER RESET
* phase and master high hold CLK off while the unset ring nodes settle, so the first decision
* follows a PH_R reset of the divider. From phase low a CLK pulse 0.4 us after the start
* compared an unreset divider and released the hold.
.ic v(xdut.xctrl.phase)={vbpre} v(xdut.xctrl.phase_n)=0 v(xdut.xctrl.phase_b)={vbpre}
+ v(xdut.xctrl.phase_nb)=0 v(xdut.xctrl.master)={vbpre} v(xdut.xctrl.master_n)=0
+ v(xdut.xctrl.master_b)={vbpre} v(xdut.xctrl.master_nb)=0 v(xdut.clk)=0 v(xdut.ph_r)=0

* LAST TWO DECISIONS 'HIGH', HOLD ENGAGED
.ic v(xdut.xctrl.done)=0 v(xdut.xctrl.done_n)={vbpre}
.ic v(xdut.xctrl.decision)={vbpre} v(xdut.xctrl.decision_n)=0
+ v(xdut.xctrl.decision_b)={vbpre} v(xdut.xctrl.decision_nb)=0
+ v(xdut.xctrl.previous)={vbpre} v(xdut.xctrl.previous_n)=0
+ v(xdut.xctrl.previous_b)={vbpre} v(xdut.xctrl.previous_nb)=0
+ v(xdut.xctrl.hold_n)=0 v(xdut.hold)={vbpre} v(xdut.xcore.holdn)=0

* FLYING CAPACITORS AT THE END OF A HOLD
* With the clip source open, the bottom plates fall only to clipsrc in the charge phase. Each
* period the 2.4 pF bottom-plate parasitic takes about 1% of a capacitor's voltage (0.514 V fell
* by 5 mV a period after a release), which only the next release puts back. A release from
* 0.49 V lifted VOUT by 64 mV and one from 0.42 V by 4 mV, since VOUT first refills the
* capacitors through the delivery switches. The hold then lasts as long as VOUT takes to fall
* that far at 2.6 to 3.1 mV/ms, and the capacitors decay from about 0.51 V over it. The two agree
* near 0.45 V, which vflypre sets: from it a release lifted VOUT by 25 to 28 mV and the hold
* that follows lasts 10 to 11 ms (16 ring periods), over which 0.51 V decays to 0.44 V.
.ic v(xdut.xcore.clipsrc)={vpre-vflypre}
+ v(xdut.xcore.xs0.tp)={vpre} v(xdut.xcore.xs0.bp)={vpre-vflypre}
+ v(xdut.xcore.xs1.tp)={vpre} v(xdut.xcore.xs1.bp)={vpre-vflypre}
+ v(xdut.xcore.xs2.tp)={vpre} v(xdut.xcore.xs2.bp)={vpre-vflypre}
+ v(xdut.xcore.xs3.tp)={vpre} v(xdut.xcore.xs3.bp)={vpre-vflypre}
+ v(xdut.xcore.xs4.tp)={vpre} v(xdut.xcore.xs4.bp)={vpre-vflypre}

* VB DOUBLERS AND BOOTSTRAPS AT VIN
.ic v(xdut.xcore.na)={vpre} v(xdut.xcore.nb)={vpre} v(xdut.xcore.ma)={vpre} v(xdut.xcore.mb)={vpre}
.ic v(xdut.xcore.xs0.g)={vpre} v(xdut.xcore.xs0.gb)={vpre}
.ic v(xdut.xcore.xs1.g)={vpre} v(xdut.xcore.xs1.gb)={vpre}
.ic v(xdut.xcore.xs2.g)={vpre} v(xdut.xcore.xs2.gb)={vpre}
.ic v(xdut.xcore.xs3.g)={vpre} v(xdut.xcore.xs3.gb)={vpre}
.ic v(xdut.xcore.xs4.g)={vpre} v(xdut.xcore.xs4.gb)={vpre}
