.subckt ctrl VIN VB VSS TAPA TAPB DECP DECN FLOOR RST_N PH_R PH_C CLK UP DN SLEW HOLD
* Logic runs on VB. PMOS are L = 0.35 unless noted: at ff, 70 C an L = 0.15 PMOS leaks about 2 nA
* against 3 pA at L = 0.35. Every stored bit is a cross-coupled pair written through NMOS stacks,
* so no node is held by charge. Latch nodes drive only their own buffers: a write stack or a
* decoder gate on a latch node coupled enough charge at tt to flip it. Each pair is slightly unbalanced: a balanced pair that
* started at its metastable point stayed there at ff, 70 C, because both write stacks pulled it equally.
* The taps step through four states in Gray order each ring period, (A,B) = 10, 11, 01, 00,
* because stage 2 follows stage 0 by two stage delays. Each state is at least a fifth of a
* period long, and every latch is written in a state at least one state away from the one in
* which its data change. The decision latch is the exception: DECP and DECN change at both CLK
* edges within state 11, so CLK follows the decision write window through two inverters.

* TAPA LEVEL SHIFTER
* VIN inverter: only an L = 0.15 PMOS pulls up in time from 0.45 V; lvt L = 0.5 inputs beat
* L = 0.15 (halo) by about 18x at 0.45 V. Each load has a series PMOS gated from its own side's
* input, so the side being pulled down sees only VB - VIN of pull-up drive
Xtap_a_inv_p tap_a_in_n TAPA VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_inv_n tap_a_in_n TAPA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_pull_n tap_a_n TAPA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_pull tap_a tap_a_in_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_limit_n tap_a_n_limit TAPA VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_load_n tap_a_n tap_a tap_a_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_limit tap_a_limit tap_a_in_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_a_load tap_a tap_a_n tap_a_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAPB LEVEL SHIFTER
Xtap_b_inv_p tap_b_in_n TAPB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_inv_n tap_b_in_n TAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_pull_n tap_b_n TAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_pull tap_b tap_b_in_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_limit_n tap_b_n_limit TAPB VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_load_n tap_b_n tap_b tap_b_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_limit tap_b_limit tap_b_in_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap_b_load tap_b tap_b_n tap_b_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
Xrst_p rst RST_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_n rst RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIVIDE BY TWO
* master takes the inverse of phase in state 11, phase takes the master in state 00, so phase
* changes two states away from CLK (11 with phase low), which it gates
Xmaster_keep_p master master_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_keep_n master master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_n_keep_p master_n master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_n_keep_n master_n master VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stronger than its twin, so the pair leaves a balanced start
Xmaster_clr_0 master tap_a master_clr_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_clr_1 master_clr_s1 tap_b master_clr_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_clr_2 master_clr_s2 phase_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_set_0 master_n tap_a master_set_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_set_1 master_set_s1 tap_b master_set_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_set_2 master_set_s2 phase_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_buf_p master_b master_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_buf_n master_b master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_n_buf_p master_nb master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_n_buf_n master_nb master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_cap master VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xmaster_n_cap master_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xphase_keep_p phase phase_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_keep_n phase phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_n_keep_p phase_n phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_n_keep_n phase_n phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stronger than its twin, so the pair leaves a balanced start
Xphase_set_0 phase_n tap_a_n phase_set_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_set_1 phase_set_s1 tap_b_n phase_set_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_set_2 phase_set_s2 master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_clr_0 phase tap_a_n phase_clr_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_clr_1 phase_clr_s1 tap_b_n phase_clr_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_clr_2 phase_clr_s2 master_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_cap phase VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xphase_n_cap phase_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

