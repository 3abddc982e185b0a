# Device voltage at VIN = 1.0 V

The 1.8 V devices are modelled up to 1.95 V between any two terminals. The stress bench (benches/stress.sp) runs the whole circuit at VIN = 1.0 V from the settled presets of the steady bench, three ring periods at 1 uA and then six with the load released to 0. measure/stress.py reads the devices of the macro from the run's own netlist, every transistor with its d, g, s and b and every MIM capacitor with its two plates, under their hierarchical net names. It prints the largest voltage between any two terminals of one device over the run (vmax_v), the device, the terminal pair and the time, and then the next worst pairs of nets. The deck saves exactly the nets on those terminals, listed at run time by the same script, and writes them once at the end. The row device_voltage holds vmax_v to 1.95 V at ss_cold and ff_hot.

## Results

Schematic, `signoff sim signoff/realift.toml stress --corner ss_cold` and `--corner ff_hot`, VIN = 1.0 V, Gear integration.

| Corner | vmax_v | Device and pair | At | Next worst, bootstrapped gates | VB max | VOUT max | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | 2.886 V | xs1.xpg2, g2 to chd (g2 and g at 2.886 V to VSS) | 442.6 us | 2.88 V in every stage | 1.928 V | 1.994 V | 417 s |
| ff_hot | 4.385 V | comparator xtail, tail to VSS (also the source to bulk of xinp and xinn) | 292.5 us | 2.73 V (gb of xs3 to VSS, at 4.7 us) | 1.850 V | 1.914 V | 282 s |

The row fails at both corners. At ss_cold the figure is set by the bootstraps, which is design review C6 and D5 still open:
- g, gb and g2 of every stage reach 2.85 to 2.89 V against VSS, across the gate to bulk of S2, S4 and the restore pair (xnb1, xnb2), across the drain to source of xng2 and across the gate to drain of xpg2.
- VB reaches 1.93 V, above the 1.9 V it should stay below.
- VB falls up to 0.47 V below VOUT (0.34 V at ff_hot), so the VB-well PMOS on the VOUT side see a forward-biased junction at times.
- VOUT reaches 1.99 V within four ring periods of the release at ss_cold. At ff_hot it is 1.91 V and still rising when the run ends.

## Nodes held by charge

At ff_hot the figure is not a bootstrap. The comparator's tail node floats while CLK is low, because the tail device is off and the input pair cuts off once the tail has risen. In this run it jumped to 4.39 V as CLK fell within one 1.4 ns step and stayed above 2 V for 24 us, which no supply of the macro can drive. Three Gear runs at ff_hot, which differed only in the VB preset and in their length, gave 1.45, 3.83 and 4.39 V for it, so its level is set by the solver, not by the circuit. In the same run ctrl's clk_p2, inside a PMOS stack, fell to -1.56 V (3.28 V to VB). Both nodes need a defined level while their devices are off. Until then the ff_hot figure can move from run to run, although the bootstraps alone fail the row.

## Trapezoidal ringing (cause, fix)

Cause: with trap, the first ff_hot run printed 27.17 V on xprevious_clr_1 in ctrl. Eighteen nodes held by charge (internal nodes of the NMOS and PMOS stacks in ctrl, the top stack of a delay element, the comparator tail) jumped to 20 to 27 V where a 0.2 us step crossed an edge, and decayed over tens of microseconds. At the instant we read in detail, VB and the taps alternated from one time point to the next, which is trap ringing. The same trap run at ss_cold stayed physical, but its g2 peaks read 0.1 to 0.2 V above g, which Gear does not show.

Fix: the bench runs with `.option method=gear`. No node left -0.8 to 3 V in the Gear run at ss_cold, and at ff_hot only the two nodes above did. Gear costs about 20% more CPU a ring period (41 against 34 CPU-s over 16 periods at ff_hot on the loaded machine).

## Presets

VB starts at VOUT (1.73 x VIN), not at the 2 x VIN - 0.05 V of the steady bench. From 1.83 V the first bootstrap at ff_hot reached 2.76 V, while after the first ring period it stayed at 2.62 V with VB settled near 1.75 V. So a high preset, not the circuit, set that figure. The first ring period still carries the largest bootstrap at ff_hot (2.73 V at 4.7 us).

## Cost and what was not run

Nine ring periods cost 417 CPU-s at ss_cold and 282 CPU-s at ff_hot, with six to eight other ngspice runs on the machine. The waveform file is 18 to 30 MB (289 nets).

Not run:
- tt, since the row binds at the highest VIN at the slow and fast corners only.
- A comparison at reltol 1e-4.
- The load release over milliseconds (design review L4). VOUT is still rising at the end of the ff_hot run.
- Mismatch samples.
