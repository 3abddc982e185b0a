# VCON leaked up through the clip bias lift at the fast, hot corner

Cause: in reset the charge clips' bias vclipn is lifted to VB by two stacked 0.42/0.15 PMOS, because VCON may still be near 0 V. After release xnpn joins vclipn to VCON, and the two PMOS, now off, stayed on that node. At ff, 70 C with VB 1.1 V and VCON 0.36 V they put 186 pA into VCON (DC run of the three devices with the sign-off models; 12 pA at ff, 27 C), about 10 mV/ms on the 18 pF control capacitor. A DN pulse moves VCON by about 0.25 mV once a comparator period, so the loop could hold VCON only with nearly every decision 'high', where the DN pulses balance the leak, and the ratio then no longer follows the divider: whole-circuit runs outside the sign-off run drifted to VOUT/VIN of about 1.93 at 0.6 V, 1 uA. The steady bench takes its ratio over 16 ring periods after 4 of settling, before the drift has moved it; only the load-step figure at ff_hot (3.93%) carried a trace of it.

The bench: the steady bench now reads VCON on the falling tap edges, half a period away from the pump pulses, and sets its median drift over the ring periods without a pulse, taken over a comparator period, against the median step of the periods with one (vcon_drift, at most 10%, every corner). On the circuit before the fix it gave 157% at ff_hot: 461 uV of drift against 293 uV steps (signoff sim, schematic).

Fix: the lift is now a T-switch, as the pump's reset pull-up: an NMOS gated by RST_N pulls the pair's middle node to VSS after release, so the PMOS on VCON has its gate about a volt above its source. The DC run gives 0.08 pA into VCON at the same point. The pump alone puts 0.01 pA into VCON at ff, 70 C, VB 1.2 V with UP and DN low.

After the fix (signoff sim of the steady bench, schematic, at 0.6 V, 1 uA):

| Corner | vcon_drift | Drift a comparator period | Step | VOUT/VIN | Efficiency | Load step |
|---|---|---|---|---|---|---|
| tt | 4.3% | 13 uV | 300 uV | 1.782 | 69.3% | 3.01% |
| ss_cold | 1.1% | 4 uV | 401 uV | 1.818 | 77.7% | 0.16% |
| ff_hot | 4.9% | 12 uV | 251 uV | 1.784 | 55.3% | 1.34% |
| ff_hot, before the fix | 157% | 461 uV | 293 uV | 1.791 | 54.5% | 3.93% |

Read period by period, the ring periods without a pulse moved VCON by tens of microvolts either side of zero after the fix (median +5 uV a ring period at ff_hot, -7 uV at tt), where before it every one of them rose, by 91 to 346 uV (median 237 uV).

Not run: the settle from VCON 0.40 V with the ratio at 1.83, in which the ratio had stayed at 1.93; the whole-circuit benches with the extracted core (core-extracted-benches on the pending list). The core's DRC, LVS and extraction pass with the added NMOS (signoff run of signoff/core.toml).
