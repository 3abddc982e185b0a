# Core runs backwards at the slow corner

Cause: at ss, 0 C, 0.45 V the VB rail settles near 0.7 V instead of 0.9 V under the gate-charge load of the five stages. The level shifters' pull-ups then see only VB - VIN = 0.25 to 0.3 V, ch rises too late in each charge phase, and S1 and S2 get too little drive to charge the flying capacitors. With the top plates held at VOUT during delivery, VOUT charges the flying capacitors backwards and they discharge into VIN: benches/core_fast.sp printed an output current of -0.06 to -0.2 uA.

Steps taken so far:
- the VB flying capacitors went from 5 pF to 2 pF each, with inverter chains ending at 20 um PMOS so that they swing within a quarter of the ring period;
- the doubler's refill NMOS and delivery PMOS were widened to 16 and 12 um;
- kick capacitors from bottom-ring edges start each rising side of the shifter, and the first driver inverter trips near 0.3 V;
- S1 became an lvt device.

Each step raised VB or sharpened ch, but the output current stayed negative. This is still open and stands in signoff/pending under the rows that run at ss_cold.

The same weakness shows at tt with VIN = 0.45 V in the start-up bench: VB reaches only about 0.6 V, below the 0.7 V at which por releases, so the loop never starts regulating.

Resolution: the main cause was in the bootstrap, not the shifter. g was lifted while gb was still high, so the restore pair bled the lift into VIN, and S2 passed only nA (bootstrap-overlap-at-slow-corner.md). With the lifts made non-overlapping, the core alone delivers forward at ss, 0 C, 0.45 V even with VB at 0.74 V.
