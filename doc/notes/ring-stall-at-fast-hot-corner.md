# Ring stalls at the fast hot corner

Cause: the reset PMOS of each delay element (W = 4, L = 0.15) had its gate on LIN, so when off its gate sat at its source. At ff, 70 C it leaks about 2.6 nA, while the pass device carries 0.87 nA at VCON = 0.353 V, where the charge clips carry 1 uA. LA never fell, the ring stopped with four stage outputs high and one low, and no tap edge ever reached ctrl. Any run that starts at or below that VCON, or a loop that steps VCON down to it, is dead: without ring edges there is no decision that could raise VCON again.

Fix: the reset path is a stack of two PMOS. The one next to VIN takes the previous stage's VB-level shifter node (dl, RSTB in the delay element), which has the polarity of LIN and swings 0 to VB, so when it is off its gate sits about VIN above its source and the stack leaks far less than the pass current at every corner. The one next to LA keeps its gate on LIN. A first version had only the RSTB device, which cannot release LA before VB exists: at start-up from VB = 0 the tap never fell within 100 us at tt (startup bench). With the LIN device in the stack, RSTB stays low until VB rises and the ring runs from VIN as before. The stack slows the ring at ss_cold through its capacitance more than its resistance: W = 4 and 8 gave a period of 121 us, 6 and 12 gave 126 us, and the chosen 3 and 6 give 118 us, against 106 us for the single RSTB device and 108 us for the first circuit. A single L = 0.18 device cut the leakage but slowed the ring by 50%.

Core alone, VCON at the 1 uA clip replica, VOUT held at 1.73 VIN (schematic, scratch decks): ff_hot with VB held at 1.8 V through 1 kOhm runs at a period of 23 to 30 us and delivers 1.30 uA (63%, the held VB supplying its own gate charge). These figures are from the single RSTB device. With the stack, the core alone at ss_cold runs at 118 us and delivers 0.79 uA (scratch deck, schematic).
