* realift with no load: the loop's walk of VCON down into the hold, then idle input power
.include spice/realift.spice
.include spice/core.spice
.include spice/stage.spice

* SUPPLY
vsrc vsrc 0 {vdd}
rsrc vsrc vin 100
cin vin 0 1n
cstore vout 0 100p

* TRIM, nominal code 100, driven from VOUT
btrim2 trim2x 0 v=v(vout)
rtrim2 trim2x trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vin vout 0 trim0 trim1 trim2 realift

* TAP STATES
* tap, HOLD and the tap states 10 and 00 normalised for edge and hold sampling. mark10 and
* mark00 rise through 0.5 about 3 us into those states and never exceed them, so the two stops
* below exclude each other. The transient is stopped there, away from the tap edges at which
* ctrl writes its latches, so that no restart of the solver lands in a write.
btap tap 0 v=v(xdut.tapa)/{vdd}
bhold holdx 0 v=v(xdut.hold)/max(v(xdut.vb), 0.1)
bstate10 state10 0 v=v(tap)*(1-v(xdut.tapb)/{vdd})
bstate00 state00 0 v=(1-v(tap))*(1-v(xdut.tapb)/{vdd})
bdwell10 0 dwell10 i=2e-7*v(state10)*(1.2-v(dwell10))-1e-5*(1-v(state10))*v(dwell10)
bdwell00 0 dwell00 i=2e-7*v(state00)*(1.2-v(dwell00))-1e-5*(1-v(state00))*v(dwell00)
cdwell10 dwell10 0 1p
cdwell00 dwell00 0 1p
bmark10 mark10 0 v=min(v(dwell10), 1)*v(state10)
bmark00 mark00 0 v=min(v(dwell00), 1)*v(state00)

* PRESET
* The run starts (tran uic) from a state the loop passes through on its own after the load
* goes: VCON above the floor flag's band (0.276 to 0.293 V at tt), so FLOOR and HOLD are low,
* and VOUT above the comparator's trip, so every decision should be 'high' and walk VCON down.
* The values are those of settled.inc and idle_hold.inc, at tt; the rows name tt only.
.param vpre={vdd} vbpre={1.76*vdd+0.1} vconpre=0.311 vopre={1.76*vdd}

* SUPPLY, VCON, STAGES, DOUBLERS AND BOOTSTRAPS
.ic v(vin)={vpre} v(vout)={vopre} v(xdut.vb)={vbpre} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vpre}
+ v(xdut.vcon)={vconpre} v(xdut.xcore.vclipn)={vconpre} v(xdut.xcore.xs0.tp)={0.73*vpre+0.03}
+ v(xdut.xcore.xs0.bp)=0 v(xdut.xcore.xs1.tp)={0.73*vpre+0.03} v(xdut.xcore.xs1.bp)=0
+ v(xdut.xcore.xs2.tp)={0.73*vpre+0.03} v(xdut.xcore.xs2.bp)=0
+ v(xdut.xcore.xs3.tp)={0.73*vpre+0.03} v(xdut.xcore.xs3.bp)=0
+ v(xdut.xcore.xs4.tp)={0.73*vpre+0.03} v(xdut.xcore.xs4.bp)=0 v(xdut.xcore.na)={vpre}
+ v(xdut.xcore.nb)={vpre} v(xdut.xcore.ma)={vpre} v(xdut.xcore.mb)={vpre}
+ v(xdut.xcore.xs0.g)={vpre} v(xdut.xcore.xs0.gb)={vpre} v(xdut.xcore.xs1.g)={vpre}
+ v(xdut.xcore.xs1.gb)={vpre} v(xdut.xcore.xs2.g)={vpre} v(xdut.xcore.xs2.gb)={vpre}
+ v(xdut.xcore.xs3.g)={vpre} v(xdut.xcore.xs3.gb)={vpre} v(xdut.xcore.xs4.g)={vpre}
+ v(xdut.xcore.xs4.gb)={vpre}

* PUMP AT REST
* Left at 0 V, the UP stack and the kick capacitor move VCON by about a millivolt at the start,
* so DN's inverter, which drives the kick capacitor, is set here and not held.
.ic v(xdut.xpump.up_mirror)={vbpre-0.146} v(xdut.xpump.down_mirror)={vbpre-0.164}
+ v(xdut.xpump.down_gate)=0 v(xdut.xpump.dn_n)={vbpre}

* LOGIC PRESETS
* At every resume of a tran uic, ngspice starts the first Newton iteration from the .ic values
* again. Capacitor charges are kept, but a latch preset by .ic can settle back on its preset,
* which stopped the divider and the decisions in most ring periods of a first version of this
* bench. The logic of ctrl, the floor flag and por is instead held through 10 mS for the first
* 100 ns and then let go.
vrelease release 0 pwl(0 1 100n 1 110n 0)

