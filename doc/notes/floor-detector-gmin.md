# Floor flag stuck high under the default gmin

Cause: the pump's floor detector compares a stack on VCON with an 8 pA reference taken from nfet off-leakage. ngspice's default gmin of 1 pS puts comparable currents across every junction, so in the whole-circuit bench FLOOR read high at VCON = 0.41 V. ctrl then held every stage idle after each 'high' decision and VOUT fell at 10 mV/us until the next 'low'.

Fix: the sign-off configuration sets gmin = 1e-15 S for every simulation, as the block bench did. With it the flag trips at VCON = 0.29 V at tt. A detector biased at pA is still fragile; a nA bias taken from the ring itself would not depend on the simulator setting.
