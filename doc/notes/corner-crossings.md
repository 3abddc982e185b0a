# Block benches at the corner crossings

The sign-off corners pair slow with cold and low supply, and fast with hot and high supply. We ran each block's shortest bench once, outside the sign-off run, at the crossings that those pairs leave out. Every figure in this note is from the schematic, in plain ngspice decks with gmin = 1e-15, one thread and the kit's corner files included directly.

| Crossing | Process | Temperature | VIN | VB | VOUT | Ring period used |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 70 C | 0.45 V | 0.9 V | 0.78 V | 100 us |
| ff_cold_high | ff | 0 C | 1.0 V | 1.9 V | 1.73 V | 25 us |
| ff_hot_low | ff | 70 C | 0.45 V | 0.9 V | 0.78 V | 25 us |
| sf | sf | 27 C | 0.6 V | 1.2 V | 1.04 V | 28 us |
| fs | fs | 27 C | 0.6 V | 1.2 V | 1.04 V | 28 us |

VB is 2 VIN, capped at 1.9 V, and VOUT is 1.73 VIN. The same decks were run at tt as a reference, and the stage, pump and sensing decks also at ss_cold and ff_hot.

## Decks

- stage: benches/stage.sp with the corner's model files, `.temp`, `vdd` and `vb`. VB is 1.9 V at VIN = 1.0 V, where the deck's own `vb = 2 vdd` would give 2.0 V. Its LIN, LOUT, HOUT and DLOUT waveforms were written and read.
- por: benches/blocks/por.sp with the corner, `.temp` and `vbv`.
- ctrl: benches/blocks/ctrl.sp with the corner, `.temp`, the supplies and the ring period. Tap edges are 0.5% of the period, and 20 ns at ff, as the bench's header gives them. A script read the waveforms of all three copies for overlap of PH_R and PH_C, the spacing and width of PH_R, one UP or DN pulse of the right sign after each CLK, and HOLD while FLOOR is low.
- pump: a deck of the pump alone with RST_N at VB, SLEW low and FLOOR loaded by an inverter. VCON is preset through a switch, released at 1 us, to the gate voltage at which a diode-connected nfet_01v8_lvt (W = 16, L = 0.5, the charge clip) carries 1 uA. One UP pulse at 2 T and one DN pulse at 4 T, each 0.3 T long, follow. Each step is read 0.05 T before the next pulse, so the tail of the mirror is included. It is given in percent of ring rate from the slope d ln I / dV of the ring pass device (nfet_01v8, W = 0.42, L = 8, VDS = VIN/2) at that VCON. The FLOOR trip comes from a DC sweep of a second copy with VCON forced, 0.7 V to 0 V and back in 1 mV steps.
- sense: the divider at code 4 and the comparator, with ideal PH_R, PH_C and CLK at VB through 10 kOhm and 100 ns edges, timed as ctrl makes them for a 28 us ring period (PH_R 0.3 T, PH_C one T from 0.5 T after PH_R falls, CLK 0.3 T long from 0.5 T into PH_C). VOUT ramps from 1.707 VIN to 1.767 VIN over 30 compare cycles and back. The trip ratio is the mean of the two flips, read to 0.002. A 2 ns time grid follows each CLK rise, as in benches/blocks/sense.sp.

## Stage

t_d is the mean of the falling and rising delay of LOUT from LIN, with VCON at its fast end.

| Crossing | t_d printed by the deck | t_fall / t_rise from the waveforms | Works |
|---|---|---|---|
| tt | 0.88 us | 0.74 / 1.02 us | yes |
| ss_hot_low | 1.38 us | 1.39 / 1.37 us | yes |
| ff_cold_high | 80.3 us (invalid) | −0.03 / 0.61 us | LOUT yes, HOUT misses the first edge |
| ff_hot_low | 0.67 us | 0.59 / 0.75 us | yes |
| sf | 0.90 us | 0.53 / 1.27 us | yes |
| fs | 0.93 us | 0.96 / 0.91 us | delay yes, top low levels drift |
| ss_cold (reference) | 11.3 us | 8.6 / 14.0 us | yes |
| ff_hot (reference) | −79.9 us (invalid) | −0.14 / 0.39 us | no, HOUT never falls |

At VIN = 1.0 V the printed figure means nothing, because the deck's measures count edges that are not there at tt. At ff_cold_high LIN crosses VIN/2 three times on its first rising edge, as the stage loads it through its 10 kOhm source while switching, so `rise=2` picks up the first edge. At ff_hot LOUT has a runt of about 5 ns at each falling edge, so `fall=2` picks up the first edge. LOUT also falls before LIN reaches VIN/2 at both corners, so the fall delay from the 2 us input ramp is negative. At ff_cold_high HOUT falls with LOUT on the first edge, returns to VOUT within 0.14 us and peaks at 1.93 V (0.2 V above VOUT). It follows LOUT on the second edge. At ff_hot HOUT never stays low. At fs the low levels of HA and HOUT are not held. HOUT rises from 0.62 V to 0.71 V within 30 us (VIN 0.6 V) and HAB sits 0.08 to 0.29 V above VIN. At tt all three sit exactly at VIN.

