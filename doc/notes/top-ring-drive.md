# Top ring too weak to follow the bottom ring

Cause: the top ring's inverters run on VOUT - VIN, 0.44 V at tt and 0.33 V at ss. With only C_C from LA to HA, the top buffer outputs crawled (5 us ramps at tt), the top reset held HA against LA, and the bottom ring's duty cycle and period were set by the top ring's lag.

Fix: every top node now has its own coupling capacitor to its bottom twin (HA to LA, HAB to LAB, HOUT to LOUT), and the top devices are minimum size, so they only restore levels. The top ring then follows the bottom ring within a few ns at tt.
