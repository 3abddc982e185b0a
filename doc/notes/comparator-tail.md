# Comparator tail node

The comparator is a StrongARM latch on VOUT. While CLK is low, four minimum PMOS hold both drains and both latch nodes at VOUT, and the tail NMOS (W/L = 0.42/4) is off. While CLK is high (VB, at least VOUT), the tail NMOS pulls the common source of the input pair (XINP on VDIV, XINN on VIN) down and the latch resolves. Nothing drives the tail while CLK is low.

The stress bench found 3.36 V on the tail at ff_hot (4.39 V in an earlier run, see the device-stress note), far above every supply of the block. We traced it with a block bench and added a tail reset device to spice/comparator.spice; the pump's arrays took the mult form at the same time.

## Block bench

benches/blocks/comparator_ff_hot.sp and comparator_ss_cold.sp share comparator.inc. Each runs 17 copies of the comparator with VDIV - VIN from -4 to +4 mV in 0.5 mV steps. VDIV is 715 fF held at its level through 10 MOhm (about 7 us), so it is isolated during the evaluation, and INN sits on the stiff VIN. CLK of each copy comes from a copy of ctrl's clock decoder (three 1.26/0.35 PMOS in series, three minimum NMOS) on VB, driven by tap and phase waveforms in Gray order, so CLK is high in state 11 of every second ring period. DECP and DECN carry ctrl's decision inputs. Three comparator periods are run with Gear and gmin = 1e-15, and for each period the bench prints the tail level before CLK, the offset (midpoint between the highest 'low' and the lowest 'high' copy, so read to ±0.25 mV), the decision time from CLK at VB/2 to the output at VOUT/2 for the ±2 mV copies, and any copy whose other output crosses VOUT/2 around the fall of CLK.

| Corner deck | Models, temperature | VIN | VOUT | VB | Ring period | Tap edges |
|---|---|---|---|---|---|---|
| comparator_ff_hot.sp | ff, 70 C | 1.0 V | 1.73 V | 1.89 V | 25 us | 20 ns |
| comparator_ss_cold.sp | ss, 0 C | 0.45 V | 0.78 V | 0.9 V | 100 us | 50 ns |

The decks carry a time grid of breakpoints across both CLK edges (0.25 ns at ff_hot, and at ss_cold 4 ns over 2 us after the rise and 1 ns across the reset). Without it, ngspice takes the reset in steps of 1 to 4 ns under the 0.2 us cap that the whole-circuit benches use. We ran both ways, since the coarse step is what the sign-off benches see.

## Cause

The tail is held by charge while CLK is low. The tail NMOS is off, and once the tail has risen to about VIN - Vth the input pair stops conducting as well. Only a few fF of junction and overlap capacitance remain on the node. At the fall of CLK the drains are charged from 0 to VOUT through the reset PMOS in about 3 ns, with the input pair going from conducting to off while they rise. When one time step spans this precharge, the tail's level after the step is set by the integration, not by the circuit, and afterwards nothing pulls it back.

Copy at VDIV = VIN, ff_hot, trap, 0.2 us cap, second CLK fall:

| Time | CLK | DRAINP, DRAINN | TAIL |
|---|---|---|---|
| 37.5060 us | 1.88 V | 0, 0 V | 0 V |
| 37.5097 us (3.7 ns step) | 0.46 V | 0.95, 0.85 V | 0.40 V |
| 37.5124 us (2.7 ns step) | -0.04 V | 1.73, 1.68 V | 2.78 V |
| 80.0113 us (before the next CLK) | 0 V | 1.73, 1.73 V | 2.77 V |

The same deck with 0.05 ns steps (one copy, scratch) has the tail follow the drains to 0.56 V within 2 ns of the fall and creep up to 0.96 V through the input pair's subthreshold current before the next CLK. Its highest value is 1.19 V, at the rise of CLK, coupled from CLK through the tail NMOS. So the circuit itself keeps the tail below 1.2 V, but its level while CLK is low depends on the step the solver took across the reset.

