* realift idle input power with no load, over one hold and release cycle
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

* ring taps and HOLD normalised for edge and release counting; quiet is high in tap state 00
btap tap 0 v=v(xdut.tapa)/{vdd}
bquiet quiet 0 v=(1-v(xdut.tapa)/{vdd})*(1-v(xdut.tapb)/{vdd})
bhold holdx 0 v=v(xdut.hold)/max(v(xdut.vb), 0.1)

* PRESET
* The run starts at the end of a settled hold (tran uic), every node not named here or in
* idle_hold.inc at 0 V. The operating point fails at gmin 1e-15, and its transient fallback
* drops the presets. VCON sits 1 mV below the floor flag's falling trip (0.276 V at tt, rising
* trip 0.292 V), where the last 'high' pulse of the pump leaves it. VOUT is at 1.733 x VIN,
* just under the comparator's trip, so the first decision releases the hold. These are tt
* values, and the row names tt only.
.param vpre={vdd} vbpre=1.14 vconpre=0.275 vopre={1.733*vdd} vflypre=0.45
.ic v(vout)={vopre} v(xdut.vb)={vbpre} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vpre}
.include benches/idle_hold.inc

.control
* CPU SECONDS
* measure/cpu.py writes this run's CPU time to cpu.txt, on every way out of the run
save v(vin) v(vout) v(tap) v(quiet) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor)
+ v(xdut.xctrl.decision) v(holdx)

* RUN PLAN IN RING PERIODS
* A whole cycle at the floor is about 15 ring periods of hold after each release, too long for
* the budget, so it is measured in two parts: the release, from the last rising ring edge
* before HOLD falls to the first one after it rises again, and then hold_periods whole ring
* periods with HOLD high (one comparator period). measure/idle.py adds the release energy to
* the hold power over the time VOUT takes to fall back by the rise of the release, and divides
* by that cycle's length, so the 100 pF ends the cycle where it began. HOLD is sampled at every
* rising ring edge, where no decision is being written.
* The transient stops on the rising TAPA edge and again when the taps enter state 00 (TAPB
* falling), two states away from CLK. A stop on the falling TAPA edge, where CLK falls,
* restarted the solver on that edge, and ctrl's decision latch, which DECN then wrote without
* gating, flipped to 'low' with VOUT at 1.83 x VIN and released the hold.
let budget = 14
let hold_periods = 2

* EDGE WATCHDOG, as in the steady bench, with more time for the first edge at the floor
let first_wait = 1m
let slack = 3
let min_wait = 300u

let n = -1
let released = 0
let engaged = -1
let last = 0
let period = 0
let guard = first_wait
stop when v(quiet) > 0.5
stop when time > $&guard
tran 0.2u 100m uic
let now = vecmax(time)
if now > guard
  echo idle: ring taps never in state 00 by $&now s
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

let done = 0
while done < 1
  if n >= budget
    wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision)
    echo idle: no whole release and $&hold_periods hold periods within the budget of $&budget ring periods
    shell python3 $ROOT/measure/cpu.py
    quit 1
  end
  delete all
  stop when v(tap) > 0.5
  stop when time > $&guard
  resume
  let now = vecmax(time)
  if now > guard
    wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision)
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
    if released > 0
      if engaged < 0
        let engaged = n
      end
    end
  else
    if engaged >= 0
      wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision)
      echo idle: hold released again at ring edge $&n, within the hold window
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
    let released = 1
  end
  if engaged >= 0
    if n >= engaged + hold_periods
      let done = 1
    end
  end
  if done < 1
    delete all
    stop when v(quiet) > 0.5
    stop when time > $&guard
    resume
    let now = vecmax(time)
    if now > guard
      wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision)
      echo idle: ring taps never in state 00 after edge $&n at $&now s
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
  end
end

echo idle: $&n ring periods, hold engaged again at ring edge $&engaged
wrdata idle.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision)
rusage all
shell python3 $ROOT/measure/cpu.py
.endc
.end
