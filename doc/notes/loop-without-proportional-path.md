# Load step leaves a sustained swing

Cause: the clipped core is a current source, so VOUT integrates the current error, and the pump integrates the sign of the comparator into VCON. A sign-driven double integrator has no damping. In the steady bench the 1 to 1.1 to 1 uA step left VOUT/VIN swinging by 45.4% over the last eight comparator periods at ss_cold, against 4% (sign-off run, schematic). At tt it settled to 1.7% in that run; an earlier tt run of the work tree had left 29.9%, and the difference between the two netlists was not traced.

A scratch difference-equation run of the plant, not kept in the project (1% steps, 6 mV of VOUT per 1% held for a comparator period) shows the same: with no proportional term the swing after a 10% step grows to hundreds of millivolts and does not decay, and a proportional kick of about 1% of the load current in the comparator period after each decision brings the dither to about 18 mV peak to peak and lets the step settle.

Fix, not built yet: a proportional path in ctrl and the pump (for example a resistor in series with C_CON, or a clip trim held for one comparator period). It changes ctrl, the pump and the ripple budget, so it is planned as its own piece of work.
