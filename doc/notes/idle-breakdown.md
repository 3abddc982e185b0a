# Idle power at tt by supply and block

With no load the loop parks VCON at the floor (0.275 V, ring period 0.66 ms) and cycles between a hold and a release. In the hold the charge clips' common source is open, so no packet reaches VOUT, and VOUT falls at about 2.6 mV/ms under the divider and the comparator. When VOUT reaches the comparator's trip, one 'low' releases the hold for a comparator period (two ring periods), the flying capacitors are refilled and VOUT rises by about 28 mV. The next 'high' engages the hold again.

## Method

The figures come from one design run of the idle bench at tt, 0.6 V, 27 C, with the same presets and run plan as benches/idle.sp. Its top level and core were copies of realift.spice, core.spice and stage.spice with a 0 V source on every block supply pin. In the core, separate sources carry the VB doublers' VIN, the stages' VIN, VOUT and VB, and each stage's delay element and ring buffers on VIN and VOUT. Each pin's power is v(rail) x i(meter) averaged the way measure/idle.py averages the input: one release plus the hold power over the hold length that returns VOUT to where the release began.

| Cycle | Value |
|---|---|
| release | 2 ring periods, 42.1 pJ at the VIN pin, VOUT +28.4 mV |
| hold | 2.72 nW at the VIN pin, VOUT -2.62 mV/ms, so 10.8 ms |
| cycle | 12.8 ms |
| idle input power | 5.58 nW at the VIN pin, 6.24 nW at the 0.6 V source (10.4 nA) |

The metered run drew 557 CPU-s over 7 ring periods. The 0 V sources change the time steps and the phase of the cycle, so its figures differ from the sign-off run of the plain deck (5.47 nW, with a 24.9 mV release and a 2.29 nW hold) by up to 16% in the parts and 2% in the total.

## Breakdown

Powers in nW, averaged over the cycle, at the rail the pin sits on.

| Supply | Block | Hold | Release (pJ) | Cycle |
|---|---|---|---|---|
| VIN | VB doublers and their drive chains | 2.50 | 4.8 | 2.49 |
| VIN | stages: switches, shifters, flying capacitors | 0.10 | 37.2 | 2.99 |
| VIN | rings: delay elements and buffers, bottom halves | 0.32 | 0.6 | 0.31 |
| VIN | rest of the core (start, taps, bypass, clip bias) | -0.18 | -0.4 | -0.19 |
| VIN | ctrl tap shifters, divider | -0.01 | 0.0 | -0.01 |
| VB | stages: switch drivers, bootstraps, VB shifters | 1.43 | 2.8 | 1.43 |
| VB | ctrl | 0.30 | 0.6 | 0.30 |
| VB | pump | 0.08 | 0.2 | 0.08 |
| VB | divider phase buffers, por | 0.02 | 0.04 | 0.02 |
| VOUT | divider | 0.14 | 0.2 | 0.14 |
| VOUT | comparator | 0.13 | 0.4 | 0.14 |
| VOUT | rings, top halves | 0.03 | 0.1 | 0.03 |

The VIN rows add up to the input. The VB rows are loads of the doublers, and the VOUT rows are loads that the releases pay for, so neither adds to it again. The doublers deliver 1.83 nW at VB for 2.49 nW at VIN.

Leakage was not metered apart. The median VIN current between ring edges in the hold, 1.56 nA (0.94 nW), is an estimate of the static part, leakage and pA biases together: 1.18 nA of it flows into the doublers, and 0.55 nA of static VB current goes into the stages.

## What dominates

- The flying capacitors' refill, 3.0 nW. In the hold the stages keep switching, so each bottom plate still swings between clipsrc and VIN, and its 2.4 pF parasitic takes about 1% of the capacitor's voltage every ring period (0.51 V falls to about 0.45 V over a hold). The release refills that charge from VIN through the charge clips, and the delivery switches first draw part of it back from VOUT. Only 3 pJ of each 42 pJ release ends up on the 100 pF.
- The VB rail, 2.5 nW. 78% of its load is the stages' switch drivers and bootstrap lifts, which keep switching through the hold although no packet moves.
- ctrl (0.30 nW at VB), the rings (0.34 nW) and the divider and comparator (0.28 nW at VOUT) come next. The pump and por are below 0.1 nW.

## What would cut it

- Stop the switch drivers and bootstraps in the hold (chd held low with S2 and S4 open, the bottom plate left at rest). That removes both the refill and most of the VB load, about 4 nW of the 5.6 nW, and leaves the rings, ctrl, the comparator and divider, and leakage, near 1.5 nW.
- Lower the divider and comparator draw on VOUT. It sets how often a release happens, so every pA there costs a share of the release energy as well.
- The floor flag trips at 0.276 V while the ring's own slowest setting is lower. A slower ring in the hold would cut the ring, ctrl and driver terms in proportion to its rate.

The hold state drifts slowly as well. VCON stayed within 1.3 mV of 0.275 V over the run, and FLOOR stayed high.