The floating level also reaches the decision. In the coarse trap run the tail started the second evaluation at 2.76 V instead of 0.92 V. That evaluation read an offset of +2.75 mV instead of -0.75 mV, and the +2 mV copy took 7.5 us to decide. In the third evaluation one copy was unresolved and the copies disagreed around the trip. In the coarse Gear run the decisions of the copies from -2.5 to +1.5 mV did not change monotonically with the input in two of the three evaluations. Even with the fine grid the offset at ss_cold moves by 0.5 mV between the first and the later evaluations, because the tail starts from a different level (0.47 V and 0.33 V).

## Fix

A fifth reset PMOS from TAIL to VOUT, gated by CLK like the other four:

```diff
 XRDN DRAINN CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+* The tail is reset to VOUT with the drains, so the input pair sits off at VIN - VOUT and the
+* tail is never left floating. Left alone it was held by charge, and a coarse time step across
+* the drain precharge set it anywhere from 0.6 to 4.4 V.
+XRT TAIL CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
```

- While CLK is low the tail, both drains and both latch nodes sit at VOUT. The input pair has its gates at VIN and VDIV, 0.33 to 0.73 V below its source and drain, so it is off and no static current flows. While CLK is high the tail NMOS holds the tail, and XRT is off with its gate at VB, at least VOUT. The node is driven in both phases.
- Size: minimum, as for the other reset devices. It charges only the tail's few fF within a reset phase of tens of microseconds, and its on-resistance does not matter.
- At the rise of CLK the tail NMOS must first take the tail from VOUT down to VIN - Vth. Both sides see this equally. The decision times move by less than 2%, mostly because the offset shift brings the +2 mV copy closer to its trip. The extra swing couples more charge out of VDIV (715 fF) than out of the stiff VIN through the input pair's overlap capacitance, which moves the offset by +1.0 to +1.5 mV. The present comparator reads -0.75 to -1.75 mV once its tail has settled, so the shift brings every corner within the 1 mV that the input pair's comment allows (table below), and XINP stays at W = 4.5. A scratch run with XINP at W = 4.75 read -2.25 mV at ff_hot, about 0.5 mV per percent of width, so a width change is too coarse to trim the remainder.

## Results

Block bench with the time grid, the same in all three evaluations unless noted. The offset is read to ±0.25 mV. Decision times are for the +2 mV and -2 mV copies.

| Corner | Version | Tail highest | Tail before CLK | Offset | Decision time (+2 / -2 mV) |
|---|---|---|---|---|---|
| ff_hot | without XRT | 1.194 V | 0.96, 0.92, 0.92 V | -0.75 mV | 19.5 / 19.6 ns |
| ff_hot | tail reset | 1.752 V | 1.73 V | +0.75 mV | 19.9 / 19.7 ns |
| ss_cold | without XRT | 0.525 V | 0.47, 0.33, 0.33 V | -1.25, -1.75, -1.75 mV | 1121 / 1173 ns |
| ss_cold | tail reset | 0.830 V | 0.78 V | -0.75 mV | 1139 / 1165 ns |
| tt, 0.6 V (scratch deck) | without XRT | 0.766 V | 0.62, 0.49, 0.49 V | -0.75, -1.25, -1.25 mV | 92 / 94 ns |
| tt, 0.6 V (scratch deck) | tail reset | 1.169 V | 1.04 V | +0.25 mV | 94 / 94 ns |

With the reset the tail's highest value is VOUT plus the kick from CLK through the tail NMOS as CLK rises (22 mV at ff_hot, 50 mV at ss_cold, 130 mV at tt, located on the waveform at ff_hot and tt), and the tail stays below VB. No copy glitched at the reset in these runs. The tt deck is a scratch copy with tt, 27 C, VIN 0.6 V, VOUT 1.04 V, VB 1.2 V, a 28 us ring period and a 0.5 ns grid.

At ff_hot with the 0.2 us cap and no grid, which is the step of the sign-off benches:

| Method | Version | Tail highest | Offset, per evaluation | Copies that glitched at the reset |
|---|---|---|---|---|
| trap | without XRT | 2.80 V | -0.75, +2.75, non-monotonic | not counted |
| trap | tail reset | 1.907 V | +0.75, +0.75, +0.75 mV | not counted |
| Gear | without XRT | 1.075 V | -0.75 mV, then non-monotonic twice | 17, 17, 17 |
| Gear | tail reset | 1.744 V | +0.25, +0.75, +0.75 mV | 17, 7, 7 |

