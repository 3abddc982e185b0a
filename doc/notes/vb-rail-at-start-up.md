# VB stalled below the por trip at 0.45 V

Cause: one doubler of 2 pF on stage 3 fed VB, and during reset it also had to charge VCON (18 pF) through the pump's reset pull-up. At tt, 0.45 V VB stopped at 0.62 V against por's 0.70 V rising trip. The five-diode clamp on VB carried 37 pA at 1.9 V and clamped nothing.

Fix:
- a second doubler on stage 1, and 5 pF capacitors on both, with drive chains ending at 50/25 um so the plates swing fully within half a ring period;
- delivery PMOS of 24 um, because their drive during start-up is only VIN;
- a PMOS diode from VOUT to VB, so VB never falls more than a threshold below VOUT;
- a PMOS diode from VB to VOUT in place of the NMOS stack, switched on after reset, which returns the doubler surplus to VOUT once VB is more than about 0.15 V above it;
- the pump's reset pull-up cut to a quarter of its first size (about 10 nA at VB = 0.7 V). At its first size it took the charge that VB needed and held VB near 0.73 V for 150 us at tt; now VB passes 0.7 V at 31 us and VCON follows over a few hundred microseconds, well before por releases at 0.45 V.

The drive chains run on VIN from ring taps, and the ring runs from START during reset, so VB starts without VB.

Still open: at 0.45 V the doublers can lift VB only to about 2 VIN less their losses (0.80 V at tt, 0.76 V at ss, 0 C after 750 us, 0.82 V at ff, 70 C), which is 0.1 V above por's trip. por then takes hundreds of microseconds to release (see the por notes). The clamp at VIN = 1.0 V has not been simulated.

Later revision: the pump now starts at the top, so the doublers also carry VCON up to VB before por lets go. Their capacitors are 20 pF and their last drivers 200/100 um, and the reset pull-up is a short-channel T-switch of about 0.5 uA (startup-budget.md).
