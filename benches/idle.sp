* realift idle input power with no load, over whole hold and release cycles
.include spice/realift.spice
.include spice/core.spice
.include spice/stage.spice

vsrc vsrc 0 {vdd}
rsrc vsrc vin 1k
cstore vout 0 100p

btrim2 trim2x 0 v=v(vout)
rtrim2 trim2x trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vin vout 0 trim0 trim1 trim2 realift

* PRESET
* VCON starts where one charge clip carries 30 nA, near its floor, with VOUT regulated
ipreset 0 vpreset 30n
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={1.73*vdd} v(xdut.vb)={2*vdd-0.05} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vdd}
+ v(xdut.xcore.xs0.tp)={0.73*vdd+0.03} v(xdut.xcore.xs0.bp)=0
+ v(xdut.xcore.xs1.tp)={0.73*vdd+0.03} v(xdut.xcore.xs1.bp)=0
+ v(xdut.xcore.xs2.tp)={0.73*vdd+0.03} v(xdut.xcore.xs2.bp)=0
+ v(xdut.xcore.xs3.tp)={0.73*vdd+0.03} v(xdut.xcore.xs3.bp)=0
+ v(xdut.xcore.xs4.tp)={0.73*vdd+0.03} v(xdut.xcore.xs4.bp)=0

.control
save v(vin) v(vout) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
tran 1u 6m
wrdata idle.dat v(vin) v(vout) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
.endc
.end