* POR RELEASED
bp_por_reference xdut.xpor.reference 0 i=0.01*v(release)*(v(xdut.xpor.reference)-{vbpre-0.39})
bp_por_sense xdut.xpor.sense 0 i=0.01*v(release)*(v(xdut.xpor.sense)-0.25)
bp_por_release xdut.xpor.release 0 i=0.01*v(release)*(v(xdut.xpor.release)-{vbpre})
bp_por_reset xdut.xpor.reset 0 i=0.01*v(release)*v(xdut.xpor.reset)
bp_rst_n xdut.rst_n 0 i=0.01*v(release)*(v(xdut.rst_n)-{vbpre})

* FLOOR FLAG LOW
bp_pump_reference xdut.xpump.reference 0 i=0.01*v(release)*(v(xdut.xpump.reference)-{vbpre-0.39})
bp_pump_sense xdut.xpump.sense 0 i=0.01*v(release)*(v(xdut.xpump.sense)-0.12)
bp_pump_sense_mid xdut.xpump.sense_mid 0 i=0.01*v(release)*(v(xdut.xpump.sense_mid)-0.12)
bp_pump_sense_source xdut.xpump.sense_source 0 i=0.01*v(release)*(v(xdut.xpump.sense_source)-0.12)
bp_pump_sense_low xdut.xpump.sense_low 0 i=0.01*v(release)*(v(xdut.xpump.sense_low)-0.06)
bp_pump_floor_n xdut.xpump.floor_n 0 i=0.01*v(release)*(v(xdut.xpump.floor_n)-{vbpre})
bp_pump_floor_pull xdut.xpump.floor_pull 0 i=0.01*v(release)*(v(xdut.xpump.floor_pull)-{vbpre})
bp_pump_hysteresis xdut.xpump.hysteresis 0 i=0.01*v(release)*(v(xdut.xpump.hysteresis)-{vbpre})
bp_floor xdut.floor 0 i=0.01*v(release)*v(xdut.floor)

* COMPARATOR PERIOD STARTS WITH A DIVIDER RESET, NO PUMP PULSE
bp_phase xdut.xctrl.phase 0 i=0.01*v(release)*(v(xdut.xctrl.phase)-{vbpre})
bp_phase_n xdut.xctrl.phase_n 0 i=0.01*v(release)*v(xdut.xctrl.phase_n)
bp_phase_b xdut.xctrl.phase_b 0 i=0.01*v(release)*(v(xdut.xctrl.phase_b)-{vbpre})
bp_phase_nb xdut.xctrl.phase_nb 0 i=0.01*v(release)*v(xdut.xctrl.phase_nb)
bp_master xdut.xctrl.master 0 i=0.01*v(release)*(v(xdut.xctrl.master)-{vbpre})
bp_master_n xdut.xctrl.master_n 0 i=0.01*v(release)*v(xdut.xctrl.master_n)
bp_master_b xdut.xctrl.master_b 0 i=0.01*v(release)*(v(xdut.xctrl.master_b)-{vbpre})
bp_master_nb xdut.xctrl.master_nb 0 i=0.01*v(release)*v(xdut.xctrl.master_nb)
bp_clk xdut.clk 0 i=0.01*v(release)*v(xdut.clk)
bp_ph_r xdut.ph_r 0 i=0.01*v(release)*v(xdut.ph_r)
bp_ph_r_n xdut.xctrl.ph_r_n 0 i=0.01*v(release)*(v(xdut.xctrl.ph_r_n)-{vbpre})
bp_sample_n xdut.xctrl.sample_n 0 i=0.01*v(release)*(v(xdut.xctrl.sample_n)-{vbpre})
bp_up xdut.up 0 i=0.01*v(release)*v(xdut.up)
bp_dn xdut.dn 0 i=0.01*v(release)*v(xdut.dn)

