* Doubler core: five stages on stacked rings, VB rail, clip biases
.subckt core VIN VOUT VSS VB VCON HOLD RST_N TAPA TAPB

* RINGS
xs0 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l4 h4 d4 l0 h0 d0 stage
xs1 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l0 h0 d0 l1 h1 d1 stage
xs2 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l1 h1 d1 l2 h2 d2 stage
xs3 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l2 h2 d2 l3 h3 d3 stage
xs4 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l3 h3 d3 l4 h4 d4 stage

* START
* NAND of RST_N and VCON on VIN, so it is defined while VB is still rising. The VCON input
* keeps the ring alive if por lets go before the pump has lifted VCON; its weak long PMOS
* loses to the lvt NMOS once VCON is above about 0.2 V, below the pump's floor
xpst start RST_N VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpsv start VCON VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnst start RST_N nstart VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnsv nstart VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAP BUFFERS
* keep the ctrl input off the ring nodes
xpta TAPA l0b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnta TAPA l0b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpta0 l0b l0 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnta0 l0b l0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb TAPB l2b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntb TAPB l2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb0 l2b l2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntb0 l2b l2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VB RAIL
* complementary drive for the two VB flying capacitors, from stage 3; the last inverters
* must swing 2 pF within a quarter of the 90 us ring period at ss, 0 C, 0.45 V
xpv1 n1 l3 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnv1 n1 l3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpv2 n2 n1 VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xnv2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpv3 va n2 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnv3 va n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpv4 n3 n2 VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xnv4 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpv5 vbb n3 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnv5 vbb n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 2 pF each: about three times the charge VB hands out per ring period
xcva na va sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
xcvb nb vbb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
* cross-coupled doubler: lvt NMOS refill from VIN, PMOS deliver to VB; wide, because at
* ss, 0 C their drive is only VIN = 0.45 V and each must move 2 pF within half a period
xnva na nb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnvb nb na VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xpva VB nb na VB sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpvb VB na nb VB sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
* reservoir, small enough to charge within the start-up time at ss
xcvr VB VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
* clamp: five diode-connected NMOS, about 1.9 V at tt
xnk1 VB VB k1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk2 k1 k1 k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk3 k2 k2 k3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk4 k3 k3 k4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk5 k4 k4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD
xphi holdn HOLD VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnhi holdn HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLIP BIASES
* charge clips see VCON itself, so they scale with the ring's own leak. During reset they
* are lifted to VB, because VCON may still be near 0 V; the stacked PMOS keeps its off
* leakage into VCON small at ff, 70 C
xnpn vclipn RST_N VCON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprc1 vclipr RST_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprc2 vclipn RST_N vclipr VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* HOLD opens the common source of the charge clips, which leaves VCON undisturbed
xnhs clipsrc holdn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrc vclipp start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* delivery clips: VOUT-referred PMOS mirror fed by a VCON replica at about 1% of the clip current
xnrp rp VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnrep vclipp holdn rp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdp vclipp vclipp VOUT VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphp vclipp holdn VOUT VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cwl0 l0 VSS 3f
cwl1 l1 VSS 3f
cwl2 l2 VSS 3f
cwl3 l3 VSS 3f
cwl4 l4 VSS 3f
cwh0 h0 VSS 3f
cwh1 h1 VSS 3f
cwh2 h2 VSS 3f
cwh3 h3 VSS 3f
cwh4 h4 VSS 3f
cwd0 d0 VSS 2f
cwd1 d1 VSS 2f
cwd2 d2 VSS 2f
cwd3 d3 VSS 2f
cwd4 d4 VSS 2f
cwvclipn vclipn VSS 20f
cwvclipp vclipp VSS 20f
cwva va VSS 20f
cwvbb vbb VSS 20f
cwn1 n1 VSS 1f
cwn2 n2 VSS 2f
cwn3 n3 VSS 2f
cwna na VSS 2f
cwnb nb VSS 2f
cwvb VB VSS 20f
cwtapa TAPA VSS 5f
cwtapb TAPB VSS 5f
cwholdn holdn VSS 1f
cwstart start VSS 5f
cwnstart nstart VSS 0.5f
cwclipsrc clipsrc VSS 10f
cwvclipr vclipr VSS 0.5f
.ends core
