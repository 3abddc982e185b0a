# ctrl latch races

The first ctrl (246 FETs) held its decision by charge, drove one net from two places (`hold` and `HOLD`), and came up with HOLD high from an arbitrary operating point. It also carried most of every Newton iteration of the whole circuit. A compact first rewrite that took every timing event from TAPA alone (91 FETs) lost races between latches at ff_hot, where the ordering margins were one or two gate delays (4, 8 and 44 errors at tt, ss_cold and ff_hot in its block bench).

## Design

TAPA (stage 0) and TAPB (stage 2) are shifted into the VB domain and step through four states in Gray order every ring period: (A,B) = 10, 11, 01, 00, because stage 2 follows stage 0, each at least a fifth of a period long. (The first version of this design assumed the reverse order, 11, 10, 00, 01, which is how PH_R came to be decoded in 01; see the loop-ratio-drift note.) Every latch is written only in a state at least one state away from the state in which its data change:

| Latch or output | Written or high in | Its data change in |
|---|---|---|
| master (inverse of phase) | 11 | 00 |
| phase | 00 | 11 |
| PH_R | 10 with phase high | |
| PH_C | phase low | |
| CLK | 11 with phase low | |
| previous decision (for SLEW) | 11 with phase high | at CLK |

Both sampling instants, the fall of PH_R and the rise of CLK, come from the rising TAPB edge. UP and DN last as long as PH_R (about 0.2 of a ring period) in the comparator period after the decision. The decision, master, phase and previous latches carry about 14 fF of MIM on each node (loop-ratio-drift note). HOLD is the last decision, 'high', and FLOOR. The block has 117 FETs.

## Failures met while building it

- CLK and the copy into the previous-decision latch were first decoded in states next to the one in which phase changes. At ff the slave wrote phase while the decoder's series PMOS was still conducting, because an NMOS write stack turns on at a few hundred mV of its gate while a PMOS input turns off only near VB. CLK glitched for 9 ns and the copy took the new decision. The master and slave windows were moved so that phase changes two states away from every decoder that reads it.
- A write stack or a large decoder gate sitting directly on a latch node coupled enough charge into it at a tap edge to flip it at tt. Every latch node now drives only its own two buffers.
- A balanced latch that started at its metastable point (every node at 0 V, or a failed operating point) stayed there at ff, 70 C, because both write stacks pulled it equally. One NMOS of each pair is 0.6 um against 0.42 um, so the pair leaves the balanced point at the first write.

## Block bench

benches/blocks/ctrl.sp runs three copies (a short reset, and two opposite presets with RST_N held high) over 16 ring periods with comparator stand-ins. Its waveforms were checked by a scratch script that is not kept in the project, for overlap of PH_R and PH_C, CLK inside PH_C, a PH_R period of two ring periods, one UP or DN pulse of the right sign per decision, SLEW against the last two decisions and HOLD against FLOOR. Final results (schematic, trap, reltol 1e-3): no error at tt and ss_cold over 16 periods in one run; at ff_hot no error with 20 ns tap edges, and extra phase toggles with 125 ns tap edges through 10 kOhm. Later runs at tt and ss_cold with the final netlist showed one SLEW error at a change of decision, and one extra PH_R at ss_cold in one copy. The bench at reltol 1e-4 and with a failed operating point was not run.
