* One converter stage: delay element, buffers, VB-domain drive, power stage, flying capacitor
.subckt stage VIN VOUT VSS VB VCON START VCLIPN VCLIPP CLIPSRC LIN HIN DLIN LOUT HOUT DLOUT

xdelay VIN VOUT VSS VCON START LIN HIN DLIN la lab ha hab delay

* RING BUFFERS
* next stage's enable and reset plus the shifter input
xpbl LOUT lab VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbl LOUT lab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbh HOUT hab VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbh HOUT hab VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* top buffer output follows LOUT through its own coupling capacitor
xcch HOUT LOUT sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* LEVEL SHIFT TO VB
xpbk loutb LOUT VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbk loutb LOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bottom ring pulls down, top ring starves the pull-up of the side being pulled down
xnsa ch LOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsb DLOUT lab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick capacitors start each rising side from a bottom-ring edge that comes after the
* opposite pull-down has let go, because at ss, 0 C the
* pull-ups see only VB - VIN
xcka ch loutb sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xckb DLOUT LOUT sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* loads weak enough for the lvt inputs to win at 0.45 V
xpsa1 sa HOUT VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpsa2 ch DLOUT sa VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpsb1 sb hab VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpsb2 DLOUT ch sb VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SWITCH DRIVERS
* chd is high in the charge phase; it drives S1, S3 and one bootstrap capacitor
* first inverter trips low (about 0.3 V), inside the kick that ch gets from loutb
xpd1 chb ch VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd1 chb ch VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 chd chb VB VB sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd2 chd chb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BOOTSTRAP
* cross-coupled pair keeps g and gb at VIN when low; each capacitor lifts its node by about 0.85 VB.
* The lifts come from a NOR pair on chd and chb, so g and gb are never high together: with one
* inverter between them the restore pair bled the lift into VIN and S2 starved at ss, 0 C
xcbg g liftg sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcbgb gb liftgb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* series PMOS wide enough to swing 135 fF within a few us at VB = 0.75 V
xplg1 lgm chd VB VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplg2 liftg liftgb lgm VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlg1 liftg chd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnlg2 liftg liftgb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplb1 lbm chb VB VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplb2 liftgb liftg lbm VB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlb1 liftgb chb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnlb2 liftgb liftg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb1 g gb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 gb g VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* S2 gate must fall to VSS, not VIN, because the bottom plate is at VSS while S2 is off;
* the pull-up well sits on g, its own source
xpg2 g2 chd g g sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng2 g2 chd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER STAGE
* S1 (lvt: VB is only about 0.75 V at ss, 0 C) and the charge clip, which sits at VCON
xns1 bp chd nc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclip nc VCLIPN CLIPSRC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=34.32 ps=34.32
* S2 and S4, lvt with bootstrapped gates; 4 um carry the delivery current at 0.7 V of drive
xns2 VIN g2 bp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 VIN gb tp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S3 and the delivery clip; wells on VB, which stays above the top plate
xps3 nd chd tp VB sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xpclip VOUT VCLIPP nd VB sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* FLYING CAPACITOR
* 48 x 5 pF = 240 pF, from the measured edge delay at ss, 0 C, 0.45 V; bottom plate on the bottom ring
xcs tp bp sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=48 m=48

* WIRE LOAD
* bottom-plate parasitic estimated at 1% of the flying capacitor
cwbp bp VSS 2.4p
cwtp tp VSS 50f
cwlout LOUT VSS 2f
cwhout HOUT VSS 2f
cwch ch VSS 0.5f
cwloutb loutb VSS 0.5f
cwdl DLOUT VSS 0.5f
cwsa sa VSS 0.2f
cwsb sb VSS 0.2f
cwchb chb VSS 1f
cwchd chd VSS 3f
cwg g VSS 0.5f
cwliftg liftg VSS 1f
cwlgm lgm VSS 0.3f
cwliftgb liftgb VSS 1f
cwlbm lbm VSS 0.3f
cwgb gb VSS 1f
cwg2 g2 VSS 1f
cwnc nc VSS 1f
cwnd nd VSS 1f
.ends stage
