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
  long): 147 FETs with the decision lock, against 246 in the first circuit.
  Every stored bit is a cross-coupled pair written through NMOS stacks, with
  buffered outputs and a slight imbalance against a metastable start. A
  divide-by-two gives the comparator period of two ring periods.
- **Sampling instants.** PH_R lasts about 0.3 of a ring period and falls on
  a rising TAPA edge; the comparator clock rises on the next rising TAPA edge
  with the phase low and falls on a falling TAPB edge. Both instants sit on a
  ring edge of the bottom ring, not away from it as the plan's revision asks;
  a 0.5-period PH_R placed between edges was tried and failed at ss (ctrl
  block bench).
- **Decision and pulses.** The decision is a static latch set while the clock
  is high and kept for a whole comparator period. A slow lock closes its write
  once the latch agrees with the comparator, so only the first answer of a
  compare is taken. UP and DN are the decision
  gated by PH_R, so each pulse lasts about 0.3 of a ring period, a ring period
  after the decision. SLEW is high while the last two decisions agree. HOLD is
  a 'high' decision with FLOOR.
- **Pump.** The current-starved pump keeps its replica currents (about 2% of
  the ring rate during a pulse). A proportional path is a capacitive kick:
  a 2.5 x 2.5 um MIM from each pulse to VCON, switched across VB against the
  18 pF control capacitor, lifts or drops VCON while the pulse lasts and
  returns it when the pulse ends, a charge ratio and not a current. The step per decision
  is about 0.2% at tt and 0.7% at ss_cold with these pulses (scratch
  difference-equation model and steady runs), above the 0.35% that the plan's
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

Sign-off run of the commit before the reset stack (steady bench, schematic):
efficiency 69.7% at tt, 78.6% at ss_cold and 57.9% at ff_hot; load step 3.99%,
1.94% and 5.72%; ripple 77, 59 and 59 mV. The ratio per comparator period
climbs from about 1.68 to 1.86 over the 100 ring periods of the run at tt, so
the loop does not settle at the divider's 1.737. The stress bench at 1.0 V
finds 2.889 V on a bootstrapped gate at ss_cold and 3.364 V on the
comparator's tail at ff_hot, against 1.95 V. Start-up does not meet 100 us at
0.45 V at any corner.

After the review
----------------

The review in the design review ("Review of the second revision") read this
page up to the section above. Since then ctrl decodes PH_R in state 10 (the
taps run 10, 11, 01, 00, not in the order assumed above, so PH_R falls on a
rising TAPB edge and lasts about 0.2 of a ring period, as do UP and DN). The
ctrl latches carry 14 fF of MIM on each node, and the comparator's drains
55 fF each, so it takes about 50 ns to decide at tt instead of one solver
step. The comparator's tail is reset to VOUT,
and por releases within a few microseconds of its trip. The sign-off run on
a clean clone of commit 9b7cf05 (steady, schematic) gives 69.9%, 76.9% and
61.6% at tt, ss_cold and ff_hot, a load step of 3.14%, 3.69% and 3.46%, and
ripple of 71, 77 and 66 mV; the stress bench finds 2.92 V and 2.79 V, both
on bootstrapped gates.

Start-up with the pump at the top
---------------------------------

The plan starts the pump at its fast end, but por released within a few
microseconds of VB passing its trip while VCON (18 pF) was still near 0 V, so
the clips shut and VOUT drained. The power-up sequence is now:

- **VB rail.** Each doubler capacitor is 100 x 100 um (20 pF) and the last
  drivers 200/100 um, because in reset the rail lifts VCON as well as VB.
- **Pump reset pull-up.** Two short-channel PMOS (4/0.15 um) in series from VB
  to VCON, about 0.5 uA at tt with VB at 0.7 V, with an NMOS that pulls their
  middle node to VSS after release. Off, the device on VCON then has its gate
  1.6 V above its source, and leaks about 0.6 pA at ff, 70 C, VB = 1.9 V.
- **por.** The fast detector's kick also needs VCON to turn on a
  standard-threshold NMOS, so RST_N rises only with VB past its trip and VCON
  near the top. The monitor, its falling trip and the hysteresis are unchanged.
- **Reset bypass.** Gated by RST_N alone. It holds VOUT near VIN in both
  directions for the whole reset and opens at release.
- **After release.** VCON stays at the top until the first 'high'. VOUT rises
  to the fast-end level (about 1.9 VIN), above the regulated value, and the
  loop walks VCON down at its slew step, which takes milliseconds.

Start-up bench, schematic, 0.45 V, tt: por releases at 58 us with VB at
0.738 V and VCON at 0.724 V, and t90 is 74.1 us. At ss_cold the ring's first
half period is 89 us, so the row cannot be met there by the power-up sequence.

After the review of this section, START became RST_N inverted on VIN and the
stage 3 doubler stops at release (design review, S6 and S7).
