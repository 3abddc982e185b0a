* Doubler core: five stages on stacked rings, VB rail, clip biases
.subckt core VIN VOUT VSS VB VCON HOLD RST_N TAPA TAPB

* RINGS
xs0 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l4 h4 d4 l0 h0 d0 stage
xs1 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l0 h0 d0 l1 h1 d1 stage
xs2 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l1 h1 d1 l2 h2 d2 stage
xs3 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l2 h2 d2 l3 h3 d3 stage
xs4 VIN VOUT VSS VB VCON start vclipn vclipp clipsrc l3 h3 d3 l4 h4 d4 stage

* START
* RST_N inverted on VIN, so it is defined while VB is still rising. por waits for VCON to
* reach the top, so the ring never needs START after release. A VCON input used to hold it
* up while VCON was low, but at ff, 70 C, VIN = 1.0 V that kept START high below
* VCON = 0.33 V, inside the regulating range.
xpst start RST_N VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnst start RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
* needs no VB to start. Each capacitor is 20 pF because in reset the rail also lifts VCON
* (18 pF) to the top before por lets go; with 5 pF, VB sagged to 0.6 V while VCON charged and
* por released at 139 us at tt, 0.45 V. The first inverter stays small, as it loads the ring.
* The stage 3 doubler runs only in reset, where VCON needs its charge: a NAND with START
* parks its plates after release. With both 20 pF doublers running, efficiency at tt fell
* from 69.9% to 67.2% and idle power rose from 5.5 to 9.0 nW. Its stacked NMOS are twice the
* inverter's width.
xpv1 n1 l3 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpv1s n1 start VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnv1 n1 l3 nv1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnv1s nv1 start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpv2 n2 n1 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnv2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpv3 va n2 VIN VIN sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xnv3 va n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xpv4 n3 n2 VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnv4 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpv5 vbb n3 VIN VIN sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xnv5 vbb n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* 20 pF each, so two doublers lift VB and VCON past the por trip within a few ring periods
xcva na va sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
xcvb nb vbb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
* cross-coupled doubler: lvt NMOS refill from VIN, PMOS deliver to VB; the PMOS are wide,
* because their drive is only VIN (0.45 V at start-up) and each must move 20 pF within half
* a period
xnva na nb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnvb nb na VIN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpva VB nb na VB sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xpvb VB na nb VB sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58

* second doubler, same sizes, from stage 1; it keeps running after release
xpw1 m1 l1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw1 m1 l1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw2 m2 m1 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnw2 m2 m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw3 wa m2 VIN VIN sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xnw3 wa m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xpw4 m3 m2 VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnw4 m3 m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpw5 wb m3 VIN VIN sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xnw5 wb m3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xcwa ma wa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
xcwb mb wb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
xnwa ma mb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnwb mb ma VIN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpwa VB mb ma VB sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xpwb VB ma mb VB sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58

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
* about 0.1 V below VIN at ss, 0 C once VB is up. It conducts both ways and holds VOUT near
* VIN for the whole reset. A NOR with VOUT used to open it once VOUT passed VB/2, but at
* 0.45 V that held it open from the start, and VOUT fell to 0.19 V at tt before release.
xpbg bypass RST_N VB VB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbg bypass RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbp VOUT bypass VIN VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=304.64 ps=304.64

* HOLD
xphi holdn HOLD VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnhi holdn HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLIP BIASES
* charge clips see VCON itself, so they scale with the ring's own leak. During reset they
* are lifted to VB, because VCON may still be near 0 V. After release vclipn is VCON, so the
* lift is a T-switch, as the pump's reset pull-up: its middle node is pulled to VSS, and the
* PMOS on VCON then has its gate a volt above its source. By a DC run of these devices at ff,
* 70 C, VB 1.1 V, VCON 0.36 V, the pair alone puts 186 pA into VCON (10 mV/ms on 18 pF),
* and the T-switch 0.08 pA.
xnpn vclipn RST_N VCON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprc1 vclipr RST_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprc2 vclipn RST_N vclipr VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnrcl vclipr RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
cwva va VSS 200f
cwvbb vbb VSS 200f
cwn1 n1 VSS 1f
cwnv1 nv1 VSS 0.5f
cwn2 n2 VSS 2f
cwn3 n3 VSS 2f
cwna na VSS 2f
cwnb nb VSS 2f
cwvb VB VSS 20f
cwm1 m1 VSS 1f
cwm2 m2 VSS 2f
cwm3 m3 VSS 2f
cwwa wa VSS 200f
cwwb wb VSS 200f
cwma ma VSS 2f
cwmb mb VSS 2f
cwbypass bypass VSS 30f
cwspill spill VSS 1f
cwtapa TAPA VSS 5f
cwtapb TAPB VSS 5f
cwholdn holdn VSS 1f
cwstart start VSS 5f
cwclipsrc clipsrc VSS 10f
cwvclipr vclipr VSS 0.5f
.ends core
