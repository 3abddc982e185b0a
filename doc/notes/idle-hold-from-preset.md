# Idle bench: the hold never engages from the preset

The idle bench measures input power at 0.6 V with no load over whole hold and release cycles. In the sign-off run of commit 3889c1b at tt it ended without a single hold after its budget of 30 ring periods (2,285 CPU-s). We read its waveforms (idle.dat): HOLD stayed below 40 mV for the whole run, VCON fell only from 0.300 to 0.288 V, and VOUT rose from 1.037 to 1.19 V (ratio 1.98), with VB at about 1.13 V.

## Cause

- The preset puts VCON where one charge clip carries 30 nA, about 20 mV above the floor flag's trip (near 0.28 V at tt), so FLOOR stays low and no 'high' decision can engage the hold.
- The pump's step scales with the replica current, which is tiny this close to the floor, so each 'high' lowers VCON by well under a millivolt. Reaching the trip takes far more decisions than any budget the sign-off run can afford.
- Meanwhile the ring at its floor rate still delivers more than the zero load draws, so VOUT climbs well above its regulated value.

## State

The budget is now ten ring periods (684 CPU-s in the next sign-off run, with the same outcome), so the bench no longer spends CPU on a result it cannot reach. The fix belongs in the bench and the floor: start from a preset in the hold (VCON at or below the trip, FLOOR high, the last decision 'high') and measure the hold power and the recharge energy of one release separately. A floor flag that trips at the ring's own slowest setting would also stop the overshoot of VOUT at no load. The row stays on signoff/pending.
