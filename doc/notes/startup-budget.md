# Start-up budget

Start-up runs from VIN applied with VB, VCON and the five flying capacitors empty and VOUT = VIN on the 100 pF storage capacitor, at 0.45 V and 1 uA. t90 is the time VOUT takes to cover 90% of its rise to its settled value, and the specification allows 100 us at every corner.

## Sequence

- The ring starts from VIN alone. While RST_N is low, START drives an lvt leak beside every pass device, so the ring runs at its fast end before VB or VCON exist.
- Two doublers on stages 1 and 3, driven from VIN-domain inverters, lift VB above por's rising trip (about 0.7 V). Their 5 pF capacitors also carry VCON (18 pF) up to VB through the pump's reset pull-up.
- While RST_N is low, a 150 um lvt bypass gated from VB feeds VOUT from VIN, and the delivery clips are shut, so the flying capacitors fill from VIN without drawing on VOUT.
- At release the bypass opens, the delivery clips open and the filled capacitors hand their charge to VOUT within one stage delay each.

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
