# Decision lock in ctrl

The comparator's latch reverses now and then on the falling TAPA edge that ends its clock, while CLK and ctrl's sample state are still high (comparator-latch-flip note). ctrl's write window closed on that same edge, so the reversed answer was written and set the sign of the next pump pulse. With no load at tt this stopped the loop's walk to the floor: the ratio sat 15% above the comparator's trip, yet some decisions came out 'low' and each gave an UP pulse and reset SLEW.

## Fix

ctrl now locks the decision once its latch agrees with the comparator. A latch `done` is set within the sample state by either of two stacks (sample, the decision read from the far side of the pair, and DECP; or the same for 'low' with DECN). It is cleared in the copy state (state 11 with phase high) and in reset. Each write stack has a device gated by done's inverse, so once the answer is in, a later swing of DECP or DECN in the same sample state is not written.

The set is slow on purpose. The sample device of each set stack is 0.42/8, and done_n carries a 12 x 12 um MIM (about 0.3 pF), with a 0.42/4 keeper that the slow stack can overcome. done_n is returned to VB by its own PMOS in the copy state, because the weak keeper alone would take microseconds.

| Corner (ctrl block bench) | done after CLK rises | decision write after CLK rises |
|---|---|---|
| tt, 27 C, VB 1.2 V | 180 ns | 1.9 ns |
| ss, 0 C, VB 0.9 V | 0.97 to 1.26 us | 239 ns |
| ff, 70 C, VB 1.8 V | 95 ns | 0.7 ns |

In the whole circuit at tt with no load, done rose 138 to 325 ns after CLK. The shortest sample state is a fifth of a ring period, microseconds even at the fast end.

## Why the lock must be slow

Two earlier locks closed as fast as the write and failed in the idle bench at tt (signoff sim, schematic), which ran out of its budget with the decision 'high'.

- The first set done from the node that the write pulls. In one scratch run of the idle deck, DECP rose to 0.62 V and done went from 0 to 1.04 V in one 24 ns time step while the decision stayed 'low', and the write was then blocked. In a time step much longer than the gate delays, the solver can settle on any state that is consistent at the end of the step, and a set latch with an unwritten decision is one of them.
- The second read the far side of the pair through two inverters, and still failed the same way.

With the slow set, done can move only a fraction of its swing in any one step, while the write completes within a step, so the order of the two no longer depends on the step.

## Results

- ctrl block benches (benches/blocks/ctrl*.sp, plain ngspice): no wrong decision at tt, ss_cold and ff_hot, with the planted flip at the fall of CLK and, in ctrl_swap*.sp, with a stand-in whose answer reverses in the middle of each CLK pulse and stays reversed until CLK falls. ctrl without the lock made 24, 24 and 20 wrong decisions with that stand-in.
- Scratch no-load run at tt, 0.6 V, VIN through 100 Ohm with 1 nF at the pin, 10 ms from VCON 0.310 V and VOUT 1.76 VIN (schematic): 17 CLK pulses, one reversal of the comparator (at 0.267 ms, with done already high), no change of the decision after the first compare, and 16 DN pulses. The one UP pulse came from the preset 'low' decision before the first compare. VCON fell from 0.3101 to 0.3072 V (0.18 mV a pulse) and VOUT/VIN rose to 1.984.
- Scratch no-load run at tt with the lock, no stops, VIN through 100 Ohm with 1 nF, from inside the floor flag's band with FLOOR low (VCON 0.281 V, VOUT 1.98 VIN, last two decisions 'high'): 24 DN pulses, no UP pulse, and FLOOR and HOLD rose together at 30.98 ms with VCON at 0.2765 V (about 0.2 mV a pulse). The loop reaches the hold by itself from there; the 2,163 CPU-s of that run are why no bench covers the walk from above the band.
- idle at tt (signoff sim, schematic): 8.43 nW (7.96 nW without the lock), with the release at the second decision as before.

- noload bench at tt (signoff sim, schematic): 2 UP pulses in 24 ring periods, against 1 without the lock. The first decision after the start was 'low' at VOUT/VIN 1.767, and the lock kept it; without the lock a reversal on the falling TAPA edge had turned that answer 'high'. A copy of that run with the comparator saved shows VDIV 0.3 mV below VIN at that first compare, and 29 and 37 mV above it at the next two, so that answer is right for what it reads: the divider has not yet sampled VOUT after the bench's presets. At 0.677 ms the comparator's answer was taken within one 200 ns time step across the decision instant and turned 'low' 146 ns later, before the lock closed. So the lock holds an answer only from the moment it closes, and an answer that is wrong or changes before then still passes (noload_wrong_pulses on the pending list).

## Not run

The lock's figures in the sign-off benches are in the README's table, from the sign-off run. No corner other than tt was run with no load.
