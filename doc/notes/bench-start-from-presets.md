# Whole-circuit benches lost their presets at the operating point

Cause: with gmin at 1e-15 the operating point of the whole circuit fails in dynamic gmin, true gmin and source stepping, and ngspice falls back to a transient operating point. That fallback does not keep the `.ic` presets. In a trim reading at tt, 0.6 V, VOUT started at 0.73 V instead of 1.038 V and the ring at about 1 us a period, so the reading gave a ratio of 1.47 after 11 ring periods. The failed stepping also costs about 110 CPU-s a run, which is about 10 ring periods of a 12-period reading.

Fix: every whole-circuit bench now starts its transient from the presets (`tran ... uic`), with VOUT, VB, the flying capacitors and VCON (and the replica node that holds VCON for the first 20 us) given. Every other node starts at 0 V and settles within the first microseconds.

What remains is ctrl's start state. From 0 V, HOLD and FLOOR come up high with VB, so the clips are open until the first 'low' decision: at tt, 0.6 V, VOUT falls from 1.037 V to 0.77 V over the first 27 us, and the ratio of each ring period climbs from 1.10 back to 1.72 over the next nine periods. A 12-period trim reading does not settle until ctrl starts with the hold released (design review C5 and C10).

In the steady bench at tt the same start pulls VOUT down to 0.72 V, and the ratio of each ring period climbs from 1.57 to 1.80 through the 16-period window that follows the 4 periods of settling, so that window reads a ratio of 1.728, 65.2% efficiency and 166 mV of ripple. The settle count is the `settle` line of the bench's control block.

## Presets at a resume

At every resume of a `tran ... uic`, ngspice 45 starts the first Newton iteration from the `.ic` values again. Capacitor charges are kept (an RC node carried on across a stop in a scratch deck), but a latch preset by `.ic` can settle back on its preset: a two-inverter latch with 1 fF nodes, written low at 1 us, was back at 1.17 V of its 1.2 V preset after a stop and resume at 2 us, and stayed low without the stop or with the preset applied by a source that lets go after 110 ns. In a first version of the noload bench the divider's master latch, preset by `.ic`, fell back to its preset at most stops, so PH_R came every ring period and no decision was taken.

The noload bench therefore holds its logic presets through sources for the first 100 ns and stops a few microseconds into tap states 10 and 00, away from any write. The other benches still preset latches by `.ic` and stop on ring edges. In a 12 ring-period copy of the steady run at tt the decision, preset 'low', stayed 'high' across all 24 stops; the idle bench has not been checked (bench-resume-presets on the pending list).