With trap the reset tail still rings about VOUT after the fall of CLK (1.91, 1.56, 1.87, 1.60 V on alternate points), as the precharged drains and latch nodes do, and settles within about 20 ns. Its peak is 17 mV above VB. The stress bench runs Gear, where the peak is 1.744 V. At ss_cold with the coarse step and Gear, the present comparator read -1.25, -1.75 and -1.75 mV with the tail at up to 0.507 V, and the reset version read -0.75 mV in all three with the tail at up to 0.811 V. Neither glitched there.

## Output glitch at the reset with a coarse step

The coarse runs at ff_hot show a second fault, in both versions. When one step spans the fall of CLK, the latch node that was high is discharged through its latch NMOS into its drain, which still sits near 0 V on 55 fF, before its reset PMOS holds it. The latch flips for one or two time points, and the output that should stay low rises to 0.87 to 1.75 V for about 1.5 ns. With the time grid neither version does this, so it is again a decision taken on an edge by the solver. In the whole circuit it matters because ctrl's decision latch is written by DECP and DECN without CLK, so such a glitch can rewrite the decision at the sign-off step. It is left open here. A write gated by CLK in ctrl, or drains reset ahead of the latch nodes, would remove it.

## Pump mismatch form

The kit's fet wrappers draw one mismatch value per instance and divide it by sqrt(l w mult), with `mult` = 1 unless the instance passes it. An instance with m=N is N parallel copies with a single unit's spread, which overstates the spread of an array by sqrt(N). A scratch deck at tt_mm with 24 draws of a 0.42/8 lvt unit gave a current spread of 3.55% for one unit, 3.70% per unit for m=4 and 2.00% for m=4 mult=4. Mismatch is drawn only in the kit's mismatch corners, that is, in the trim bench's mismatch samples.

Every m=N in the pump is an array of parallel units, so each one should take mult=N. The two sides of every ratio that matters are separate instances already, and stacks in series are written unit by unit. Neither changes.

| Device | Before | Now | Reason |
|---|---|---|---|
| xup_replica, xdown_replica | one unit | unchanged | one copy of the pass device |
| xup_replica_slew, xdown_replica_slew | m=4 | m=4 mult=4 | array whose sum counts, and the 1:4 to the plain replica stays two instances |
| xup_diode | m=6 | m=6 mult=6 | array against the five source units, which stay separate |
| xup_source_1 to 5 | separate units | unchanged | series stack, each unit its own draw |
| xdown_diode | m=4 | m=4 mult=4 | array against xdown_feed, which stays separate |
| xdown_feed, xdown_gate_diode | one unit | unchanged | one side of a ratio |
| xdown_sink_1 to 7 | separate units | unchanged | series stack |
| xreset_top, xreset_bottom | m=4 | m=4 mult=4 | array whose spread hardly matters |
| xreference | m=100 | m=100 mult=100 | 100 leaking units; one unit's draw moves the whole pA reference exponentially |
| xreference_diode, xsense_load | m=4 each | m=4 mult=4 each | the two sides of the 1:1 mirror stay separate instances |
| xhysteresis_load, xhysteresis_switch | one unit | unchanged | the 1:4 hysteresis bias is a separate unit |
| xsense_top, xsense_bottom | m=2 | m=2 mult=2 | array whose 2:3 ratio to the degeneration sets the trip |
| xsense_diode_top, xsense_diode_bottom | m=3 | m=3 mult=3 | the other side of that ratio, separate instances |
| xfloor_n_starve | m=40 | m=40 mult=40 | array, ten times the reference |
| switches, inverters, xcon, kick capacitors | one unit | unchanged | no m |

