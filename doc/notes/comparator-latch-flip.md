# Comparator latch flipped within one time step

In a steady run at tt the comparator resolved 'high', held it at full swing for about 11 us with CLK high, and then reversed to 'low' within one 23 ns time step on a falling TAPA edge. ctrl's gated write window closes on that same edge, after the tap shifter, so the reversed decision was written (ctrl-decision-write note).

## Cause

We saved the comparator's internal nodes in a 20 ring-period copy of the steady run at tt (schematic, reltol 1e-3). Before the step the latch sat in its resolved state: LATCHP and both drains and the tail at 0 V, LATCHN at VOUT (1.083 V). VIN (0.598 V), VDIV (0.607 V), VOUT and CLK (1.14 V) did not move across the step, and only the ring tap was switching. In that one step LATCHP went to 0.58 V and LATCHN to 0.12 V, and the latch then completed the flip.

- The same run at reltol 1e-4 showed no reversal in its 20 periods.
- The comparator alone held its decision against steps applied while CLK was high: VIN up by 0.3 V, VDIV down by 0.4 V for 0.8 us, and VOUT down by 0.34 V or up by 0.16 V (scratch block runs at tt).

The resolved state is static, so the flip is the solver settling a large step on the latch's other stable solution. The latch nodes carried only 0.5 fF of wire load, so a jump within one step cost the devices almost no charge.

## Fix

The comparator is unchanged. ctrl keeps the first answer: a lock closes its decision write once the latch agrees with the comparator, some 0.1 to 1.3 us after CLK rises, so a later reversal within the same CLK pulse is not written (decision-lock note). In a scratch no-load run at tt the comparator reversed once in 17 compares and the decision held.

## Capacitors on the latch, tried and not adopted

Each latch node was given about 14 fF of MIM, as ctrl's latch nodes have. The 20 ring-period copy of the steady run at tt with these capacitors, at reltol 1e-3, showed no reversal.

The comparator block benches gave the same offsets as before (-0.75 mV at ss_cold, +0.75 mV at ff_hot). The decision at 2 mV took 1238 ns instead of 1139 ns at ss_cold and 22.8 ns instead of 19.9 ns at ff_hot, well inside CLK's high time.

In the sign-off run on a clean clone of that commit, the idle bench at tt then ran 13 ring periods without closing its hold-and-release cycle (budget 14), where the same bench without the capacitors closed it in 6 periods with the hold engaged again at edge 4. The run was stopped there, and the capacitors were taken out again, so the design keeps the latch as it was. Why the later decision changes the idle cycle has not been traced. The reversal stays on the pending list.

## Not run

- The 20 ring-period runs used the circuit before the start-up changes (the steady folder of the gated-write revision).
- A reltol 1e-4 run of the present circuit.
- The steady bench with the capacitors on the present circuit (the sign-off run was stopped before its steady runs ended).