* LAST TWO DECISIONS 'HIGH', LOCK OPEN, HOLD RELEASED
* SLEW is high, so the first pump pulse is a full DN.
bp_decision xdut.xctrl.decision 0 i=0.01*v(release)*(v(xdut.xctrl.decision)-{vbpre})
bp_decision_n xdut.xctrl.decision_n 0 i=0.01*v(release)*v(xdut.xctrl.decision_n)
bp_decision_b xdut.xctrl.decision_b 0 i=0.01*v(release)*(v(xdut.xctrl.decision_b)-{vbpre})
bp_decision_nb xdut.xctrl.decision_nb 0 i=0.01*v(release)*v(xdut.xctrl.decision_nb)
bp_previous xdut.xctrl.previous 0 i=0.01*v(release)*(v(xdut.xctrl.previous)-{vbpre})
bp_previous_n xdut.xctrl.previous_n 0 i=0.01*v(release)*v(xdut.xctrl.previous_n)
bp_previous_b xdut.xctrl.previous_b 0 i=0.01*v(release)*(v(xdut.xctrl.previous_b)-{vbpre})
bp_previous_nb xdut.xctrl.previous_nb 0 i=0.01*v(release)*v(xdut.xctrl.previous_nb)
bp_slew_n xdut.xctrl.slew_n 0 i=0.01*v(release)*v(xdut.xctrl.slew_n)
bp_slew xdut.slew 0 i=0.01*v(release)*(v(xdut.slew)-{vbpre})
bp_done xdut.xctrl.done 0 i=0.01*v(release)*v(xdut.xctrl.done)
bp_done_n xdut.xctrl.done_n 0 i=0.01*v(release)*(v(xdut.xctrl.done_n)-{vbpre})
bp_hold_n xdut.xctrl.hold_n 0 i=0.01*v(release)*(v(xdut.xctrl.hold_n)-{vbpre})
bp_hold xdut.hold 0 i=0.01*v(release)*v(xdut.hold)
bp_holdn xdut.xcore.holdn 0 i=0.01*v(release)*(v(xdut.xcore.holdn)-{vbpre})

.control
* CPU SECONDS
* measure/cpu.py writes this run's CPU time to cpu.txt, on every way out of the run
save v(vin) v(vout) v(tap) v(mark10) v(state00) v(mark00) i(vsrc) v(xdut.up) v(xdut.dn)
+ v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(holdx)

* RUN PLAN IN RING PERIODS
* A ring edge is taken where mark10 rises, a few microseconds after TAPA. The walk runs until
* HOLD is high at a ring edge, for at most walk_budget periods. Without the hold the data are
* written and the run ends normally, so that measure/noload.py still prints the walk figures.
* With it, the idle bench's plan follows within idle_budget: one whole release, then
* hold_periods ring periods of hold. The first stop is at the start, where both taps are low.
let walk_budget = 24
let idle_budget = 14
let hold_periods = 2

* EDGE WATCHDOG, as in the idle bench
let first_wait = 1m
let slack = 3
let min_wait = 300u

let n = -1
let walk_end = -1
let released = 0
let engaged = -1
let last = 0
let period = 0
let guard = first_wait
stop when v(state00) > 0.5
stop when time > $&guard
tran 0.2u 100m uic
let now = vecmax(time)
if now > guard
  echo noload: ring taps never in state 00 by $&now s
  shell python3 $ROOT/measure/cpu.py
  quit 1
end

let done = 0
while done < 1
  if walk_end >= 0
    if n >= walk_end + idle_budget
      wrdata noload.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.up) v(xdut.dn) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(mark10)
      echo noload: no whole release and $&hold_periods hold periods within $&idle_budget ring periods after the walk
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
  end
  delete all
  stop when v(mark10) > 0.5
  stop when time > $&guard
  resume
  let now = vecmax(time)
  let level = v(mark10)[length(time) - 1]
  if now > guard or level < 0.5
    wrdata noload.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.up) v(xdut.dn) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(mark10)
    echo noload: ring edge $&n missing at $&now s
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

  * WALK
  if walk_end < 0
    if level > 0.5
      let walk_end = n
      echo noload: hold engaged at ring edge $&n
    else
      if n >= walk_budget
        let done = 2
      end
    end

  * IDLE CYCLE
  else
    if level > 0.5
      if released > 0
        if engaged < 0
          let engaged = n
        end
      end
    else
      if engaged >= 0
        wrdata noload.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.up) v(xdut.dn) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(mark10)
        echo noload: hold released again at ring edge $&n, within the hold window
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
  end

  if done < 1
    delete all
    stop when v(mark00) > 0.5
    stop when time > $&guard
    resume
    let now = vecmax(time)
    let level = v(mark00)[length(time) - 1]
    if now > guard or level < 0.5
      wrdata noload.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.up) v(xdut.dn) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(mark10)
      echo noload: ring taps never in state 00 after edge $&n at $&now s
      shell python3 $ROOT/measure/cpu.py
      quit 1
    end
  end
end

if done > 1
  echo noload: no hold within the walk budget of $&walk_budget ring periods
else
  echo noload: $&n ring periods, hold engaged at ring edge $&walk_end and again at $&engaged
end
wrdata noload.dat v(vin) v(vout) v(tap) i(vsrc) v(xdut.up) v(xdut.dn) v(xdut.hold) v(xdut.vcon) v(xdut.vb) v(xdut.floor) v(xdut.xctrl.decision) v(mark10)
rusage all
shell python3 $ROOT/measure/cpu.py
.endc
.end
