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
save v(vin) v(vout) v(xdut.vb) v(xdut.rst_n) v(xdut.vcon) v(xdut.hold) v(xdut.tapa)

* RING START
* t90 must stay within 100 us, so a ring that has not fallen on TAPA by then has not
* started; the run stops there instead of going on to the end of tran. An early stop keeps
* its waves in early.dat and supplies.dat, never in startup.dat, so no figure comes from them
let ring_fall = 0
stop when time > 100u
tran 0.2u 2.5m
let tap_half = 0.5 * vecmax(v(vin))
meas tran ring_fall when v(xdut.tapa)=$&tap_half fall=1
if ring_fall = 0
  echo "startup: TAPA did not fall within 100 us"
  wrdata supplies.dat v(xdut.vb) v(xdut.rst_n) v(xdut.vcon) v(xdut.hold) v(xdut.tapa)
  wrdata early.dat v(vin) v(vout)
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

* BUDGET
* The window below is twenty ring periods. A first fall later than 7.5 us means a period of
* more than 15 us, so twenty periods would pass 300 us of simulated time, which is beyond the
* bench's budget (at ff_hot one such run did not finish in 20 minutes); the run stops here
if ring_fall > 7.5e-6
  echo "startup: the ring's first fall at $&ring_fall s leaves no room for twenty periods within 300 us"
  wrdata supplies.dat v(xdut.vb) v(xdut.rst_n) v(xdut.vcon) v(xdut.hold) v(xdut.tapa)
  wrdata early.dat v(vin) v(vout)
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

* RING PERIOD
* the first fall comes about half a period after the start, so two more rising edges
* follow within seven times its time; a stop stays armed until it is deleted
let ring_edge_1 = 0
let ring_edge_2 = 0
let period_check = 7 * ring_fall
if period_check > 100e-6
  delete all
  stop when time > $&period_check
  resume
end
meas tran ring_edge_1 when v(xdut.tapa)=$&tap_half rise=1 td=$&ring_fall
meas tran ring_edge_2 when v(xdut.tapa)=$&tap_half rise=2 td=$&ring_fall
if ring_edge_2 = 0
  echo "startup: TAPA made fewer than two rising edges after its first fall"
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

* WINDOW
* twenty ring periods, and ten periods past the 100 us limit, whose averages give the settled
* value; a VOUT still moving there fails the row anyway. The pump starts at the top and the
* loop walks VCON down from there over far more decisions than this window holds, so the
* settled value here is VOUT at the fast end, above the regulated value. t90 against it is
* the later of the two crossings.
let ring_period = ring_edge_2 - ring_edge_1
let ring_period_us = ring_period * 1e6
echo "ring_period_us = $&ring_period_us"
let window_end = ring_edge_2 + 20 * ring_period
if window_end < 100e-6 + 10 * ring_period
  let window_end = 100e-6 + 10 * ring_period
end
delete all
stop when time > $&window_end
resume

* RELEASE AND MINIMUM
wrdata startup.dat v(vin) v(vout) v(xdut.tapa)
wrdata supplies.dat v(xdut.vb) v(xdut.rst_n) v(xdut.vcon) v(xdut.hold) v(xdut.tapa)
rusage totiter traniter tranpoints totcputime
let vb_release = 0
let t_release = 0
meas tran t_release when v(xdut.rst_n)=0.3 rise=1
meas tran vb_release find v(xdut.vb) at=$&t_release
meas tran vout_min min v(vout)
if t_release = 0
  echo "startup: por did not release"
  shell python3 $ROOT/measure/cpu.py
  quit 1
end
let t_release_us = t_release * 1e6
echo "t_release_us = $&t_release_us"
echo "vb_release = $&vb_release"
meas tran vcon_release find v(xdut.vcon) at=$&t_release
echo "vcon_release = $&vcon_release"
echo "vout_min = $&vout_min"
shell python3 $ROOT/measure/cpu.py
.endc
.end
