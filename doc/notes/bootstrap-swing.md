# Bootstrap swing at VIN = 1.0 V

The gates of S2 and S4 (g2 and gb) and the node g behind g2 rest at VIN and are lifted by an 8 x 8 um MIM capacitor driven by the NOR pair (liftg, liftgb). The NOR pair runs from VB. Against about 10 fF of gate and junction load on each node, the lift is about 0.97 of the driver's swing, not the 0.85 written in stage.spice. We measured g at 1.27 V with VB at 0.86 V (VIN = 0.45 V) and g2 at 2.93 V with VB at 1.99 V (VIN = 1.0 V).

Every device on these nodes has its body at VSS: S2, S4, the restore pair xnb1 and xnb2, and xng2 from g2 to VSS. A lifted node must therefore stay below 1.95 V to VSS, so the swing may be at most 1.95 V - VIN, or 0.95 V at VIN = 1.0 V. At 0.45 V the full lift of about 0.8 V is what turns S2 and S4 on at ss, 0 C. The swing must stay near VB at low VIN and come down to 0.95 V or less at high VIN. Both the lift (0.97 VB) and VB (1.73 VIN + 0.15 V) scale with VIN, so this needs a fixed voltage level somewhere in the lift path.

## Benches

Scratch decks under build/boot (not committed). Each starts from the settled presets of benches/core_fast_end.sp (VB at 1.73 VIN + 0.15 V, the flying capacitors at 0.73 VIN + 0.03 V, g and gb at VIN). It then runs until a fixed count of TAPA rises (6, or 8 at 0.45 V) and uses Gear integration. gmin is 1e-15 with one thread.

| Deck | Circuit | Figures |
|---|---|---|
| core_stress | core alone, VOUT held at 1.73 VIN through 100 ohm, VCON from a fixed source | largest voltage between two terminals of any core device after the second rise (measure/stress.py functions, devices under xdut.), peak of g, gb, g2, liftg, liftgb and vl per stage, ring period, VOUT current, efficiency, charge per period |
| stage_delay | benches/stage.sp with a VOUT charge integral over one 80 us input period | edge delay td_us, charge into VOUT, peak of g and gb |

`build/boot/run.sh NAME BODY CORNER TEMP VIN STAGE CORE EDGES [IC]`, with VCON (and VCONR for the stage deck) in the environment. Then run `build/boot/report.py runs/NAME T_AFTER` for the stress list and `build/boot/compare.py` for two runs side by side.

## Present circuit

| Corner, VIN, VCON | Largest voltage | Bootstrap peak | VB peak | Ring period | VOUT current |
|---|---|---|---|---|---|
| ss, 0 C, 1.0 V, 0.4 V | 2.929 V, xs1.xng2, g2 to VSS | 2.93 V | 1.99 V | 253 us | 0.22 uA |
| ss, 0 C, 1.0 V, 0.5 V | 2.868 V, xs3.xng2, g2 to VSS | 2.87 V | 1.93 V | 21.3 us | 3.23 uA, 69.2% |
| ff, 70 C, 1.0 V, 0.4 V | 2.722 V, xs0.xnb1, gb to VSS | 2.72 V | 1.84 V | 13.4 us | 3.13 uA, 58.9% |
| ss, 0 C, 0.45 V, 0.6 V | 1.282 V, gb to VSS | 1.28 V | 0.86 V | 58.3 us | -0.02 uA |

This agrees with the stress bench (2.889 V at ss_cold). The 0.45 V core run delivers nothing at this VCON in either version, so we take the drive figure at 0.45 V from the stage deck instead: td_us = 11.33 us and 49.2 pC into VOUT per period, with g at 1.32 V (VB = 0.9 V from the bench source).

## Options weighed

- **Lift from VIN when VIN is high.** A lift of 0.97 VIN alone puts g at 1.97 V at VIN = 1.0 V. The VB lift keeps g below 1.95 V only for VIN below about 0.68 V, and the VIN lift gives the 0.6 V of swing that ss, 0 C needs only above about 0.62 V. The change-over detector would have to trip between 0.62 and 0.68 V at every corner. Rejected.
- **Diode-connected clamp from g to VIN** (two lvt devices). The clamp must leak less than about 150 pA at the 0.8 V swing of 0.45 V operation, so that g droops less than 50 mV over a 45 us half period. It must also sink the lift edge (about 95 fC within the edge) at 0.95 V. At ss, 0 C a long lvt pair carries 1 nA at 0.75 V and 10 nA at 0.92 V, a factor of 10 where 10^4 is needed. At ff, 70 C the same pair carries 1 nA at 0.45 V, so it would also cut the ff swing at every VIN. Rejected.
- **Smaller capacitor with a clamp on g.** A linear lift k VB needs k of at least 0.75 at 0.45 V (VB 0.83 V) and at most 0.48 at 1.0 V (VB 1.95 V). No single capacitor meets both, so the clamp above is still needed. Rejected.
- **Driver rail held by a shunt clamp to a fixed level.** The level must be at most 0.96 V at ss, 0 C. A Vt-based shunt built for that sits near 0.75 V at tt, below the 1.06 V of VB at 0.6 V, so the shunt carries its whole feed current while idle. That does not fit the 10 nW idle budget. Rejected.
- **Driver rail with a series regulator (chosen).** The NOR pair runs from a core rail vl. A pass PMOS from VB feeds vl and is turned off once a long lvt pair on vl carries half of a tail current. The tail is a copy of the ring's pass device on VCON, so the regulator draws about the ring's own leak current and nothing at idle. Where VB is below the regulated level (0.45 V operation) the pass device stays on and vl follows VB. DC sweeps of the sense pair at 1 nA gave 0.875 V at ss, 0 C, 0.76 V at tt and 0.61 V at ff, 70 C. The pairs with L = 1, 2 and 4 spread further (0.75 V at ss against 0.45 V at ff for L = 1).