```diff
-xup_replica_slew ... ps={2*(wpass+0.29)} m=4 $ four more copies, about 4x after mirror losses
+xup_replica_slew ... ps={2*(wpass+0.29)} m=4 mult=4 $ four more copies, about 4x after mirror losses
-xup_diode up_mirror up_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ ...
+xup_diode up_mirror up_mirror VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ ...
-xdown_replica_slew ... ps={2*(wpass+0.29)} m=4 $ four more copies, about 4x after mirror losses
+xdown_replica_slew ... ps={2*(wpass+0.29)} m=4 mult=4 $ four more copies, about 4x after mirror losses
-xdown_diode down_mirror down_mirror VB VB sky130_fd_pr__pfet_01v8 ... ps=2.58 m=4 $ ...
+xdown_diode down_mirror down_mirror VB VB sky130_fd_pr__pfet_01v8 ... ps=2.58 m=4 mult=4 $ ...
-xreset_top reset_mid RST_N VB VB ... ps=1.42 m=4 $ narrow units have the lowest threshold
+xreset_top reset_mid RST_N VB VB ... ps=1.42 m=4 mult=4 $ narrow units have the lowest threshold
-xreset_bottom VCON RST_N reset_mid VB ... ps=1.42 m=4 $ stacked to cut off-state leakage
+xreset_bottom VCON RST_N reset_mid VB ... ps=1.42 m=4 mult=4 $ stacked to cut off-state leakage
-xreference reference VSS VSS VSS ... ps=1.42 m=100 $ 8 pA at tt, 0.7 pA at ss
+xreference reference VSS VSS VSS ... ps=1.42 m=100 mult=100 $ 8 pA at tt, 0.7 pA at ss
-xreference_diode reference reference VB VB ... ps=1.42 m=4 $ matches sense_load
+xreference_diode reference reference VB VB ... ps=1.42 m=4 mult=4 $ matches sense_load
-xsense_load sense reference VB VB ... ps=1.42 m=4 $ 1:1 copy of the reference
+xsense_load sense reference VB VB ... ps=1.42 m=4 mult=4 $ 1:1 copy of the reference
-xsense_top sense VCON sense_mid VSS ... ps=1.42 m=2 $ pass device units
+xsense_top sense VCON sense_mid VSS ... ps=1.42 m=2 mult=2 $ pass device units
-xsense_bottom sense_mid VCON sense_source VSS ... ps=1.42 m=2 $ pass device units
+xsense_bottom sense_mid VCON sense_source VSS ... ps=1.42 m=2 mult=2 $ pass device units
-xsense_diode_top sense_source sense_source sense_low VSS ... ps=1.42 m=3 $ source degeneration, m=3 sets the trip
+xsense_diode_top sense_source sense_source sense_low VSS ... ps=1.42 m=3 mult=3 $ source degeneration, m=3 sets the trip
-xsense_diode_bottom sense_low sense_source VSS VSS ... ps=1.42 m=3 $ source degeneration
+xsense_diode_bottom sense_low sense_source VSS VSS ... ps=1.42 m=3 mult=3 $ source degeneration
-xfloor_n_starve floor_pull reference VB VB ... ps=1.42 m=40 $ ten times the reference: ...
+xfloor_n_starve floor_pull reference VB VB ... ps=1.42 m=40 mult=40 $ ten times the reference: ...
```

The "..." stand for the unchanged device and geometry fields of each line. Only `mult=N` is added after `m=N`.

## Commands and cost

From benches/blocks: `ngspice -b comparator_ff_hot.sp` (59 CPU-s of analysis for the present comparator, 68 s with the tail reset, plus 12 s for the .lib call) and `ngspice -b comparator_ss_cold.sp` (103 s and 111 s). The tail-reset runs and the coarse-step runs were scratch copies of these decks under build/, with the comparator file swapped or the time grid taken out.

## Not run

- The whole circuit with the tail reset, so the stress figure after the fix is not known. The bootstraps fail the device_voltage row at both corners anyway (device-stress note).
- tt in the committed decks (the scratch tt runs are in the results table).
- Mismatch samples of the comparator, and the reltol 1e-4 check.
- The pump with mult added. It changes only the mismatch corners, so the nominal benches should not move, but no pump or trim bench was run with it.
- The reset glitch at the coarse step in the whole circuit, and any fix for it.
