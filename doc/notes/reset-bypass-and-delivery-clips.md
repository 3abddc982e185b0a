# VOUT fell while the flying capacitors filled

Cause: during reset the delivery clips were pulled fully on, so a flying capacitor that had not finished its first charge was lifted below VOUT and S3 drew VOUT down into it. With nothing else feeding VOUT, the storage capacitor also carried the 1 uA load alone (10 mV/us). At tt, 0.45 V VOUT fell to 0.15 V.

Fix:
- a 150 um lvt bypass from VIN to VOUT, gated from VB while RST_N is low and at VSS after release;
- the delivery clips are shut (VCLIPP at VOUT) while RST_N is low, and fully on only after release while START is still high;
- the spill device from VB to VOUT is switched off in reset, so it does not drain the doublers.

At tt, 0.45 V VOUT still dips to about 0.24 V at 25 us, because the bypass gate is only as high as VB, which is 0.6 V at that time.
