# Idle bench: the hold never engaged from the preset

The idle bench measures input power at 0.6 V with no load over hold and release cycles. In the sign-off run of commit 3889c1b at tt it ended without a single hold after its budget of 30 ring periods (2,285 CPU-s), and again after 10 periods in the next one. We read its waveforms (idle.dat): HOLD stayed below 40 mV for the whole run, VCON fell only from 0.300 to 0.289 V, and VOUT rose from 1.037 to 1.19 V (ratio 1.98), with VB at about 1.13 V.

## Cause

- The pump alone, swept in VCON at VB = 1.13 V (gmin 1e-15), gives the floor flag's trips: FLOOR falls as VCON rises past 0.292 V and rises again only below 0.276 V. The preset put VCON at 0.30 V, above the band, and the loop took it to 0.289 V, inside it, where FLOOR stays low. No 'high' decision could engage the hold.
- The pump's step scales with the replica current, which is tiny this close to the floor, so each 'high' lowers VCON by well under a millivolt. Reaching 0.276 V takes far more decisions than any budget the sign-off run can afford.
- Meanwhile the ring at its floor rate (ring period 480 us) still delivers more than the zero load draws, so VOUT climbs well above its regulated value.

## Fix

The bench now starts in the hold. Its presets (benches/idle_hold.inc) are the state at the end of a settled hold:

| Node | Preset | Reason |
|---|---|---|
| VCON | 0.275 V | 1 mV below the falling trip, where the last pump pulse leaves it |
| vclipn, vclipp | VCON, VOUT | vclipn at 0 V took 5 mV off VCON; vclipp at VOUT keeps the delivery clips off |
| FLOOR, sense nodes | from the pump sweep | FLOOR high at VCON = 0.275 V |
| decision, previous, HOLD | 'high', 'high', VB | the last two decisions engaged the hold |
| phase, master | VB | no CLK until the divider has been reset once |
| flying capacitors | 0.45 V | the decay over a hold matched to the refill of a release |
| VOUT | 1.733 x VIN | just under the comparator's trip, so the next decision releases the hold |

The run plan measures one release and two ring periods of the hold that follows, and measure/idle.py combines them into one cycle (see the bench's comments). Two further faults showed up on the way:

- With phase low at the start, the unset ring nodes gave a CLK pulse 0.4 us after the start, which compared an unreset divider and released the hold at once. The phase and master presets stop it.
- The old run plan stopped the transient on every falling TAPA edge, which is where CLK falls. In one run the solver stepped across that edge in one 23 ns step after the restart, VIN jumped to 0.642 V and the decision latch flipped from 'high' to 'low' with VOUT at 1.0985 V (1.83 x VIN). This released the hold for no reason in the circuit's state. The bench now stops in tap state 00 instead. The same flip happened once more without any stop nearby (4.738 ms into a later run), so the fault lies in ctrl, whose decision latch is written by DECP and DECN without CLK (ctrl-decision-write in signoff/pending). The bench fails with "hold released again" when it happens inside the hold window.

## Result at tt

`signoff sim signoff/realift.toml idle --corner tt` now gives p_in_nw = 5.47 nW against the limit of 10 nW (stretch 2 nW missed), in 8 ring periods and 592 CPU-s. The waveforms show the hold kept for the first decision (VOUT 1.035 V, at the comparator's trip within a millivolt), released by the second, refilled over one comparator period and engaged again, with FLOOR above 1.0 V and VCON between 0.2748 and 0.2760 V throughout.

| Part | Value |
|---|---|
| release | 2 ring periods, 42.0 pJ, VOUT +24.9 mV |
| hold | 2.29 nW, VOUT -2.55 mV/ms |
| cycle | 11.8 ms |

A metered design run with the same presets gave 5.58 nW (idle-breakdown note).

## Remaining hazards

- The release is set by a comparator decision within a millivolt of the trip, so the cycle's phase and length move between runs. The combined figure moved by 2% between the plain and the metered run.
- The flying capacitors' voltage at the start of a release is a fixed point of the hold and the release (0.45 V), estimated from three trial runs rather than reached by running many cycles.
- The ungated decision write in ctrl can still release a hold inside the measuring window; the bench then fails instead of printing a figure.
- A floor flag that trips at the ring's own slowest setting would still help, because the ring at 0.276 V delivers well over the zero load whenever the hold is released.
