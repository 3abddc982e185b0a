# Start-up budget

Start-up runs from VIN applied with VB, VCON and the five flying capacitors empty and VOUT = VIN on the 100 pF storage capacitor, at 0.45 V and 1 uA. t90 is the time VOUT takes to cover 90% of its rise to its settled value, and the specification allows 100 us at every corner.

## Sequence

- The ring starts from VIN alone. While RST_N is low, START drives an lvt leak beside every pass device, so the ring runs at its fast end before VB or VCON exist.
- Two doublers on stages 1 and 3, driven from VIN-domain inverters, lift VB above por's rising trip (about 0.7 V). Their 5 pF capacitors also carry VCON (18 pF) up to VB through the pump's reset pull-up.
- While RST_N is low, a 150 um lvt bypass gated from VB feeds VOUT from VIN, so VOUT is held near VIN while the flying capacitors fill. The charge clips sit at VB and the delivery clips are fully on, so the converter delivers at its fast end during reset.
- The bypass opens once deliveries have lifted VOUT above about half of VB, and at release. After release the loop moves VCON down from the fast end.

## Budget at ss, 0 C, 0.45 V

The stage edge at the fast end is 8.9 us, so the ring period is about 90 us. A capacitor that started in its charge phase enters delivery after one to five stage edges, so the first deliveries arrive 9 to 45 us after the ring starts, one every stage edge after that.

| Step | Time |
|---|---|
| VB and VCON past the por trip | a few us (target) |
| por release delay at the trip | must be a few us |
| first delivery after release | up to 45 us |
| VOUT from 0.45 to 0.75 V (30 pC plus the 1 uA load) | two to three deliveries, about 20 us |
| total | 70 to 100 us |

Without the bypass the 1 uA load alone pulls VOUT down by 10 mV/us, 0.45 V over the 45 us before the first delivery, so VOUT would reach VSS and the top ring would lose its supply.

At tt the stage edge at the fast end is 0.73 us at 0.6 V (about 0.85 us at 0.45 V), so the same sequence takes about a tenth as long and the por release delay dominates.

## Measured (schematic, whole circuit, startup bench)

| Corner at 0.45 V | Ring period at the fast end | VB past 0.7 V | VB at 100 / 200 us | VOUT at 100 / 200 us | VOUT minimum | por release |
|---|---|---|---|---|---|---|
| tt, 27 C | 8.3 us | 31 us | 0.80 / 0.79 V | 0.66 / 0.78 V | 0.19 V | not within 200 us |
| ss, 0 C | 114 us | 359 us | 0.43 / 0.58 V | 0.00 / 0.12 V | 0.00 V | not within 2.5 ms |
| ff, 70 C | 0.71 us | | | | | run stopped at 20 CPU-min |

At tt VOUT first reaches 0.735 V (90% of its rise to 0.78 V) at 176 us, against the 100 us limit. It rises to 0.65 V within 80 us, then waits about 80 us for the last 0.1 V. With the bypass gated by VCON instead of VOUT and the pump's reset pull-up four times as strong, the same point came at 152 us, but VB stayed near 0.73 V for 150 us, because the pull-up took the doubler charge for VCON, and at ss the bypass opened as VCON passed 0.5 V and VOUT collapsed to VSS.

At ss the core cannot deliver with VB below about 0.84 V (see the slow-corner notes). VOUT falls to VSS within 100 us while VB is below 0.5 V and the bypass is too weak, and recovers only to 0.3 V by 2.5 ms with VB at 0.76 V.

At ff the ring period at the fast end is 0.71 us, so the 200 us window is 280 ring periods at about 4 CPU-s each, which does not fit the bench's 20 minutes. An earlier version of the circuit (delivery clips shut in reset) reached VB = 0.82 V within 40 us and released por at 100 us with VB at 0.82 V.

por cannot release within the budget at 0.45 V, because its sense node is discharged by pA currents and VB cannot rise more than about 0.1 V above the 0.70 V trip at VIN = 0.45 V.
