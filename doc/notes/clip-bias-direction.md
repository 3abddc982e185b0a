# Charge-clip bias with no current source

Cause: the charge clips were mirrored from a diode-connected NMOS that a VCON replica was meant to feed. The replica is an NMOS with its gate at VCON, so it can only sink current, and nothing sourced current into the diode. VCLIPN sat at 0 V, no stage charged its flying capacitor, and the core ran backwards (VOUT to VIN).

Fix: the charge clips take VCON on their gates directly (through a pass switch that HOLD opens and grounds), so each clip is a scaled copy of the pass device. The delivery clips keep the VOUT-referred PMOS mirror, fed by an NMOS replica sinking from the PMOS diode.
