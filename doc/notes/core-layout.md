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

`make layout` takes about 5 s. `signoff run signoff/core.toml` then runs DRC (KLayout deck on one thread and Magic's full rules, 85 s), LVS and extraction (about 45 s each) and the fast-end row.

| Cell | Size (um) | Area (um2) | KLayout DRC | Magic DRC | LVS |
|---|---|---|---|---|---|
| stage | 220.0 x 672.5 | 147,990 | clean | clean | matched |
| core | 1422.0 x 687.2 | 977,200 | clean | clean | matched |

The region of the core devices is 325 um wide and only its bottom 90 um is used, so about 320 x 590 um above it is free.

The row of signoff/core.toml holds the current that the core delivers at its fast end (VCON at VB) into VOUT held at 1.73 VIN, over two ring periods after nine of settling (benches/core_fast_end.sp). Its bound is 1.2 uA, the headroom budget's fast-end current at the sizing corner. The extracted core delivers backwards for its first seven periods after the preset at tt, so the window starts at the tenth rise of TAPA.

| Corner | Ring period | VB | Current into VOUT | CPU |
|---|---|---|---|---|
| tt, 0.6 V, extracted | 4.20 us | 1.10 V | 2.31 uA, met | 106 s |
| ss_cold, 0.45 V, extracted | 118 us | 0.87 V | -0.105 uA, missed | 226 s |
| ff_hot, 1.0 V, extracted | 58.6 ns | 1.68 V | -65 uA, missed | 75 s |
| tt, schematic (no wire load) | 2.12 us | 1.06 V | 16.9 uA | |
| ss_cold, schematic (no wire load) | 110 us | 0.86 V | 0.139 uA | |

At ff_hot with VCON at VB the delay elements are plain inverters and the ring runs at 17 MHz, far above any operating point, and the flying capacitors return charge to VIN.

## Wiring load against the schematic's estimates

The extraction shows far more capacitance on the ring nodes than the 0.5 to 3 fF that the schematic estimates. The ring slows from 2.1 to 4.2 us at tt and the fast-end current falls by a factor of seven.

| Node (stage 0) | Extracted | Former estimate | Driven through |
|---|---|---|---|
| ha, hab | 11.7, 20.7 fF | 0.5 fF | C_C, 12.5 fF |
| la, lab | 16.7, 23.5 fF | 0.5 fF | |
| h0 (HOUT) | 42 fF | 3 fF | xcch, 12.5 fF |
| l0 (LOUT), with the tap to TAPA | 168 fF | 3 fF | |
| l4, h4, d4 (return to stage 0) | 187, 196, 188 fF | 3, 3, 2 fF | |
| bp (bottom plate to VSS) | 1.80 pF | 2.4 pF | |

- The top-ring nodes keep less than half of their swing through C_C and xcch, because the wiring is as large as the coupling capacitor.
- The return of stage 4's outputs to stage 0 runs the whole width of the core (about 1,100 um), and the taps l0 to l3 run from their slice edge to the core devices on the right, so stage 4 and the tapped stages carry four to six times the load of the others.

## Notes

- The schematic keeps its estimated wire loads (the cw capacitors, with the 1% bottom-plate capacitors) because realift.toml still simulates the schematic core. LVS refuses ideal elements, so `make layout` first writes the netlist that LVS compares (build/layout/core_lvs.spice, by layout/lvs_netlist.py) without them; the extraction brings the real ones. The schematic figures in the table above were taken by the drawing's first run with the wire loads removed.
- The junction perimeters of the transistors that are drawn as fingers (xprsb, xps3, xpclip, xnclip and the wide devices of core.spice) are those of the fingers, 2w + 0.58 um for each. The finger widths are set in layout/core.tcl (5 um in a slice, 20 um in the core region), so a change there changes these values.
- The large MIM units keep a tenth of their plate for the top contact (the generator's ccov). At full coverage each 50 x 50 um unit holds about 15,000 via3 cuts, the flat GDS was 290 MB and the KLayout DRC of the core took 15 minutes on one thread.
- The gate strip from the gate contact to its column is exactly as tall as the generator's gate pad. A taller strip came within 0.115 um of the source and drain metal (m1.2).
- `signoff run` needs build/layout, so `make signoff` runs `make layout` first.
