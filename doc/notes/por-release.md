# por release within a few microseconds of the trip

por holds RST_N low while VB is below about 0.7 V and must let it go within a few microseconds of VB passing that level, because at 0.45 V VB rises to only about 0.8 V and the start-up budget has no room for a slow release. Its quiescent current must stay in the tens of pA at tt, since the whole macro idles at 10 nW.

## Cause

The first por compared a three-device nfet stack on VB with the off-state leakage of fifty nfet units (4 pA at tt, 0.3 pA at ss, 0 C). Its sense node, with the 12.5 fF power-on capacitor, has to swing a few hundred millivolts on that current, which takes about 56 us at tt and 2.8 ms at ss, 0 C after a 10 us VB ramp. In the start-up bench at tt, 0.45 V, VB crossed 0.70 V at about 35 us and RST_N stayed low past 200 us. No bias current in the tens of pA can be fast, and a leakage reference cannot reach nA at 0 C.

## Design

The block now has two detectors.

- The monitor is the old comparator. It runs at pA and is the only part biased after release, so it sets the falling trip and the quiescent current. Its run-mode load is two thirds of the reference (two units against three), which keeps its falling trip at least 40 mV below the fast trip at ff, 70 C.
- The fast detector runs only in reset. A long pfet (W = 10, L = 1) with its gate low pulls detect up against a copy of a two-stack of lvt diodes. The pfet current grows faster with VB than the stack current, and their ratio is nearly the same at tt, ss, 0 C and ff, 70 C near 0.7 V, so the trip moves by only 80 mV over the corners. At the trip each branch carries about 1 nA at tt and 0.2 nA at ss, 0 C.
- Above the fast trip, and while reset is still high, a two-nfet kick pulls the monitor's sense node to VSS. The monitor then holds it low at pA because VB is above its falling trip, and its output chain releases RST_N.
- After release the wide pfet is turned off through run, an inverted copy of reset, and the lvt ladder through a header of two long pfets. The gate of the wide pfet (about 80 fF) is driven from its own inverter, because on RST_N it coupled RST_N up to 0.25 V while VB ramped. A header in series with the wide pfet was tried first and dropped 40 mV, which lifted the trip in the start-up bench to 0.77 V.

Matched devices (the reference units, the mirror pfets and the stack units) are separate instances.

## Results

Block benches benches/blocks/por.sp (tt), por_ss_cold.sp and por_ff_hot.sp: a 10 us ramp of VB, then 1 s ramps down and up for the static trips. RST_N counts as asserted below half of VB.

| Corner | VB after the ramp | Rising trip | Falling trip | Hysteresis | RST_N max below VB = 0.5 V | VB at release | Release after the trip | Quiescent current | Current in reset at the trip |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.2 V | 0.680 V | 0.543 V | 137 mV | 0.091 V | 0.863 V | 1.5 us | 10.4 pA | 2.8 nA |
| ss, 0 C | 0.9 V | 0.703 V | 0.395 V | 308 mV | 0.118 V | 0.900 V | 2.6 us | 0.76 pA | 0.66 nA |
| ff, 70 C | 1.9 V | 0.625 V | 0.586 V | 40 mV | 0.075 V | 0.775 V | 0.8 us | 455 pA | 12 nA |

The quiescent current is that of the whole bench at the final VB, including the leakage of its RST_N load, so por takes about 12 pW at tt. The current in reset is the average over the last 10 ms before the static rising trip. The falling trips come from 1 s ramps. At ss, 0 C the monitor needs tens of milliseconds to follow a falling VB, so brown-out is caught slowly there.

In the start-up bench at tt, 0.45 V, RST_N now rises at 35.6 us with VB at 0.69 V, within about 3 us of VB first reaching the trip.

## Open

- The hysteresis at ff, 70 C is 40 mV, because the fast trip falls with temperature while the monitor's falling trip rises. A flatter monitor trip would widen it.
- The corner crossings (ss, 70 C and ff, 0 C) and mismatch samples have not been run on this block.
- A release this early exposed the next limit of start-up: VCON was still near 0 V at release. The kick now also waits for VCON to turn on a standard-threshold nfet, so por releases with the pump at the top (startup-budget.md). The block benches tie VCON to VB, where the pump's reset pull-up holds it, and give the same trips and delays as the table above.