## por

| Crossing | RST_N max while VB < 0.6 V | Release after ramp start | Rising trip | Falling trip | Hysteresis | Supply current |
|---|---|---|---|---|---|---|
| tt | 0.090 V | 55.7 us | 0.701 V | 0.581 V | 121 mV | 11 pA |
| ss_hot_low | 0.082 V | 127 us | 0.742 V | 0.637 V | 106 mV | 85 pA |
| ff_cold_high | 0.092 V | 9.9 us (VB 1.88 V, in the ramp) | 0.710 V | 0.512 V | 198 mV | 9 pA |
| ff_hot_low | 0.074 V | 50.1 us | 0.726 V | 0.630 V | 96 mV | 236 pA |
| sf | 0.067 V | 36.7 us | 0.800 V | 0.700 V | 100 mV | 43 pA |
| fs | 0.122 V | 105 us | 0.622 V | 0.458 V | 165 mV | 3 pA |

por works at every crossing: RST_N stays low through the 10 us ramp, releases, and trips both ways. The rising trip spreads from 0.62 V (fs) to 0.80 V (sf). At ss_hot_low it leaves 0.16 V below a VB of 0.9 V. The supply current includes the leakage of the bench's RST_N load.

## ctrl

| Crossing | PH_R and PH_C overlap | PH_R every second ring period | UP and DN against decisions | HOLD with FLOOR low | Works |
|---|---|---|---|---|---|
| tt | none | yes | 0 errors | never | yes |
| ss_hot_low | none | no, in two of three copies | 0 errors | never | no |
| ff_cold_high | none | yes | 0 errors | never | yes |
| ff_hot_low | none | yes, after a runt first PH_R in the reset copy | 0 errors, one UP pulse before the first decision | never | start state only |
| sf | none | yes | 0 errors | never | yes |
| fs | none | yes | 0 errors | never | yes |

In every copy at every crossing, HOLD rises within 0.1 T of FLOOR with the last decision 'high', and falls with FLOOR.

At ss_hot_low the divide-by-two loses a state in the reset copy and in the preset-low copy, at the same instant. PHASE falls on the rising TAPA edge of the fourth ring period (3.1 T) instead of in state 00. PH_R falls and PH_C rises on that edge, so PH_R comes in two consecutive ring periods, and CLK rises 27 ns after PH_C. That decision is taken on a divider that has had no time to settle. The sequence is regular from then on. The same deck at reltol 1e-4, or with the time step capped at 20 ns, gives no error. Whether PHASE flips therefore depends on the solver, and the bench's own settings (reltol 1e-3, step cap 0.25 us) expose it. It is not a plain write, because the stack that clears PHASE has two of its three NMOS off in state 01 and all three after the edge. PHASE flips within a single accepted time step of 125 ns, in which the TAPA shifter output also switches from 0 to 0.83 V on a 500 ns tap edge, so the solver took both regenerative transitions in one step. That reads as a time-step artifact rather than a circuit path. It stays listed, because the whole-circuit benches use the same settings (trap, reltol 1e-3, a 0.2 us cap).

At ff_hot_low PHASE in the reset copy settles high 0.87 us into the run, in state 01. PH_R and UP rise then, in reset, and end at the first TAPA edge (2.5 us), 0.9 us after RST_N rises. The divide-by-two has no reset, so its start phase is whatever the operating point gives. At reltol 1e-4 the copy starts in the other phase and shows no runt.

## Pump