Xphase_buf_p phase_b phase_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_buf_n phase_b phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_n_buf_p phase_nb phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_n_buf_n phase_nb phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASES
* PH_R is state 10 with phase high: it rises on the rising TAPA edge and falls on the rising
* TAPB edge (the first sampling instant) a fifth of a period later. PH_C is phase low; it
* rises in state 00, two states after PH_R fell, and falls in the next 00, the state before
* PH_R rises. A PH_R decoded in 01 ended as 00 began, where phase changes, and glitched.
Xph_r_p0 ph_r_p1 phase_nb VB VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xph_r_p1 ph_r_p2 tap_b ph_r_p1 VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xph_r_p2 PH_R tap_a_n ph_r_p2 VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xph_r_n0 PH_R phase_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xph_r_n1 PH_R tap_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xph_r_n2 PH_R tap_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xph_c_p PH_C phase_b VB VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xph_c_n PH_C phase_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR CLOCK
* sample is state 11 with phase low: it rises on the rising TAPB edge (the decision instant) and
* falls on the falling TAPA edge, a state before phase rises and PH_C falls. CLK is sample
* through two inverters, so the decision write closes before the comparator starts its precharge.
Xsample_p0 sample_p1 phase_b VB VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsample_p1 sample_p2 tap_a_n sample_p1 VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsample_p2 sample tap_b_n sample_p2 VB sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsample_n0 sample phase_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsample_n1 sample tap_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsample_n2 sample tap_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up: sample_n, and so the fall of CLK, waits until sample is near VSS and both write
* stacks are off. With L = 0.35 it switched with sample still at 0.5 V at ss, 0 C.
Xsample_inv_p sample_n sample VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsample_inv_n sample_n sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one 0.42 PMOS, as strong as the three 1.26 in series that drove CLK before, to keep the
* comparator's clock edges and its tail current during the edges as they were
Xclk_p CLK sample_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_n CLK sample_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION
* set by DECP ('high') or DECN ('low') while sample is high, kept for a whole comparator period.
* The comparator's outputs can flip for a nanosecond or two as CLK falls and it precharges,
* so each write stack has a device gated by sample at its latch end, which is off before CLK
* falls. Inputs lvt L = 0.5, as DECP and DECN may only reach VOUT = VIN at start-up; each load
* has a series PMOS gated by the input that pulls its side down, as in the tap shifters
Xdecision_limit decision_limit DECN VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_load decision decision_n decision_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_keep_n decision decision_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_limit decision_n_limit DECP VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_load decision_n decision decision_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_keep_n decision_n decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stronger than its twin, so the pair leaves a balanced start
Xdecp_gate decision_n sample decp_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the input, so the write is not slowed
Xdecp_lock decp_s1 done_nb decp_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open until the answer is locked
Xdecp_in decp_s2 DECP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecn_gate decision sample decn_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecn_lock decn_s1 done_nb decn_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecn_in decn_s2 DECN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrst_in decision rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset reads as 'low': pump up, no hold
* About 14 fF on each latch node, as on master, phase and previous. With wire load only, a
* 'high' was lost at a later tap edge before its pulse wherever the transient was stopped and
* resumed there, and phase or previous flipped in the middle of a state now and then.
Xdecision_cap decision VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdecision_n_cap decision_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* buffered for the same reason as phase
Xdecision_buf_p decision_b decision_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_buf_n decision_b decision_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_buf_p decision_nb decision VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_buf_n decision_nb decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION LOCK
* done is set once the decision latch agrees with the comparator within the sample state, and
* cleared in the copy state and in reset. The write stacks need done low, so a swing of DECP or
* DECN later in the same sample state, such as a comparator latch reversed on a ring edge, is
* not written. The set is slow on purpose: a long device into about 0.3 pF takes some 0.1 us at
* tt, many times the write, so the lock cannot close in the same time step as the write it
* follows. It reads the decision from the far side of the pair, which moves only once the
* pair has flipped.
Xdone_keep_p done done_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_keep_n done done_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdone_n_keep_p done_n done VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the slow set can pull done_n down
Xdone_n_keep_n done_n done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_clr done copy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_n_clr done_n copy_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the weak keeper alone would take microseconds
Xdone_rst done rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open after reset, for the first decision
Xdone_n_rst done_n RST_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_inv_p copy_n copy VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_inv_n copy_n copy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_setp_0 done_n sample done_setp_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the lock's pace
Xdone_setp_1 done_setp_s1 decision_far done_setp_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_setp_2 done_setp_s2 DECP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_setn_0 done_n sample done_setn_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_setn_1 done_setn_s1 decision_n_far done_setn_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_setn_2 done_setn_s2 DECN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_far_p decision_far decision_nb VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_far_n decision_far decision_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_far_p decision_n_far decision_b VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_n_far_n decision_n_far decision_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_cap done VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdone_n_cap done_n VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, the lock's pace
Xdone_n_buf_p done_nb done VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_n_buf_n done_nb done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PUMP PULSES
* in PH_R, a ring period after the decision
Xph_r_inv_p ph_r_n PH_R VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xph_r_inv_n ph_r_n PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_p0 up_p1 decision_b VB VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_p1 UP ph_r_n up_p1 VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_n0 UP decision_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_n1 UP ph_r_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_p0 dn_p1 decision_nb VB VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_p1 DN ph_r_n dn_p1 VB sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_n0 DN decision_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_n1 DN ph_r_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLEW
* previous decision copied in state 11 with phase high, as the pulses end; SLEW is high while
* the last two decisions agree
Xcopy_p0 copy_p1 tap_a_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_p1 copy_p2 tap_b_n copy_p1 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_p2 copy phase_nb copy_p2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_n0 copy tap_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_n1 copy tap_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcopy_n2 copy phase_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_keep_p previous previous_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_keep_n previous previous_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_n_keep_p previous_n previous VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_n_keep_n previous_n previous VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stronger than its twin, so the pair leaves a balanced start
Xprevious_set_0 previous_n copy previous_set_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_set_1 previous_set_s1 decision_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_clr_0 previous copy previous_clr_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_clr_1 previous_clr_s1 decision_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_buf_p previous_b previous_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_buf_n previous_b previous_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_n_buf_p previous_nb previous VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_n_buf_n previous_nb previous VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprevious_cap previous VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xprevious_n_cap previous_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xagree_n0a slew_n decision_b agree_s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_n0b agree_s0 previous_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_n1a slew_n decision_nb agree_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_n1b agree_s1 previous_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_p0a agree_m decision_b VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_p0b agree_m previous_b VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_p1a slew_n decision_nb agree_m VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xagree_p1b slew_n previous_nb agree_m VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslew_p SLEW slew_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslew_n SLEW slew_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD
* the last decision was 'high' and VCON sits at its floor; a 'low' or FLOOR falling releases it
Xhold_nand_p0 hold_n decision_b VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nand_p1 hold_n FLOOR VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nand_n0 hold_n decision_b hold_nand_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nand_n1 hold_nand_s1 FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_drv_p HOLD hold_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_drv_n HOLD hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
Cw_agree_m agree_m VSS 0.2f
Cw_copy_n copy_n VSS 0.5f
Cw_decision_far decision_far VSS 0.5f
Cw_decision_n_far decision_n_far VSS 0.5f
Cw_decn_s2 decn_s2 VSS 0.2f
Cw_decp_s2 decp_s2 VSS 0.2f
Cw_done done VSS 0.5f
Cw_done_n done_n VSS 0.5f
Cw_done_nb done_nb VSS 0.5f
Cw_done_setn_s1 done_setn_s1 VSS 0.2f
Cw_done_setn_s2 done_setn_s2 VSS 0.2f
Cw_done_setp_s1 done_setp_s1 VSS 0.2f
Cw_done_setp_s2 done_setp_s2 VSS 0.2f
Cw_agree_s0 agree_s0 VSS 0.2f
Cw_agree_s1 agree_s1 VSS 0.2f
Cw_copy copy VSS 0.5f
Cw_copy_p1 copy_p1 VSS 0.2f
Cw_copy_p2 copy_p2 VSS 0.2f
Cw_decision decision VSS 1f
Cw_decision_limit decision_limit VSS 0.2f
Cw_decision_n decision_n VSS 1f
Cw_decision_b decision_b VSS 1f
Cw_decision_nb decision_nb VSS 1f
Cw_phase_b phase_b VSS 1f
Cw_master_b master_b VSS 0.5f
Cw_master_nb master_nb VSS 0.5f
Cw_previous_b previous_b VSS 0.5f
Cw_previous_nb previous_nb VSS 0.5f
Cw_phase_nb phase_nb VSS 1f
Cw_decision_n_limit decision_n_limit VSS 0.2f
Cw_decn_s1 decn_s1 VSS 0.2f
Cw_decp_s1 decp_s1 VSS 0.2f
Cw_dn_p1 dn_p1 VSS 0.2f
Cw_hold_n hold_n VSS 0.5f
Cw_hold_nand_s1 hold_nand_s1 VSS 0.2f
Cw_master master VSS 0.5f
Cw_master_clr_s1 master_clr_s1 VSS 0.2f
Cw_master_clr_s2 master_clr_s2 VSS 0.2f
Cw_master_n master_n VSS 0.5f
Cw_master_set_s1 master_set_s1 VSS 0.2f
Cw_master_set_s2 master_set_s2 VSS 0.2f
Cw_ph_r_n ph_r_n VSS 0.5f
Cw_ph_r_p1 ph_r_p1 VSS 0.2f
Cw_ph_r_p2 ph_r_p2 VSS 0.2f
Cw_phase phase VSS 1f
Cw_phase_clr_s1 phase_clr_s1 VSS 0.2f
Cw_phase_clr_s2 phase_clr_s2 VSS 0.2f
Cw_phase_n phase_n VSS 1f
Cw_phase_set_s1 phase_set_s1 VSS 0.2f
Cw_phase_set_s2 phase_set_s2 VSS 0.2f
Cw_previous previous VSS 0.5f
Cw_previous_clr_s1 previous_clr_s1 VSS 0.2f
Cw_previous_n previous_n VSS 0.5f
Cw_previous_set_s1 previous_set_s1 VSS 0.2f
Cw_rst rst VSS 1f
Cw_sample sample VSS 0.5f
Cw_sample_n sample_n VSS 0.5f
Cw_sample_p1 sample_p1 VSS 0.2f
Cw_sample_p2 sample_p2 VSS 0.2f
Cw_slew_n slew_n VSS 0.5f
Cw_tap_a tap_a VSS 1f
Cw_tap_a_in_n tap_a_in_n VSS 0.5f
Cw_tap_a_limit tap_a_limit VSS 0.2f
Cw_tap_a_n tap_a_n VSS 1f
Cw_tap_a_n_limit tap_a_n_limit VSS 0.2f
Cw_tap_b tap_b VSS 1f
Cw_tap_b_in_n tap_b_in_n VSS 0.5f
Cw_tap_b_limit tap_b_limit VSS 0.2f
Cw_tap_b_n tap_b_n VSS 1f
Cw_tap_b_n_limit tap_b_n_limit VSS 0.2f
Cw_up_p1 up_p1 VSS 0.2f
.ends ctrl
