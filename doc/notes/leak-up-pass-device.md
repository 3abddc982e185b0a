# Delay element leaked up through a source follower

Cause: the first delay element isolated LA low and leaked it up through an NMOS pass device from VIN with its gate at VCON. The source of that device is LA itself, so its gate drive fell as LA rose and the leak died out exponentially before LA reached the trip point. At tt with VCON = 0.45 V one edge took over 30 us and the ring barely ran.

Fix: the element now resets LA high through a PMOS while its input is low and leaks it down through the pass device, whose source sits at VSS through the enable NMOS. VCON alone sets the gate drive and LA falls in a straight ramp.