| Crossing | VCON at 1 uA clip | d ln I / dV | UP step | DN step | Kick in the UP pulse | FLOOR set / clear | Margin to the 1 uA VCON | Ring rate, 1 uA over floor |
|---|---|---|---|---|---|---|---|---|
| tt | 0.414 V | 23.5 /V | 0.084 mV (+0.20%) | −0.073 mV (−0.17%) | +2.5% | 0.278 / 0.294 V | 137 mV | 28 |
| ss_hot_low | 0.402 V | 20.3 /V | 0.223 mV (+0.45%) | −0.245 mV (−0.50%) | +1.9% | 0.359 / 0.376 V | 43 mV | 2.4 |
| ff_cold_high | 0.414 V | 25.9 /V | 0.122 mV (+0.32%) | −0.112 mV (−0.29%) | +4.3% | 0.238 / 0.252 V | 176 mV | 127 |
| ff_hot_low | 0.353 V | 20.8 /V | 0.076 mV (+0.16%) | −0.078 mV (−0.16%) | +1.7% | 0.284 / 0.302 V | 70 mV | 4.4 |
| sf | 0.380 V | 23.3 /V | 0.087 mV (+0.20%) | −0.083 mV (−0.19%) | +2.5% | 0.270 / 0.285 V | 111 mV | 15 |
| fs | 0.448 V | 23.6 /V | 0.079 mV (+0.19%) | −0.063 mV (−0.15%) | +2.5% | 0.289 / 0.305 V | 160 mV | 52 |
| ss_cold (reference) | 0.462 V | 25.3 /V | 0.219 mV (+0.56%) | −0.255 mV (−0.64%) | +2.4% | 0.289 / 0.303 V | 173 mV | 104 |
| ff_hot (reference) | 0.353 V | 20.8 /V | 0.099 mV (+0.21%) | −0.108 mV (−0.23%) | +3.4% | 0.302 / 0.320 V | 52 mV | 3.0 |

The pulses are 0.3 T with T = 100 us at ss, 25 us at ff and 28 us otherwise. VCON drifts by less than 2 uV over two ring periods at every crossing, and FLOOR stays below 1 uV through the whole transient. At ss_cold the operating point of the pump deck did not converge and ngspice fell back to a transient one, so that row is less certain than the others.

The pump pumps both ways at every crossing. The FLOOR trip rises with temperature, however. At 70 C it sits 43 to 70 mV below the 1 uA VCON, a ring rate only 2.4 to 4.4 times lower, against 28 times at tt and more than 100 times at 0 C. We read "well below" as at least a decade of ring rate, which the idle budget needs anyway (rings below 1 kHz against about 33 kHz at 1 uA). By that reading, ss_hot_low and ff_hot_low fail, and so does the ff_hot sign-off corner. The step at ss_hot_low (up to 0.50%) is also above the 0.35% that the revised plan allows at ss_cold, as is the ss_cold step itself.

## Divider and comparator

| Crossing | Comparator trip ratio, code 4 | Divider alone (VDIV = VIN) | Unresolved decisions |
|---|---|---|---|
| tt | 1.743 | 1.737 | 0 |
| ss_hot_low | 1.745 (1.745 with T = 100 us) | 1.737 | 0 |
| ff_cold_high | 1.740 | 1.736 | 0 |
| ff_hot_low | 1.745 | 1.737 | 0 |
| sf | 1.744 | 1.737 | 0 |
| fs | 1.743 | 1.737 | 0 |
| ss_cold (reference, T = 100 us) | 1.751 | 1.737 | 0 |
| ff_hot (reference) | 1.737 | 1.735 | 0 |

The divider holds 1.737 within 0.002 at every crossing, and the comparator trips 0.2 to 0.5% above it. The flips are clean, with no hysteresis beyond the 0.002 step of the sweep. At ss_cold a 28 us ring period gives a PH_R of 8.4 us, which is too short for the reset switches: VDIV starts 54 mV below VIN and the decision never flips. At that corner the ring runs near 100 us, and the deck passes there.

## Cases that fail

- stage, ff_cold_high: the printed t_d (80.3 us) is invalid, because LIN glitches through its source resistance and the fall delay is negative. HOUT misses the first edge and overshoots VOUT by 0.2 V. The same deck at ff_hot prints −79.9 us, and there HOUT never follows LOUT.
- stage, fs: the top element's low levels (HA, HOUT, HAB) are not restored. HOUT drifts up from VIN at about 3 mV/us.
- ctrl, ss_hot_low: the divide-by-two loses a state once, so PH_R comes in consecutive ring periods and CLK rises with PH_C. This happens at reltol 1e-3 and not at 1e-4 or with a 20 ns step cap.
- ctrl, ff_hot_low: the divide-by-two has no reset. The reset copy starts with a 1.7 us runt PH_R and an UP pulse that ends 0.9 us after RST_N rises. The copy starts cleanly at reltol 1e-4.
- pump, ss_hot_low and ff_hot_low (and ff_hot): FLOOR trips only 43 to 70 mV below the 1 uA VCON, a ring rate 2.4 to 4.4 times lower.
- pump, ss_hot_low: the step is 0.45 to 0.50% of ring rate with 30 us pulses, above the 0.35% target that the revised plan sets for the slow corner.

por and the divider with the comparator work at every crossing. Nothing was mended. Not run: mismatch, the crossings with VIN 1.0 V at ss or with VIN 0.45 V at sf and fs, ctrl and por at ss_cold and ff_hot (their block benches cover those), and any whole-circuit bench.