## Proposed change

The wells of the four NOR PMOS go to vl with their sources. With the wells on VB, chd's falling edge kicked liftg to -0.41 V at ff, 70 C, because the pull-up was weak from vl through the body effect. xplg2 then saw 2.16 V from drain to well.

```diff
--- spice/stage.spice
+++ spice/stage.spice
-.subckt stage VIN VOUT VSS VB VCON START VCLIPN VCLIPP CLIPSRC LIN HIN DLIN LOUT HOUT DLOUT
+.subckt stage VIN VOUT VSS VB VL VCON START VCLIPN VCLIPP CLIPSRC LIN HIN DLIN LOUT HOUT DLOUT
-* cross-coupled pair keeps g and gb at VIN when low; each capacitor lifts its node by about 0.85 VB.
+* cross-coupled pair keeps g and gb at VIN when low; each capacitor lifts its node by about 0.97 VL.
-xplg1 lgm chd VB VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
-xplg2 liftg liftgb lgm VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+* the lift pair runs from VL, wells included, so a lifted gate stays below 1.95 V at VIN = 1.0 V
+xplg1 lgm chd VL VL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+xplg2 liftg liftgb lgm VL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
-xplb1 lbm chb VB VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
-xplb2 liftgb liftg lbm VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+xplb1 lbm chb VL VL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+xplb2 liftgb liftg lbm VL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
--- spice/core.spice
+++ spice/core.spice
-xs0 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l4 h4 d4 l0 h0 d0 stage
+xs0 VIN VOUT VSS VB vl VCON start vclipn vclipp clipsrc l4 h4 d4 l0 h0 d0 stage
 (xs1 to xs4 alike)
+* LIFT RAIL
+* the bootstrap drivers run from vl, about two lvt thresholds above VSS, so that a lifted gate
+* stays below 1.95 V at VIN = 1.0 V while vl follows VB at 0.45 V
+xpvl vl vlg VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xnvs vls vl vlt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xnvd vlt vlt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xpvd vls vls VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xpvm1 vlg vls VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xpvm2 vlg vls VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+* tail: a copy of the ring's pass device, so the current follows the ring rate and is gone at idle
+xnvt vlg VCON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
+* START holds the pass device on in reset, where VCON is near 0 V and vlg would float
+xnvst vlg start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
+xcvl vl VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1
+cwvl vl VSS 20f
+cwvlg vlg VSS 1f
+cwvls vls VSS 0.5f
+cwvlt vlt VSS 0.5f
```

The rail lives in the core because one regulator serves all five stages and its tail current is paid only once. benches/stage.sp and any other deck that places a stage needs a vl node (the stage deck above uses a copy of the rail with its tail at VCON = 0.48 V). Instance names must not repeat the VB doubler's: the first draft named the tail xnvb, which the core already uses.

| Device | Size | Reason |
|---|---|---|
| xpvl | 0.42 / 1 | Must refill vl from VB between lifts at 0.45 V, where VSG is only 0.8 V. With L = 4, vl sat 40 to 90 mV under VB and g lost 50 mV. It is still small enough for a nA tail to turn it off. |
| xnvs, xnvd | 0.42 / 8 lvt | Sets the level at two lvt thresholds near 1 nA. L = 8 gave the smallest spread from ss, 0 C to ff, 70 C of the pairs swept. |
| xpvd, xpvm1, xpvm2 | 0.42 / 1, two copies | The pass device turns off when the sense current reaches half the tail. With one copy, g reached 1.905 V at ss, VIN 1.0 V, VCON 0.5 V (45 mV margin). With two copies it reached 1.870 V, at no cost to the ss drive. |
| xnvt | 0.42 / 8 | Copy of xnpass in the delay element, so the tail current equals the ring's leak current (1 nA at VCON = 0.48 V at ss, 0 C and 0.36 V at ff, 70 C). |
| xcvl | 32 x 32 um, about 2 pF | One lift takes about 10 fC from vl (the series charge into the 10 fF on g), so a lift costs about 5 mV of vl. |

## Results with the change

Same decks and presets. vl starts at 0.8 V.

