# Ring stalls at the fast hot corner

Cause: the reset PMOS of each delay element (W = 4, L = 0.15) had its gate on LIN, so when off its gate sat at its source. At ff, 70 C it leaks about 2.6 nA, while the pass device carries 0.87 nA at VCON = 0.353 V, where the charge clips carry 1 uA. LA never fell, the ring stopped with four stage outputs high and one low, and no tap edge ever reached ctrl. Any run that starts at or below that VCON, or a loop that steps VCON down to it, is dead: without ring edges there is no decision that could raise VCON again.

Fix: the reset PMOS gate takes the previous stage's VB-level shifter node (dl, RSTB in the delay element), which has the polarity of LIN and swings 0 to VB. When the device is off its gate sits about VIN above its source, so its leakage falls far below the pass current at every corner. dl falls one buffer before LIN does, so the reset is not delayed, and its kick capacitor lifts it with LOUT. LIN still drives the enable NMOS. A stack of two PMOS (LIN and RSTB) was tried first and slowed the ring at ss_cold by 22% (period 132 us against 108 us); a single L = 0.18 device cut the leakage but slowed it by 50%.

Core alone, VCON at the 1 uA clip replica, VOUT held at 1.73 VIN (schematic, scratch decks): ff_hot with VB held at 1.8 V through 1 kOhm runs at a period of 23 to 30 us and delivers 1.30 uA (63%, the held VB supplying its own gate charge); ss_cold runs at 106 us and tt at 27.5 us. The one-stage bench gives t_d = 9.1 us at ss_cold (8.9 us before) and 0.85 us at tt.
