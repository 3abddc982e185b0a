# Flying capacitor sizing from the stage delay

The headroom formula of the architecture, I = C_s (2 VIN - VOUT) eta / (2 t_d), sizes C_s from the stage edge delay t_d at ss, 0 C, VIN = 0.45 V with VCON at its fast end.

## Measurement

benches/stage.sp drives one stage (delay element, buffers, shifter, drivers, power stage, 240 pF flying capacitor) with 2 us input edges through 10 kOhm and loads it with a second stage. VCON is tied to VB = 2 VIN and VOUT is held at 1.73 VIN. t_d is the mean of the falling and rising input-to-LOUT delays. Run with `signoff sim signoff/realift.toml stage --corner CORNER` on the schematic:

| corner | t_fall | t_rise | t_d |
|---|---|---|---|
| ss_cold (0.45 V, 0 C) | 9.0 us | 8.9 us | 8.9 us |
| tt (0.6 V, 27 C) | 0.74 us | 0.72 us | 0.73 us |

The first cut had smaller inverters and 25 fF coupling capacitors and gave 12.3 us at ss_cold. Wider reset and inverter devices and 12.5 fF coupling capacitors brought it to 8.9 us. The path holds three loaded inverting steps (element, first inverter, ring buffer) at a supply where one FO4 is 2.2 us, so about 4 FO4 is what this topology gives.

## Decision

With 2 VIN - VOUT = 0.1215 V, eta = 0.75 and 1.2 uA, t_d = 8.9 us needs C_s = 2 x 8.9 us x 1.2 uA / (0.1215 V x 0.75) = 234 pF. We use 240 pF (48 MIM units of 50 x 50 um) in each of the five stages, 1.2 nF in all.

This is above the 160 pF (t_d = 6 us) at which the architecture reports the ratio and start-up rows at ss_cold as at risk, so they are reported so. The bottom-plate loss at tt grows with C_s: 1% of 1.2 nF swinging 0.6 V at about 30 kHz is about 130 nW, twice the budgeted 60 nW.

## Core at the fast end, ss_cold

benches/core_fast.sp runs the five-stage core alone at ss_cold with VCON = VB, VOUT held at 1.73 VIN through 100 Ohm and the flying capacitors preset to VOUT - VIN. The first run of the 240 pF core gave a ring period of about 93 us (the first reading of 70 us divided three periods by four), VB of 0.68 V instead of 0.9 V, and an output current of -0.08 uA: energy flowed from VOUT back to VIN. The slow corner does not work yet; see vb-rail-and-shifter-at-slow-corner.md.
