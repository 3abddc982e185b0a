# VOUT fell while the flying capacitors filled

Cause: at power-up nothing fed VOUT until the flying capacitors had been charged and lifted, so the storage capacitor carried the 1 uA load alone (10 mV/us). Flying capacitors whose first charge was incomplete were lifted below VOUT and drew on it through S3. At tt, 0.45 V VOUT fell to 0.15 V.

Fix: a 150 um lvt bypass from VIN to VOUT. Its gate is at VB while RST_N is low and VCON is still low, and at VSS otherwise.

Shutting the delivery clips during reset was tried as well. It stopped the draw on VOUT, but it also held back every delivery until por released, and at 0.45 V por releases hundreds of microseconds after VB passes its trip. The clips are again fully on while START is high, so the converter delivers during reset and the bypass carries the draw.

The bypass gate is driven by a NOR of RST_N and VOUT, whose long NMOS trips near half of VB. At ff, 70 C, 0.45 V, VB reaches 0.82 V within 40 us, and a bypass still gated at VB returned several microamperes from VOUT to VIN once the first deliveries had lifted VOUT above VIN, while por was still in reset. Gating the bypass off when VCON had followed VB up was tried first. It made the turn-off depend on the pump's reset pull-up, and at ss, 0 C the bypass opened when VCON passed 0.5 V while the core could not yet deliver, so VOUT collapsed to VSS.

The spill device from VB to VOUT is switched with the bypass, so it does not drain the doublers while VOUT is low.
