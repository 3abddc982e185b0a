* realift device stress: largest voltage across any transistor or MIM at 1 uA and after a release to no load
.include spice/realift.spice
.include spice/core.spice
.include spice/stage.spice

* SUPPLY AND LOAD
vsrc vsrc 0 {vdd}
rsrc vsrc vin 1k
* load current in uA is v(iload_ua), released to 0 from the control block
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
* Same settled start as the steady bench (tran uic, VCON from the clip replica until the
* first decision), except VB, which starts at VOUT. The steady preset of 2 x VIN - 0.05 V is
* 1.95 V at VIN = 1.0 V, and from 1.83 V the first lift at ff_hot reached 2.76 V against 2.6 V
* once VB had settled near 1.75 V, so the start set the largest voltage
ipreset 0 vpreset 1u
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={1.73*vdd} v(xdut.vb)={vbpre} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vdd}
+ v(xdut.vcon)=0.4 v(vpreset)=0.4
+ v(xdut.xcore.xs0.tp)={0.73*vdd+0.03} v(xdut.xcore.xs0.bp)=0
+ v(xdut.xcore.xs1.tp)={0.73*vdd+0.03} v(xdut.xcore.xs1.bp)=0
+ v(xdut.xcore.xs2.tp)={0.73*vdd+0.03} v(xdut.xcore.xs2.bp)=0
+ v(xdut.xcore.xs3.tp)={0.73*vdd+0.03} v(xdut.xcore.xs3.bp)=0
+ v(xdut.xcore.xs4.tp)={0.73*vdd+0.03} v(xdut.xcore.xs4.bp)=0

* SOLVER
* Gear, not trap: with trap, nodes held by charge in ctrl's NMOS stacks rang up to 27 V at
* ff_hot, 1.0 V, where a 0.2 us step crossed an edge, and the largest voltage was theirs
.option method=gear

.param vpre={vdd} vbpre={1.73*vdd}
.include benches/settled.inc

.control
* CPU SECONDS
* measure/cpu.py writes this run's CPU time to cpu.txt, on every way out of the run

* DEVICE NETS
* measure/stress.py reads this run's netlist and sets stress_nodes to every net on a
* transistor or MIM terminal of the macro; they are all saved and written once at the end
shell PYTHONPATH=$ROOT python3 -m measure.stress --nodes
source stress_nodes.cmd
if $?stress_nodes = 0
  echo stress: no list of device nets
  shell python3 $ROOT/measure/cpu.py
  quit 1
end
save v(tap) $stress_nodes

* RUN PLAN IN RING PERIODS
* nine periods keep ss_cold within 10 CPU-minutes; most of them follow the release, because
* VOUT is still rising six periods after it at ff_hot
let loaded = 3
let unloaded = 6
let total = loaded + unloaded

* EDGE WATCHDOG
* as in the steady bench: a missing edge ends the run with a failure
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
  echo stress: ring tap never low by $&now s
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
    echo stress: ring edge $&n missing at $&now s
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
  if n eq loaded
    alter viload dc=0
  end
  if n < total
    delete all
    stop when v(tap) < 0.3
    stop when time > $&guard
    resume
    let now = vecmax(time)
    if now > guard
      echo stress: ring tap stuck high after edge $&n at $&now s
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
  end
end

echo stress: $&n ring periods
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata stress.dat $stress_nodes
rusage all
shell python3 $ROOT/measure/cpu.py
.endc
.end
