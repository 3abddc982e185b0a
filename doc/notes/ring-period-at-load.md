# Ring too fast at 1 uA

Cause: with an lvt pass device of W = 0.42, L = 8 the clips reached 1 uA at a VCON where the ring period was about 5 us. The bottom plates then swung 190 kHz, and their parasitic (1% of C_s) alone cost about 0.5 uA at 0.6 V, so efficiency at tt was 55%.

Fix: the pass device is now a standard-Vt nfet_01v8 of the same size. At the same VCON it carries about 1/1400 of an lvt W = 16, L = 0.5 clip instead of 1/180, and the period at 1 uA is 25 to 35 us at tt.
