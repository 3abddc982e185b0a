# Start-up budget

Start-up runs from VIN applied with VB, VCON and the five flying capacitors empty and VOUT = VIN on the 100 pF storage capacitor, at 0.45 V and 1 uA. t90 is the time VOUT takes to cover 90% of its rise to its settled value, and the specification allows 100 us at every corner.

## Sequence

- The ring starts from VIN alone. While RST_N is low, START drives an lvt leak beside every pass device, so the ring runs at its fast end before VB or VCON exist.
- Two doublers on stages 1 and 3, driven from VIN-domain inverters, lift VB above por's rising trip (about 0.7 V). Their 20 pF capacitors also carry VCON (18 pF) up to VB through the pump's reset pull-up, a short-channel T-switch of about 0.5 uA at tt and VB = 0.7 V.
- por's fast detector releases RST_N only once VCON has also turned on a standard-threshold nfet in its kick, so the pump starts at the top, as the plan asks.
- While RST_N is low, a 150 um lvt bypass gated from VB holds VOUT near VIN. It conducts both ways and opens at release. The charge clips sit at VB and the delivery clips are fully on, so the converter delivers at its fast end during reset.
- After release VCON stays at the top until the first 'high', and VOUT rises to the fast-end level, about 1.9 VIN. The loop then walks VCON down at its slew step.

## Budget at ss, 0 C, 0.45 V

The stage edge at the fast end is 8.9 us, so the ring period is about 90 us. A capacitor that started in its charge phase enters delivery after one to five stage edges, so the first deliveries arrive 9 to 45 us after the ring starts, one every stage edge after that.

| Step | Time |
|---|---|
| VB and VCON past the por trip | a few us (target) |
| por release delay at the trip | 1 to 3 us (por-release note) |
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

## Measured with the fast por (schematic, startup bench, 0.45 V)

por now releases within a few microseconds of its trip (por-release.md). The release comes so early that VCON has not followed VB, and VCON is what the clips and the ring follow once reset is gone.

| Corner | Ring period at the fast end | por release | VB / VCON at release | VOUT after release | t90 | CPU |
|---|---|---|---|---|---|---|
| tt, 27 C | 8.85 us | 35.6 us | 0.694 / 0.008 V | falls to 0.03 V at 200 us | none (not settled) | 186 s |
| ss, 0 C | first TAPA fall at 88.7 us | none within 100 us (VB 0.43 V) | | 0 V from 60 us | none (run stops on its budget) | 18 s |
| ff, 70 C | 0.71 us (earlier runs) | 3.7 us | 0.686 / 0.006 V | falls from 0.41 to 0.34 V by 40 us | not run to its end | 336 s for 40 us |

At tt and ff the reset pull-up in the pump lifts VCON by about 0.5 mV/us (10 nA into 18 pF), so at release VCON is near 0 V. The charge clips then follow VCON and stop, the reset bypass opens, and the 1 uA load drains VOUT. The whole-length run at ff_hot was stopped after 12.4 CPU-min, before it had reached 100 us, because the ring at the fast end (0.71 us) makes the bench's 200 us window cost about 30 CPU-min; only its first 40 us were run again.

At ss the ring itself is the limit. Its first half period takes 89 us, VB is 0.43 V at 100 us and VOUT reaches VSS at 60 us, so t90 at ss cannot meet 100 us whatever por does.

### Trials outside the owned blocks (tt only)

Scratch copies of the pump, core, por and top level were run with the startup bench at tt. None of these changes is in the design. The first trial used an intermediate por whose trip in the circuit was 0.76 V; the others use the por of this revision.

