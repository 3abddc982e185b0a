* Settled state of the blocks that a uic start would leave at 0 V: por released, the floor flag
* low with its references at their pA bias, the VB doubler and bootstrap capacitors charged to
* VIN, and the last decision 'low' with the decision lock open. Values are those of an operating
* point of each block at VB = 1.15 V, taken relative to VB. The deck sets vpre (VIN) and vbpre
* (VB) before including this.
.ic v(xdut.xpor.reference)={vbpre-0.39} v(xdut.xpor.sense)=0.25 v(xdut.xpor.release)={vbpre}
+ v(xdut.xpor.reset)=0 v(xdut.rst_n)={vbpre}
.ic v(xdut.xpump.reference)={vbpre-0.39} v(xdut.xpump.sense)=0.12 v(xdut.xpump.sense_mid)=0.12
+ v(xdut.xpump.sense_source)=0.12 v(xdut.xpump.sense_low)=0.06 v(xdut.xpump.floor_n)={vbpre}
+ v(xdut.xpump.floor_pull)={vbpre} v(xdut.xpump.hysteresis)={vbpre} v(xdut.floor)=0
.ic v(xdut.xcore.na)={vpre} v(xdut.xcore.nb)={vpre} v(xdut.xcore.ma)={vpre} v(xdut.xcore.mb)={vpre}
.ic v(xdut.xctrl.decision)=0 v(xdut.xctrl.decision_n)={vbpre} v(xdut.xctrl.done)=0 v(xdut.xctrl.done_n)={vbpre}
.ic v(xdut.xcore.xs0.g)={vpre} v(xdut.xcore.xs0.gb)={vpre}
.ic v(xdut.xcore.xs1.g)={vpre} v(xdut.xcore.xs1.gb)={vpre}
.ic v(xdut.xcore.xs2.g)={vpre} v(xdut.xcore.xs2.gb)={vpre}
.ic v(xdut.xcore.xs3.g)={vpre} v(xdut.xcore.xs3.gb)={vpre}
.ic v(xdut.xcore.xs4.g)={vpre} v(xdut.xcore.xs4.gb)={vpre}
