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

* ring tap and HOLD normalised for edge and release counting
btap tap 0 v=v(xdut.tapa)/{vdd}
bhold holdx 0 v=v(xdut.hold)/max(v(xdut.vb), 0.1)

* PRESET
* The run starts from these presets (tran uic), every other node at 0 V. The operating point
* fails at gmin 1e-15, and its transient fallback costs about 110 CPU-s and drops the presets.
* VCON starts where one charge clip carries 30 nA, near its floor, with VOUT regulated
ipreset 0 vpreset 30n
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={1.73*vdd} v(xdut.vb)={2*vdd-0.05} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vdd}
+ v(xdut.vcon)=0.3 v(vpreset)=0.3
+ v(xdut.xcore.xs0.tp)={0.73*vdd+0.03} v(xdut.xcore.xs0.bp)=0
+ v(xdut.xcore.xs1.tp)={0.73*vdd+0.03} v(xdut.xcore.xs1.bp)=0
+ v(xdut.xcore.xs2.tp)={0.73*vdd+0.03} v(xdut.xcore.xs2.bp)=0
+ v(xdut.xcore.xs3.tp)={0.73*vdd+0.03} v(xdut.xcore.xs3.bp)=0
+ v(xdut.xcore.xs4.tp)={0.73*vdd+0.03} v(xdut.xcore.xs4.bp)=0

.param vpre={vdd} vbpre={2*vdd-0.05}
.include benches/settled.inc

.control
* CPU SECONDS
* measure/cpu.py writes this run's CPU time to cpu.txt, on every way out of the run
save v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(holdx)

* RUN PLAN
* The run ends at the first ring edge after the second release of the hold, which closes one
* whole hold and release cycle. HOLD is sampled at every rising ring edge; the hold changes
* only on decisions, which the ring times. From the preset VCON is about 20 mV above the floor
* flag's trip, and each 'high' moves it by well under a millivolt there, so no hold came within 30
* periods (2,280 CPU-s at tt); the budget is ten periods until the preset starts in the hold.
let budget = 10
let releases_needed = 2

* EDGE WATCHDOG, as in the steady bench, with more time for the first edge at the floor
let first_wait = 1m
let slack = 3
let min_wait = 300u

let n = -1
let releases = 0
let held = 0
let last = 0
let period = 0
let guard = first_wait
stop when v(tap) < 0.3
stop when time > $&guard
tran 0.2u 100m uic
let now = vecmax(time)
if now > guard
  echo idle: ring tap never low by $&now s
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

while releases < releases_needed
  if n >= budget
    wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
    echo idle: $&releases release of the hold within the budget of $&budget ring periods
    shell python3 $ROOT/measure/cpu.py
    quit 1
  end
  delete all
  stop when v(tap) > 0.5
  stop when time > $&guard
  resume
  let now = vecmax(time)
  if now > guard
    wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
    echo idle: ring edge $&n missing at $&now s
    shell python3 $ROOT/measure/cpu.py
    quit 1
  end
  let n = n + 1
  if n > 0
    let period = now - last
    let guard = now + slack * period
    if guard < now + min_wait
      let guard = now + min_wait
    end
  else
    let guard = now + first_wait
  end
  let last = now
  let level = v(holdx)[length(time) - 1]
  if level > 0.5
    let held = 1
  else
    if held > 0
      let releases = releases + 1
    end
    let held = 0
  end
  delete all
  stop when v(tap) < 0.3
  stop when time > $&guard
  resume
  let now = vecmax(time)
  if now > guard
    wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
    echo idle: ring tap stuck high after edge $&n at $&now s
    shell python3 $ROOT/measure/cpu.py
    quit 1
  end
end

echo idle: $&n ring periods, $&releases releases
wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb)
rusage all
shell python3 $ROOT/measure/cpu.py
.endc
.end