| Trial | por release | VB / VCON at release | Result |
|---|---|---|---|
| pump reset pull-up about 8 times stronger (two W = 4, L = 0.15 pfets in series) | 160 us | 0.76 / 0.77 V | VB crawls at 0.55 to 0.6 V for 80 us while it charges VCON, VOUT falls to 0.13 V, no t90 |
| both VB doublers four times larger (20 pF, drivers and switches four times wider), pull-up of two W = 4, L = 0.5 pfets | 25.5 us | 0.72 / 0.01 V | VOUT falls to 0.06 V, no t90 |
| the L = 0.15 pull-up, and por released only once VCON turns on an nfet in the kick stack | 136 us | 0.71 / 0.70 V | VOUT reaches 0.83 V at 150 us, no t90 (not settled in the window) |
| the L = 0.15 pull-up, the VCON condition and the larger doublers | 56 us | 0.72 / 0.72 V | t90 = 70.7 us (297 CPU-s) |

The last trial meets the row at tt, but VOUT settles at 0.866 V (1.95 VIN) and VCON does not move in the 160 us after release, so the figure is taken against the fast end, not the regulated 0.77 V. Against the regulated value the 90% level (0.74 V) is crossed at about 66 us. Why the loop makes no decision after release has not been traced.

A pull-up of about 0.5 uA on VCON also leaks into VCON when it is off, which the loop must overcome at ff, 70 C. Its off current at VB = 1.9 V has not been simulated.

## Measured with VCON at the top at release (schematic, startup bench, 0.45 V)

Three changes, each tried at tt first in scratch copies and then together: the reset pull-up as a short-channel T-switch, por's kick gated by VCON, and the VB doublers at 20 pF with drivers four times as wide. The bypass and START now follow RST_N alone, and the stage 3 doubler stops at release.

| Corner | Ring period at the fast end | por release | VB / VCON at release | VOUT minimum | VOUT at the end of the window | t90 | CPU |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 9.09 us | 58.1 us | 0.738 / 0.724 V | 0.249 V | 0.866 V (1.92 VIN) | 74.1 us | 238 s |
| ss, 0 C | first TAPA fall at 89.1 us | none within 100 us (VB 0.52 V) | | 0.003 V | | none (run stops on its budget) | 17 s |
| ff, 70 C | 0.852 us | 5.9 us | 0.693 / 0.647 V | 0.393 V | 0.845 V (1.93 VIN) | 19.0 us | 620 s |

The tt row is this revision (signoff sim). The ff row was run before the stage 3 doubler was made to stop at release and before the gated decision write in ctrl, and the ss row with the bypass still opened by its NOR with VOUT. That NOR left VOUT at 0.194 V at tt instead of 0.249 V.

The sign-off run on a clean clone of this revision (commit 09cea91) gives 74.1 us at tt (217 CPU-s) and 19.8 us at ff_hot (817 CPU-s), and stops at ss_cold on its budget (15 CPU-s).

With 5 pF doublers, the same pull-up and the VCON condition, VB sagged to about 0.6 V for 100 us while VCON charged and por released at 139 us (tt). At 10 pF it released at 83 us and VOUT had not settled within the window.

- The figure is taken against the level at the end of the window, which is the fast-end level, not the regulated one (about 0.78 V at tt). VOUT crosses 90% of its rise to the regulated level first, at about 68 us at tt.
- The loop then walks VCON down at about 0.04 mV/us at tt (0.726 to 0.722 V in the 100 us after the first 'high'), so VOUT stays near 1.92 VIN for milliseconds. At VIN = 1.0 V that level is at the device-voltage limit. The settle from the fast end has not been simulated, and the faster slew of the plan (loop-settling and slew-halving on the pending list) is what would bound it.
- At ss, 0 C the ring itself is the limit. Its first half period takes 89 us, so t90 cannot meet 100 us there whatever the VB rail and por do. A faster stage edge at that corner is the remaining way.
- VOUT falls from VIN before release at every corner, because the bypass has little gate drive while VB is below about 0.6 V.
- The pull-up's off-state leakage into VCON is 0.6 pA at ff, 70 C with VB at 1.9 V (DC run of the T-switch alone), against 0.9 nA for the same pair without its clamp.
