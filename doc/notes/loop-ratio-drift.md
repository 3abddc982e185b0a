# Regulated ratio drifts upward

In the steady bench the ratio of each comparator period climbed from about 1.68 to 1.86 and VCON rose with it, at every corner. We ran a copy of the bench at tt without the load step for 30 ring periods and read each decision against VDIV - VIN and VOUT/VIN half a microsecond before CLK, and VCON across each pump pulse.

## Cause

Three faults in the sampling path, all in ctrl and the comparator:

- ctrl decoded its phases for the tap order (A,B) = 11, 10, 00, 01. TAPB is stage 2, two stage delays after stage 0, so the taps actually run 10, 11, 01, 00. PH_R (decoded in 01 with phase high) then ended exactly where 00 began and phase changed: PH_C rose as PH_R fell, and every rise of phase left a 5 to 20 ns PH_R pulse that reset the divider and gave a DN pulse of the same length (5 of 19 PH_R pulses in the run).
- The decision latch lost 'high'. Each 'high' taken at CLK was back to 'low' at a later tap edge, before its pulse, so 13 of the 14 full pump pulses were UP and VCON rose by about 0.3 mV each comparator period. The losses fell on the time points where the bench's edge watchdog stops and resumes the transient. A run of the same deck without stops kept the decision, so the latch, with about 2 fF on each node, was held by the solver rather than by the circuit.
- The comparator resolved within one 12 ns time step after CLK. 6 of its 15 decisions disagreed with VDIV - VIN half a microsecond before CLK, by up to 29 mV, and a shorter run gave wrong decisions of the other sign at 16 and 21 mV, so they too depended on the solver.

The divider itself was within 3 mV of its expected VDIV - VIN, and VCON held still between pulses.

## Fix

- PH_R is decoded in state 10 with phase high. It rises on the rising TAPA edge and falls on the rising TAPB edge, the same edge as CLK, and PH_C now rises two states after PH_R falls. The header comments of ctrl and the tap sources of benches/blocks/ctrl.sp follow the real order.
- Each latch node in ctrl (decision, master, phase, previous and their complements) carries a 14 fF MIM capacitor.
- Each comparator drain carries a 55 fF MIM capacitor, which stretches the evaluation to about 50 ns at tt.

## Result at tt

The same 30-period run after the fix gives no PH_R glitch, and every decision agrees with the ratio against 1.737. VCON rises on the first three 'low' decisions and falls by 0.3 mV on each 'high' after that.

| Comparator period | 1 | 3 | 5 | 7 | 9 | 11 | 13 |
|---|---|---|---|---|---|---|---|
| ratio before the fix | 1.687 | 1.745 | 1.789 | 1.813 | 1.824 | 1.827 | 1.830 |
| VCON at CLK before the fix (mV) | 414.5 | 415.0 | 415.7 | 415.7 | 416.3 | 416.7 | 417.3 |
| ratio after the fix | 1.703 | 1.757 | 1.792 | 1.808 | 1.811 | 1.810 | 1.808 |
| VCON at CLK after the fix (mV) | 414.5 | 415.1 | 414.7 | 414.0 | 413.4 | 412.7 | 412.1 |

The ratio is the average over each comparator period. It now turns, but only after overshooting to about 1.81, because the loop is slow and has no proportional path yet. A pump pulse moves VCON by about 0.3 mV with SLEW high and by about 0.08 mV as the first pulse after a reversal. CLK and the fall of PH_R still sit on the rising TAPB edge, a ring edge, about 60 ns after its VIN spike.

In the whole steady bench at tt (`signoff sim signoff/realift.toml steady --corner tt`) the ratio of each comparator period peaks at 1.812 after 18 ring periods and then falls with VCON, by 0.3 mV of VCON each comparator period, to 1.733 after 98 ring periods, where the first reversals appear. The bench printed eff_pct 70.0, ratio 1.779, step_dev_pct 2.58, vout_min 0.991 V and ripple_mv 68.7. The ratio and step figures are taken during this slow descent, so they say more about the overshoot than about the load step.

## Solver check

The steady bench at tt with reltol 1e-4 on the repaired ctrl (commit 3889c1b) gave ratio 1.7799, efficiency 70.21% and load step 3.19%, against 1.7793, 70.06% and 3.07% in the sign-off run at 1e-3 on a clean clone of the same commit. Before the repair the same comparison moved the load step from 3.80% to 1.85%.
