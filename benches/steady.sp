* realift steady state at 1 uA: efficiency, ratio and a 10% load step
.include spice/realift.spice
.include spice/core.spice
.include spice/stage.spice

* SUPPLY AND LOAD
vsrc vsrc 0 {vdd}
rsrc vsrc vin 1k
* load current in uA is v(iload_ua), stepped from the control block
viload iload_ua 0 1
bload vout 0 i=1u*v(iload_ua)
cstore vout 0 100p

* TRIM, nominal code 100, driven from VOUT
btrim2 trim2x 0 v=v(vout)
rtrim2 trim2x trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vin vout 0 trim0 trim1 trim2 realift

* ring tap normalised to VIN, for edge counting
btap tap 0 v=v(xdut.tapa)/{vdd}

* PRESET
* VCON starts where one charge clip carries the load current: a bench replica of the clip
* gives that voltage at every corner, and the switch lets go before the first decision
ipreset 0 vpreset 1u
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
save v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon)
* one run, stopped at counts of the ring period measured at the start
stop when time > 300u
tran 0.2u 50m
meas tran p0 when v(tap)=0.5 rise=3
meas tran p1 when v(tap)=0.5 rise=5
let period = (p1 - p0) / 2
* settle 8 periods, then 8 at 1 uA, 6 at 1.1 uA, 20 at 1 uA
let t_up = p1 + 16 * period
let t_down = t_up + 6 * period
let t_end = t_down + 20 * period
delete all
stop when time > $&t_up
resume
alter viload dc=1.1
delete all
stop when time > $&t_down
resume
alter viload dc=1
delete all
stop when time > $&t_end
resume
wrdata steady.dat v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon)
.endc
.end
