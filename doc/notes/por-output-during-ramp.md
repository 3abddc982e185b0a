# RST_N crept up while VB ramped

Cause: por's output stage was driven from nodes that only pA currents define. While VB rose over tens of microseconds, the inverter before the output (its pull-up an L = 0.5 PMOS) could not keep the gate of the RST_N pull-up at VB, so RST_N followed VB to 0.27 V at 20 us and 0.54 V at 40 us. In the block bench (10 us ramp to 1.2 V at tt) RST_N reached 0.52 V and crossed the release level at VB = 0.64 V, below the trip.

Fix: release is held to VSS and reset to VB by small MIM capacitors, the reset pull-up is a W = 1 PMOS, and the RST_N pull-down is an lvt device that conducts from VB of about 0.2 V. RST_N now stays below 0.12 V until VB has passed 0.6 V at every corner. The reset pull-up keeps L = 0.5, because at L = 0.15 it leaked 27 nA at ff, 70 C and VB = 1.9 V.

Still open: release after the trip is slow, because the sense node is discharged by the pA-biased stack against its 12.5 fF power-on capacitor. After a 10 us ramp the release comes 56 us later at tt (VB 1.2 V), 8 us at ff (VB 1.9 V, released during the ramp) and 2.8 ms at ss, 0 C (VB 0.9 V).

| Corner | VB ramp end | RST_N max below VB = 0.6 V | Release after | Rising trip | Falling trip | Supply current |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.2 V | 0.090 V | 55.7 us | 0.701 V | 0.581 V | 11 pA |
| ss, 0 C | 0.9 V | 0.116 V | 2777 us | 0.714 V | 0.466 V | 0.9 pA |
| ff, 70 C | 1.9 V | 0.073 V | 8.3 us (at VB 1.57 V) | 0.727 V | 0.628 V | 425 pA |

The supply current includes the leakage of the bench's RST_N load.
