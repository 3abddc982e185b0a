* Coupled leakage delay element: bottom half VSS..VIN, top half VIN..VOUT
.subckt delay VIN VOUT VSS VCON START LIN HIN RSTB LA LAB HA HAB

* BOTTOM ELEMENT
* reset high while LIN is low. At ff, 70 C a reset PMOS gated by LIN alone leaks 2.6 nA, more
* than the pass device carries at the operating VCON, and the ring stalled. The device next to
* VIN takes the previous stage's VB-level twin of LIN, so it sits VIN beyond cut-off while the
* pass device leaks. The LIN device keeps the ring running before VB exists (RSTB then stays
* low). Both are narrow: wider ones slowed the ring at ss, 0 C through their capacitance
xprsb rs RSTB VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xprst LA LIN rs VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* enable: the leak path conducts only while LIN is high, so it never fights the reset
xnen yb LIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device: source near VSS, so VCON alone sets the leak; long standard-Vt, so that a
* 20-30 us ring needs a VCON at which the lvt clips carry about 1 uA (ratio about 1400)
xnpass LA VCON yb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* start-up leak: reset runs the ring from VIN alone, before VB and VCON exist
xnst LA START yb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback pull-down, snaps LA once LAB starts to rise
xnfb LA LAB yb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* first inverter, sized with xprst for the 0.45 V slow corner
xpi1 LAB LA VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni1 LAB LA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COUPLING
* the top supply is only 0.33 V at ss, too little to keep time, so each top node is
* driven from its bottom twin and the top devices only restore levels
xcc HA LA sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xccb HAB LAB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* TOP ELEMENT
* same topology between VIN and VOUT, minimum size, with no leak of its own
xprstt HA HIN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnent yt HIN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnfbt HA HAB yt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1t HAB HA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni1t HAB HA VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cwyb yb VSS 0.3f
cwrs rs VSS 0.5f
cwla LA VSS 0.5f
cwlab LAB VSS 0.5f
cwyt yt VSS 0.3f
cwha HA VSS 0.5f
cwhab HAB VSS 0.5f
.ends delay
