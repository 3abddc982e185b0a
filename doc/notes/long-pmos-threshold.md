# Long PMOS devices nearly off

Cause: the delivery-clip mirror diode was a pfet_01v8 with W = 0.42 and L = 2. In these models |Vth| of the pfet rises steeply with length: at tt and VSG = 0.6 V, W = 1 carries 567 nA at L = 0.15 and 0.8 nA at L = 0.5. The diode could not carry its replica current, VCLIPP fell to 0.16 V and the delivery clips were fully on.

Fix: every PMOS that must conduct uses L = 0.15. Longer PMOS are kept only where a device must stay off.
