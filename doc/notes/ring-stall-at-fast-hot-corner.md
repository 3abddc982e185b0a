# Ring stalls at the fast hot corner

Cause: the reset PMOS of each delay element (W = 4, L = 0.15) had its gate on LIN, so when off its gate sat at its source. At ff, 70 C it leaks about 2.6 nA, while the pass device carries 0.87 nA at VCON = 0.353 V, where the charge clips carry 1 uA. LA never fell, the ring stopped with four stage outputs high and one low, and no tap edge ever reached ctrl. Any run that starts at or below that VCON, or a loop that steps VCON down to it, is dead: without ring edges there is no decision that could raise VCON again.

Fix: the reset PMOS gate takes the previous stage's VB-level shifter node (dl, RSTB in the delay element), which has the polarity of LIN and swings 0 to VB. When the device is off its gate sits about VIN above its source, so its leakage falls far below the pass current at every corner. LIN still drives the enable NMOS.

Still open: this device cannot release LA before VB exists. From VB = 0 the tap never falls within 100 us at tt (startup bench), so the ring cannot start by itself. A stack of two PMOS, the RSTB device next to VIN and a LIN device next to LA, starts the ring before VB exists (the same bench then runs at a fast-end period of 8.8 us at tt and 121 us at ss_cold, and fails later, on por). It slows the ring at ss_cold through its capacitance more than its resistance: W = 4 and 8 gave a period of 121 us, 6 and 12 gave 126 us, 3 and 6 gave 118 us, against 106 us for the single RSTB device and 108 us for the first circuit. The stack is not in this revision, because the steady runs behind its figures were made with the single device and there was no time to repeat them. A single L = 0.18 device cut the leakage but slowed the ring by 50%.

Core alone, VCON at the 1 uA clip replica, VOUT held at 1.73 VIN (schematic, scratch decks): ff_hot with VB held at 1.8 V through 1 kOhm runs at a period of 23 to 30 us and delivers 1.30 uA (63%, the held VB supplying its own gate charge); ss_cold runs at 106 us and tt at 27.5 us. With the stack the core alone at ss_cold runs at 118 us and delivers 0.79 uA (scratch deck, schematic).
