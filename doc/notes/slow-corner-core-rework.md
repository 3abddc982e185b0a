# Core rework for the slow corner, not merged yet

A rework of stage.spice and core.spice was tried on copies of the core alone, with VOUT held at 1.73 VIN and the flying capacitors preset by initial conditions (schematic, plain ngspice decks derived from benches/core_fast.sp). It made the core deliver forward current at ss, 0 C, 0.45 V. It was not merged, because it was made against an older port list, it was not run in the whole circuit or at ff, 70 C, and it makes the core about three times slower to simulate.

| Case (core alone, schematic) | Output | Input | Efficiency | VB | Ring period |
|---|---|---|---|---|---|
| ss_cold, VCON = VB, 300 to 700 us | 1.28 uA | 2.79 uA | 79.5% | 0.84 V | 103 us |
| tt, VCON = 0.42 V, 100 to 250 us | 1.41 uA | 3.34 uA | 72.8% | 1.15 V | 25 us |
| tt, VCON = 0.42 V, present core, same deck | 1.40 uA | 3.28 uA | 74.0% | 1.09 V | 25 us |

The changes, in order of effect:
- shifter pull-ups gated from the bottom ring (LOUT and its complement) instead of the top ring, so the rising side gets the full VB drive; lvt inputs of W = 1, L = 0.5; the kick capacitors removed;
- NOR-based non-overlap between chd and a new drive for the g bootstrap, so g and gb are never lifted together and the cross-coupled pair stops bleeding the lift back into VIN;
- bootstrap capacitors of 128 fF (lift about 0.85 VB), S2 and S4 as lvt W = 4, L = 0.5, S3 of 12 um and delivery clips of 26 um;
- two VB doublers tapped from stages 1 and 3, each with non-overlapping sides and 6 pF capacitors;
- the charge-clip pass made a transmission gate, so the clips see the full VB at the fast end.

The same runs found that the VB rail settles near 0.84 V, limited by the peak of the pumped node rather than by pump size, and that the ring period at ss is set by the VIN-domain buffer delays (about 7 us from LA to LOUT per edge), not by VCON.

Two of these changes, the non-overlap between the bootstrap lifts and the larger bootstrap capacitors with 4 um S2 and S4, are now in the core (bootstrap-overlap-at-slow-corner.md), and the second VB doubler is in the VB rail. The others were not merged.
