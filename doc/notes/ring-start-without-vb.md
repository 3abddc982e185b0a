# Ring cannot start before VB exists

Cause: during reset the pump ties VCON to VB, but VB comes from a flying capacitor that the ring itself drives. At power-up VB and VCON are 0 V, the pass devices are off, and at ss the ring sat still for hundreds of microseconds on leakage alone.

Fix: an inverter on VIN turns RST_N into START, which drives a minimum lvt leak in parallel with each pass device. While RST_N is low (VB below the por threshold, or not up yet) the ring runs from VIN alone; when por releases, START falls and VCON takes over.
