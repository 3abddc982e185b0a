* Switched MIM divider: VDIV - VIN has the sign of VOUT/VIN - (1 + (10 + TRIM)/19)
.subckt divider VIN VOUT VSS VB PH_R PH_C VDIV TRIM0 TRIM1 TRIM2

* C1, 19 UNITS
* Unit is 3 x 3 um, 19.8 fF. Top plates go to VDIV, which keeps the substrate parasitic off it.
XCT1 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT2 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT3 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT4 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT5 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT6 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT7 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT8 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT9 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT10 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT11 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT12 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT13 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT14 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT15 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT16 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT17 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT18 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCT19 VDIV TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* C2, 10 FIXED UNITS
XCB1 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB3 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB4 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB5 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB6 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB10 VDIV BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* C2, TRIM UNITS (1, 2, 4)
XCB0_1 VDIV BIT0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB1_1 VDIV BIT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB1_2 VDIV BIT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2_1 VDIV BIT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2_2 VDIV BIT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2_3 VDIV BIT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2_4 VDIV BIT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* LOCAL PHASE BUFFERS
* Minimum width, L = 0.5 because one device of each pair always sits off across VB.
XIRN PH_R_N PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRP PH_R_N PH_R VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XILN PH_R_LATE PH_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XILP PH_R_LATE PH_R_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICN PH_C_N PH_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICP PH_C_N PH_C VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET SWITCHES TO VIN
* The gate drive is VB - VIN, about VIN, so these run in weak inversion at ss 0 C. lvt at L = 0.5
* gives the most current per gate area there. PMOS with the body at VB barely conduct near VIN and
* are only used to pull TOP down from VOUT.
* VDIV is released on PH_R itself and the plates on PH_R_LATE, two inverters later, so the charge
* injected by the plate switches lands on plates that are driven again before the decision.
XSM VDIV PH_R VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; settles VDIV to 0.1 mV within 25 us at ss
XSMD VDIV PH_R_N VDIV VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half-size dummy, takes back the charge XSM injects
XST TOP PH_R_LATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 19 units, within 1 mV of VIN 10 us into PH_R at ss
XSTP TOP PH_R_N VIN VB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast first part of the VOUT to VIN step
XSB BOTTOM PH_R_LATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 10 units
XS0 BIT0 PH_R_LATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; up to 4 units
XS1 BIT1 PH_R_LATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; up to 4 units
XS2 BIT2 PH_R_LATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; up to 4 units

* COMPARE SWITCHES
* Far above settling needs: TOP and BOTTOM must look stiff to the comparator kickback, which
* lasts a few ns, or VDIV loses most of its capacitance at that moment.
XSO TOP PH_C_N VOUT VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 6 kOhm at tt
XSD BOTTOM PH_C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; full VB gate drive

* TRIM PULL-DOWNS
* TRIMk high (VIN..VOUT) lets PH_C pull its group down. The enable device is lvt with L = 1
* because its gate may only reach VIN.
XSD0 BIT0 PH_C BIT0_LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XSE0 BIT0_LOW TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum width
XSD1 BIT1 PH_C BIT1_LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XSE1 BIT1_LOW TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum width
XSD2 BIT2 PH_C BIT2_LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XSE2 BIT2_LOW TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum width

* TRIM HOLDS
* A group that is not selected keeps its bottom plate at VIN in both phases, so it only adds
* capacitance on VDIV. The PMOS turns off once TRIMk reaches VIN. Minimum length so that it puts
* the plate back within about 0.1 us at tt after PH_R_LATE falls. When TRIMk sits exactly at VIN
* it leaks about 40 pA at ff 70 C.
XH0 BIT0 TRIM0 VIN VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1 BIT1 TRIM1 VIN VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 BIT2 TRIM2 VIN VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* TOP and BOTTOM include the M3 bottom-plate parasitic of their units.
CW_VDIV VDIV VSS 5f
CW_TOP TOP VSS 10f
CW_BOTTOM BOTTOM VSS 6f
CW_BIT0 BIT0 VSS 1f
CW_BIT1 BIT1 VSS 1.5f
CW_BIT2 BIT2 VSS 2.5f
CW_BIT0_LOW BIT0_LOW VSS 0.5f
CW_BIT1_LOW BIT1_LOW VSS 0.5f
CW_BIT2_LOW BIT2_LOW VSS 0.5f
CW_PH_R_N PH_R_N VSS 1f
CW_PH_R_LATE PH_R_LATE VSS 1.5f
CW_PH_C_N PH_C_N VSS 1f
.ends divider
