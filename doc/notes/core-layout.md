# Core layout

The core is drawn by layout/core.tcl, which Magic runs with the kit's magicrc (`make layout`). The script reads spice/core.spice, stage.spice and delay.spice, so the drawing follows the schematic device for device. Every transistor and MIM capacitor comes from the kit's Magic generators. sky130A's KLayout PCells cannot be used because their Python modules are missing. The GDS files go to build/layout and are never committed.

![core](../core-layout.png)

## Floorplan

The core is five identical stage slices that abut, with the devices of core.spice (VB doublers, reservoir, reset bypass, start, tap buffers and clip biases) in a region to their right.

A slice is drawn bottom to top as follows:
- one row of transistors in netlist order, with the bottom delay element on the left, the top element next to it in reverse order so the two halves mirror about their C_C, then the ring buffers, the VB-domain drive, the bootstrap and the power stage
- a routing channel of horizontal metal3 tracks
- a row of the small MIM capacitors (C_C, the kick and bootstrap capacitors), each placed over the middle of its nets
- the flying capacitor, 48 units of 50 x 50 um in 4 columns and 12 rows, every bottom plate on the bottom-ring side (node bp)

Every transistor terminal rises on its own metal2 column to its net's track, and every capacitor plate comes down on a metal4 column. Columns never share an x position and tracks never share a row where they overlap, so no two wires of one layer cross and the routing is correct by construction. The bodies of the NMOS are their guard rings, tied to VSS. Each PMOS has its own n-well, tied through its guard ring to the body net of the schematic (VIN, VOUT, VB, or g for S2's gate driver). Transistors wider than 5 um in a slice (20 um in the core region) are drawn as equal fingers in parallel.

The channel rows are assigned as follows.

| Rows | Nets | Span |
|---|---|---|
| lowest | local nets of the slice, packed by the left-edge rule | their columns |
| ring | LIN and LOUT, HIN and HOUT, DLIN and DLOUT, one row a pair | input from the left edge, output to the right edge |
| return | taps l0 to l3 and the ring return l4, h4, d4 (drawn by the core cell) | slice edge or left end to the core region |
| shared | VSS, VIN, VOUT, VB, VCON, START, VCLIPN, VCLIPP, CLIPSRC | full width |

Each ring and return row has an empty row on each side. A slice's output meets the next slice's input on the same row at the common edge. The core cell adds a metal2 jog at each slice edge from the ring row to the tap's return row, and jogs at both ends of the core for the return of stage 4's outputs to stage 0.

## Results

| Cell | Size (um) | KLayout DRC | Magic DRC | LVS |
|---|---|---|---|---|
| stage | | clean | clean | matched |
| core | | clean | clean | matched |

## Notes

- Once drawn, the core lost the estimated wire loads of its schematic, including the 1% bottom-plate capacitors. LVS refuses ideal elements, and the extraction brings the real ones.
- The large MIM units keep a tenth of their plate for the top contact (the generator's ccov). At full coverage each 50 x 50 um unit holds about 15,000 via3 cuts, the flat GDS was 290 MB and the KLayout DRC of the core took 15 minutes on one thread, against about 2 minutes now.
- The gate strip from the gate contact to its column is exactly as tall as the generator's gate pad. A taller strip came within 0.115 um of the source and drain metal (m1.2).
