# Hold release stepped VCON down

Cause: HOLD grounded the charge clips' common gate node and reconnected it to VCON on release. The five clip gates hold about 0.36 pF against 18 pF on VCON, so every release pulled VCON down by 4 to 8 mV, about 15 to 30 pump steps.

Fix: HOLD now opens a common source switch under the five charge clips, and the gate node stays on VCON, so a release leaves VCON alone.
