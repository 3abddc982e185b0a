# Decision lock closed before the decision was written

Not adopted. The lock was meant to keep ctrl's decision once the comparator had answered, because the comparator's latch reverses now and then on a ring edge while CLK is still high (comparator-latch-flip note).

What it was: a latch `done`, set within the sample state once the decision latch held the answer (sample, the decision's buffer and DECP in series, and the same for 'low' with DECN), cleared in state 11 with phase high and in reset. A device gated by done's inverse sat in each write stack.

Block bench: benches/blocks/ctrl.inc with a stand-in whose answer reverses in the middle of each CLK pulse and stays reversed until CLK falls. With ctrl as it is, 24, 24 and 20 of the decisions were wrong at tt, ss_cold and ff_hot; with the lock, none, and the CLK-fall flip of the existing bench gave no error either (plain ngspice on the block, schematic).

Cause of failure: in the idle bench at tt (signoff sim, schematic) the decision stayed 'high' for 14 ring periods although VOUT/VIN fell to 1.713, under the comparator's trip, and the bench ran out of its budget. A scratch run of the same deck for 2.5 ms, with some of ctrl's inner nodes saved, showed the lock closing on an unwritten answer at one CLK pulse. The decision was 'low' and the comparator answered 'high': DECP rose to 0.62 V while DECN stayed at 0 V. In that one 24 ns time step done went from 0 to 1.04 V, the decision stayed at 0 V, and the write was then blocked.

The likely path, not confirmed because decision_n and its buffer were not saved: the 'high' write pulls decision_n down, and decision_b, the buffer of decision_n, rises before the pair has regenerated. That turns on the set stack, so done_nb cuts the write before the latch flips, and decision_n returns. The set condition reads the node that the write pulls, not the node that moves only once the latch has flipped. The step of 24 ns is also much longer than these gate delays, so the run does not show the order of the events.

Second try, not adopted either: the lock set from the far node of the pair through two inverters, so it can close only after the latch has flipped. The ctrl block benches, with and without the reversing stand-in, gave no wrong decision at tt, ss_cold and ff_hot, and write times as without the lock (234 and 271 ns at ss_cold). The idle bench at tt still ran out of its budget with the decision 'high' and HOLD engaged (signoff sim, schematic). In a 2.5 ms scratch run of that deck the comparator answered 'high' at both CLK pulses, and at the first one done crossed half of VB about 60 ns before sample did, with every set stack in series with sample. That has not been traced; both latch nodes and the comparator's nodes must be saved in the next run that judges a lock.

Not run: the steady, start-up and stress benches with either lock (stopped once the idle bench failed), and the scratch no-load run with a lock. The circuit keeps ctrl without it; the reversal stays on the pending list.
