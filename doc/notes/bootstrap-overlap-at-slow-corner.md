# Bottom-plate switch starved at the slow corner

Cause: the bootstrap capacitor of S2 was driven from chb and the one of S4 from chd, one inverter apart. At the start of each delivery g was lifted while gb was still high, so the cross-coupled restore pair shorted g to VIN and bled most of the lift away. With 25 fF capacitors against the gate of S2 the lift was also only about 0.4 VB. At ss, 0 C, 0.45 V g2 reached 0.83 V, S2 carried a few nA, and the bottom plate rose only to 0.33 V during delivery instead of VIN. The top plate then never rose above VOUT, and the core alone moved about 0.03 uA from VOUT back into VIN (ring period 106 us, VCON at the 1 uA clip replica, VOUT held at 1.73 VIN). This, and not the level shifter, was why the core ran backwards at the slow corner.

Fix: the two bootstrap capacitors are driven by a cross-coupled NOR pair (liftg, liftgb) fed from chd and chb, so g and gb are never lifted together and S3 is off before S4 turns on. The capacitors are 8 x 8 um (about 135 fF, lift about 0.85 VB) and S2 and S4 are 4 um wide. The first version fed the g side from ch, which rises slowly at 0.45 V, and still overlapped; chd and chb are full-swing.

Core alone, VOUT held at 1.73 VIN, VCON at the 1 uA clip replica (schematic, scratch decks derived from benches/core_fast.sp):

| Corner | Before | After |
|---|---|---|
| ss_cold, 0.45 V, own VB (0.74 V) | -0.03 uA | 0.935 uA out, 1.93 uA in, about 84%, period 106 us |
| tt, 0.6 V, own VB (1.06 V) | 1.23 uA at 75%, period 27.6 us | 1.30 uA at 77%, period 27.5 us |

The larger lift raises every bootstrapped node at VIN = 1.0 V (g2 reaches about 2.7 V with VB at 1.8 V), which the device-voltage limit does not allow yet.
