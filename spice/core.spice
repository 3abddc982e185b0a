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
* two complementary doublers, on stages 3 and 1, so VB gets a packet every half of a stage
* delay; their drive chains are on VIN and the ring runs from START in reset, so the rail
* needs no VB to start. The last inverters must swing 5 pF within a quarter of the 90 us
* ring period at ss, 0 C, 0.45 V
xpv1 n1 l3 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnv1 n1 l3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpv2 n2 n1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnv2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpv3 va n2 VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=102.32 ps=102.32
xnv3 va n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=51.16 ps=51.16
xpv4 n3 n2 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnv4 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpv5 vbb n3 VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=102.32 ps=102.32
xnv5 vbb n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=51.16 ps=51.16
* 5 pF each, so two doublers lift VB and VCON past the por trip within a few ring periods
xcva na va sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xcvb nb vbb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
* cross-coupled doubler: lvt NMOS refill from VIN, PMOS deliver to VB; the PMOS are wide,
* because their drive is only VIN (0.45 V at start-up) and each must move 5 pF within half
* a period
xnva na nb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnvb nb na VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpva VB nb na VB sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16
xpvb VB na nb VB sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16

* second doubler, same sizes, from stage 1
xpw1 m1 l1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw1 m1 l1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw2 m2 m1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw2 m2 m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpw3 wa m2 VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=102.32 ps=102.32
xnw3 wa m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=51.16 ps=51.16
xpw4 m3 m2 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw4 m3 m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpw5 wb m3 VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=102.32 ps=102.32
xnw5 wb m3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=51.16 ps=51.16
xcwa ma wa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xcwb mb wb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xnwa ma mb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnwb mb ma VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpwa VB mb ma VB sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16
xpwb VB ma mb VB sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16

* reservoir, small enough to charge within the start-up time at ss
xcvr VB VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1

* VB AGAINST VOUT
* VB follows VOUT when the doublers fall behind, and spills into VOUT when it rises more
* than about 0.15 V above it. The spill keeps VB below 1.9 V at VIN = 1.0 V and returns
* the doubler charge to the output instead of burning it in a shunt.
xpvo VB VB VOUT VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the spill is open only after release, because in reset VOUT sits near VIN and the spill
* would drain the doublers while they lift VB and VCON
xpvs spill VOUT VB VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvg VOUT bypass spill VB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET BYPASS
* VIN feeds VOUT through an lvt NMOS gated from VB while in reset, so the storage does not
* carry the load alone while the flying capacitors fill. 150 um carries 1 uA with VOUT
* about 0.1 V below VIN at ss, 0 C. The gate driver is a NOR of RST_N and VOUT whose long
* NMOS trips near VB/2 (about 0.4 V at VB = 0.8 V), so the bypass opens once deliveries
* lift VOUT, instead of returning several microamperes from VOUT to VIN at tt and ff while
* por is still in reset.
xpbg bypass_pull RST_N VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbv bypass VOUT bypass_pull VB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbg bypass RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbv bypass VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbp VOUT bypass VIN VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=304.64 ps=304.64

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
* delivery clips fully on while START is high, because VCON may still be near 0 V; the
* reset bypass feeds VOUT while empty flying capacitors draw on it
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
cwm1 m1 VSS 1f
cwm2 m2 VSS 2f
cwm3 m3 VSS 2f
cwwa wa VSS 20f
cwwb wb VSS 20f
cwma ma VSS 2f
cwmb mb VSS 2f
cwbypass bypass VSS 30f
cwspill spill VSS 1f
cwbypass_pull bypass_pull VSS 0.5f
cwtapa TAPA VSS 5f
cwtapb TAPB VSS 5f
cwholdn holdn VSS 1f
cwstart start VSS 5f
cwnstart nstart VSS 0.5f
cwclipsrc clipsrc VSS 10f
cwvclipr vclipr VSS 0.5f
.ends core