| Corner, VIN, VCON | Bootstrap peak, before and after | vl | Largest voltage anywhere after the change | VOUT current, efficiency, charge a period (before) |
|---|---|---|---|---|
| ss, 0 C, 1.0 V, 0.5 V | 2.868 V, 1.870 V (xs2 gb) | 0.83 to 0.91 V | 1.986 V, xs3.xnsa, ch to VSS (1.992 V before) | 3.43 uA, 72.0%, 70.6 pC (3.23 uA, 69.2%, 68.7 pC) |
| ff, 70 C, 1.0 V, 0.4 V | 2.722 V, 1.656 V (xs4 gb) | 0.60 to 0.70 V | 2.034 V, xs3.xdelay.xnfbt, ha to VSS (2.062 V before) | 2.99 uA, 58.0%, 39.9 pC (3.13 uA, 58.9%, 41.9 pC) |
| ss, 0 C, 0.45 V, 0.6 V (core) | 1.282 V, 1.273 V | 0.74 to 0.85 V | 1.273 V (gb) | -0.02 uA in both |
| ss, 0 C, 0.45 V, stage deck, VB 0.9 V | g 1.321 V, 1.317 V | 0.89 to 0.90 V | | td_us 11.33 us in both, 49.2 pC into VOUT in both |

- At 1.0 V every bootstrapped node now stays 80 mV or more below 1.95 V at ss, 0 C and 0.3 V below it at ff, 70 C. The regulator's own devices see at most VB, from vlg to VSS across xnvt and xnvst while the pass device is off (1.93 V at ss). All their other pairs stay below 1.3 V.
- At 0.45 V, ss, 0 C the edge delay and the charge per period of the stage are unchanged. In the core the lift is 10 mV lower, because vl follows VB through the pass device.
- At ff, 70 C, 1.0 V the swing is about 0.65 V instead of 1.7 V, and the core delivers 4.5% less charge a period at this VCON. With S2 and S4 at 8 um the ff figure came back to 3.34 uA, but g then reached 1.92 V at ss, so we keep 4 um.

Intermediate versions:

| Version | ss, 1.0 V, VCON 0.5 V bootstrap peak | ff, 1.0 V, VCON 0.4 V bootstrap peak and VOUT current |
|---|---|---|
| pass L = 4, one mirror copy | 1.905 V | 1.70 V, 3.18 uA |
| pass L = 4, two copies | 1.856 V | 1.70 V, 2.61 uA |
| pass L = 4, one copy, S2 and S4 8 um | 1.920 V | 1.66 V, 3.34 uA |
| pass L = 1, two copies (proposed) | 1.870 V | 1.66 V, 2.99 uA |

CPU time: 85 s (ss, 1.0 V), 74 s (ff, 1.0 V), 44 s (ss, 0.45 V core) and 7 s (stage deck), against 88, 37, 42 and 6 s before. The ff run costs twice as much with the rail.

## Open points

- **Fast end.** When VCON rises toward VB (start-up, or the fast-end bench), the tail carries microamperes. The nA sense current can then no longer turn the pass device off, and vl follows VB. With VCON held at 1.0 V (ss, 0 C, VIN 1.0 V, ring period 0.1 us), vl rose to 1.60 V and g2 reached 2.455 V within 2 us. This is not covered by the stress bench, but the limit holds at all times. The tail needs an upper bound of a few nA at 1.0 V that still passes about 1 nA at 0.45 V. We tried a VIN-gated bound: a 4.2 / 8 nfet on VIN over a diode, in series with the tail, which passes 3.8 nA at VIN = 1.0 V but only a few pA at 0.45 V. In the stage deck at ss, 0 C, 0.45 V, vl then fell to 0.14 to 0.24 V, the lift stopped and the stage delivered no charge. We have no bound yet.
- **Corner spread.** The regulated level is set by two lvt thresholds, about 0.9 V at ss, 0 C and 0.65 V at ff, 70 C. The margin at ss, 1.0 V (80 mV) and the ff drive both depend on this spread, and mismatch will add to it.
- **Other nodes above 1.95 V, present before the change and outside the bootstraps.** These nodes are in the level shifter, the delay element and the VB rail:
  - ch is kicked above VB by the kick capacitors (1.99 V to VSS at ss).
  - sa and sb in the level shifter's PMOS stacks jump to 2.12 V when ch falls (2.19 V across xpsa2).
  - ha in the delay element's top half reaches 2.03 to 2.06 V at ff.
  - VB itself reaches 1.95 V at ss, 1.0 V with VOUT held at 1.73 V. Every VB-gated device facing a node at VSS (xpg2 and xng2 gate to g2, xplb1 gate to lbm) then sits at about VB.

## Not run

- tt, and VIN between 0.45 and 1.0 V.
- The signoff stress, steady, start-up and idle benches with the change. The change is not in spice/, and benches/stage.sp and the signoff decks need the new port.
- The regulator's idle current at tt, start-up at 1.0 V (see fast end above), mismatch, and a reltol comparison.
- ff, 70 C at 0.45 V, where vl will sit near 0.65 V below a VB of about 0.85 V.
- Longer runs. Every figure here comes from four to six ring periods after a preset, with VCON fixed.
