# Reset released during a fast VB ramp

Cause: por runs on pA, and its sense node could not follow VB when VB rose in tens of microseconds at start-up. RST_N followed VB upward from 0 to 0.55 V, START fell, the rings stopped with VCON at 0 V, and VOUT never rose.

Fix: a 12.5 fF capacitor from VB to the sense node holds reset asserted during a fast ramp. START is now the NAND of RST_N and VCON, so the rings keep their start-up leak until VCON has risen, whatever por does. During reset the charge clips are lifted to VB through a stacked PMOS and the delivery clips pulled fully on, because VCON may still be near 0 V.
