Plan, second revision
=====================

The plan (realift architecture, with its section "Revision after the first
circuit") still holds for the ports, the core's topology, the budgets and the
verification. This page records how the second circuit departs from it, so that
a reviewer can read the plan and these changes together. Figures are from the
schematic; the run that made each is named.

Core
----

- **Stage drive.** The two bootstrap capacitors of a stage (8 x 8 um MIM) are
  lifted from a cross-coupled NOR pair on the charge and discharge drives, so
  the two bootstrapped gates are never high together. S2 and S4 are 4 um lvt
  NMOS. The core alone at ss_cold, 0.45 V, VOUT held at 1.73 VIN, VCON at the
  1 uA clip replica delivers 0.935 uA at about 84% (scratch core deck); with a
  single inverter between the lifts it ran backwards.
- **Delay element reset.** The reset PMOS of each bottom delay element is a
  stack: a 6 um device gated by the previous stage's VB-level shifter node,
  next to VIN, over a 3 um device gated by the previous stage's bottom output
  (LIN). Once VB exists the upper device sits VIN beyond cut-off, so its
  leakage no longer beats the pass device at ff, 70 C, where a single LIN-gated
  device stalled the ring. Before VB exists the upper device is on and the LIN
  device resets as in the plan, so the ring runs from VIN alone.
- **VB rail.** Two complementary doublers, driven from stages 3 and 1 through
  VIN-domain inverter chains, each with a 50 x 50 um MIM pump capacitor, into a
  31.5 x 31.5 um reservoir. A diode-connected PMOS keeps VB at or above VOUT,
  and a spill PMOS, opened only after release, returns charge to VOUT when VB
  rises more than about 0.15 V above it. The rail needs no VB to start, because
  the rings run from START in reset.
- **Reset bypass.** A 150 um lvt NMOS from VIN to VOUT, gated from VB while in
  reset, carries the load while the flying capacitors fill; a NOR of RST_N and
  VOUT opens it once deliveries lift VOUT.
- **Delivery on one half.** Each stage still delivers once a ring period. The
  complementary pair of flying capacitors that the plan's revision asks for is
  not built, so ripple at ss_cold is still set by the one packet a period.

Control
-------

- **ctrl.** A static design built on the Gray states of two ring taps (TAPA
  from stage 0, TAPB from stage 2; each state at least a fifth of a period
  long): 117 FETs against 246 in the first circuit. Every stored bit is a
  cross-coupled pair written through NMOS stacks, with buffered outputs and a
  slight imbalance against a metastable start. A divide-by-two gives the
  comparator period of two ring periods.
- **Sampling instants.** The taps run through (A,B) = 10, 11, 01, 00. PH_R is
  state 10 with the phase high: it lasts about 0.2 of a ring period and falls
  on a rising TAPB edge. The comparator clock is state 11 with the phase low;
  it rises on the next rising TAPB edge and falls on a falling TAPA edge. Both
  instants sit on a ring edge of the bottom ring, not away from it as the
  plan's revision asks; a 0.5-period PH_R placed between edges was tried and
  failed at ss (ctrl block bench). The comparator's drains carry 55 fF each, so
  that it takes about 50 ns to decide at tt instead of one solver step.
- **Decision and pulses.** The decision is a static latch set while the clock
  is high and kept for a whole comparator period. UP and DN are the decision
  gated by PH_R, so each pulse lasts about 0.2 of a ring period, a ring period
  after the decision. SLEW is high while the last two decisions agree. HOLD is
  a 'high' decision with FLOOR.
- **Pump.** The current-starved pump keeps its replica currents (about 2% of
  the ring rate during a pulse). A proportional path is a capacitive kick:
  a 2.5 x 2.5 um MIM from each pulse to VCON, switched across VB against the
  18 pF control capacitor, lifts or drops VCON while the pulse lasts and
  returns it when the pulse ends, a charge ratio and not a current. The step per decision
  was about 0.2% at tt and 0.7% at ss_cold with the earlier 0.3-period pulses
  (scratch difference-equation model and steady runs), above the 0.35% that the plan's
  revision sets at ss_cold. The slew rule that halves its step on a reversal is
  not built; while SLEW is high, four more replica units join each pulse
  (about four times the step).
- **Floor flag.** A pA reference against a two-unit lvt stack on VCON, with a
  starved pull-up ten times the reference.

Start-up and power-on
---------------------

- **Start.** START is a NAND of RST_N and VCON on VIN, so the rings run from
  VIN while por is in reset and VCON is still low.
- **por.** Undervoltage on VB with about 0.1 V of hysteresis, biased from pA
  leakage references, with capacitors that hold its output through a 10 us VB
  ramp.

Measured state of this revision
-------------------------------

The figures below come from the sign-off run on a clean clone of the commit
before the comparator's tail reset (steady bench, schematic), and were made
after the review above was written. Efficiency is 70.1% at tt, 77.2% at
ss_cold and 62.0% at ff_hot. The load step is 3.07%, 2.10% and 4.07%, and
ripple is 68, 73 and 65 mV. The ratio no longer drifts, since ctrl's
sampling phase was repaired, but the loop overshoots after the preset. The
stress bench at 1.0 V finds 2.91 V on a bootstrapped gate at ss_cold and
4.22 V on the comparator's tail at ff_hot, against 1.95 V. Start-up does not
meet 100 us at 0.45 V at any corner.
