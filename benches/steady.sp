* realift steady state at 1 uA: efficiency, ratio, ripple and a 10% load step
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
* The run starts from these presets (tran uic), every other node at 0 V. The operating point
* fails at gmin 1e-15, and its transient fallback costs about 110 CPU-s and drops the presets.
* VCON starts where one charge clip carries the load current: a bench replica of the clip
* gives that voltage at every corner, and the switch lets go before the first decision
ipreset 0 vpreset 1u
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={1.73*vdd} v(xdut.vb)={2*vdd-0.05} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vdd}
+ v(xdut.vcon)=0.4 v(vpreset)=0.4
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
save v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon) v(xdut.up) v(xdut.dn) v(xdut.vb)

* RUN PLAN IN RING PERIODS
let settle = 4
let window = 16
let high = 20
let low = 60
let step_up = settle + window
let step_down = step_up + high
let total = step_down + low

* EDGE WATCHDOG
* The first rising edge must come within first_wait of the start, every later one within
* slack periods of the last but never sooner than min_wait, since the first periods after the
* presets can be short. A missing edge ends the run with a failure, so a stopped ring
* never runs on to the end of tran.
let first_wait = 200u
let slack = 3
let min_wait = 100u

let n = -1
let last = 0
let period = 0
let guard = first_wait
stop when v(tap) < 0.3
stop when time > $&guard
tran 0.2u 50m uic
let now = vecmax(time)
if now > guard
  echo steady: ring tap never low by $&now s
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

while n < total
  delete all
  stop when v(tap) > 0.5
  stop when time > $&guard
  resume
  let now = vecmax(time)
  if now > guard
    wrdata steady.dat v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon) v(xdut.up) v(xdut.dn) v(xdut.vb)
    echo steady: ring edge $&n missing at $&now s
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
  if n eq step_up
    alter viload dc=1.1
  end
  if n eq step_down
    alter viload dc=1
  end
  if n < total
    delete all
    stop when v(tap) < 0.3
    stop when time > $&guard
    resume
    let now = vecmax(time)
    if now > guard
      wrdata steady.dat v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon) v(xdut.up) v(xdut.dn) v(xdut.vb)
      echo steady: ring tap stuck high after edge $&n at $&now s
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
  end
end

echo steady: $&n ring periods
wrdata steady.dat v(vin) v(vout) v(tap) i(vsrc) v(iload_ua) v(xdut.vcon) v(xdut.up) v(xdut.dn) v(xdut.vb)
rusage all
shell python3 $ROOT/measure/cpu.py
.endc
.end
