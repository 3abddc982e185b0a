* realift start-up from VOUT = VIN at 1 uA, with VB, VCON and the flying capacitors empty
.include spice/realift.spice
.include spice/core.spice
.include spice/stage.spice

vsrc vsrc 0 {vdd}
rsrc vsrc vin 1k
* 1 uA that fades below 0.1 V, as a real load does, so VOUT cannot be dragged below VSS
bload vout 0 i=1u*min(1, max(v(vout), 0)/0.1)
cstore vout 0 100p

btrim2 trim2x 0 v=v(vout)
rtrim2 trim2x trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vin vout 0 trim0 trim1 trim2 realift

* time zero is when VIN reaches the macro: everything inside starts discharged
.ic v(vout)={vdd} v(xdut.vb)=0 v(xdut.vcon)=0 v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vdd}
+ v(xdut.xcore.xs0.tp)=0 v(xdut.xcore.xs0.bp)=0
+ v(xdut.xcore.xs1.tp)=0 v(xdut.xcore.xs1.bp)=0
+ v(xdut.xcore.xs2.tp)=0 v(xdut.xcore.xs2.bp)=0
+ v(xdut.xcore.xs3.tp)=0 v(xdut.xcore.xs3.bp)=0
+ v(xdut.xcore.xs4.tp)=0 v(xdut.xcore.xs4.bp)=0

.control
save v(vin) v(vout)
tran 0.2u 400u
wrdata startup.dat v(vin) v(vout)
.endc
.end
