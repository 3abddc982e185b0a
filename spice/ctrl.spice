.subckt ctrl VIN VB VSS TAPA TAPB DECP DECN FLOOR RST_N PH_R PH_C CLK UP DN SLEW HOLD

* Logic gates use W=0.42 nfets at L=0.15 and pfets at L=0.35 unless noted. A pfet at L=0.15
* leaks about 2 nA at ff 70 C against 3 pA at L=0.35, and speed is no concern here.
* Latches are a clocked inverter, a NOR with the reset and a clocked keeper. The store node
* holds the complement of the output and serves as the inverted output.

* TAPA LEVEL SHIFTER
* VIN inverter: only an L=0.15 pfet pulls up in time from 0.45 V (0.8 nA at ss 0 C),
* the nfet is lvt L=0.5 like the input pair
Xtapa_inv_p tapa_n TAPA VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_inv_n tapa_n TAPA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair lvt L=0.5, which at 0.45 V drive beats L=0.15 (halo) by about 18x
Xtapa_in tapa_vb_n TAPA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_in_n tapa_vb tapa_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each load has a series pfet driven from its own side's input, so the side being pulled
* down only sees VB-VIN of pull-up drive (30 pA against 24 nA at ss 0 C).
Xtapa_limit tapa_vb_n_limit TAPA VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_load tapa_vb_n tapa_vb tapa_vb_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_limit_n tapa_vb_limit tapa_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_load_n tapa_vb tapa_vb_n tapa_vb_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAPB LEVEL SHIFTER
* sizes as in the TAPA shifter
Xtapb_inv_p tapb_n TAPB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_inv_n tapb_n TAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_in tapb_vb_n TAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_in_n tapb_vb tapb_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_limit tapb_vb_n_limit TAPB VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_load tapb_vb_n tapb_vb tapb_vb_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_limit_n tapb_vb_limit tapb_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapb_load_n tapb_vb tapb_vb_n tapb_vb_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
Xrst_p rst RST_N VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_n rst RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH WINDOWS
* On each tap edge the shifter side that is pulled down moves first. Windows open on the
* late side and close on the early side, so no two of them are open together.
* first window from TAPA rise to TAPB rise
Xfirst_nand_pa first_n tapa_vb VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_nand_pb first_n tapb_vb_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_nand_na first_n tapa_vb first_nand_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_nand_nb first_nand_stack tapb_vb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_inv_p first first_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_inv_n first first_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_early_p tapa_early tapa_vb_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapa_early_n tapa_early tapa_vb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Third window, once per compare cycle, from CLK fall to TAPA rise. It waits for a delayed
* CLK so that the masters have closed before the slaves open.
Xclk_delay1_p clk_delayed_n CLK VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_delay1_n clk_delayed_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_delay2_p clk_delayed clk_delayed_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_delay2_n clk_delayed clk_delayed_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_pa third_nor_stack1 tapa_early VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_pb third_nor_stack2 clk_delayed third_nor_stack1 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_pc third phase_n third_nor_stack2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_na third tapa_early VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_nb third clk_delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_nor_nc third phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_inv_p third_n third VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthird_inv_n third_n third VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIVIDE BY TWO
* phase toggles in the first window, delayed copies it while TAPA is low
Xphase_in_pd phase_in_pstack delayed_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_in_pe phase_store first_n phase_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_in_ne phase_store first phase_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_in_nd phase_in_nstack delayed_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_nor_pa phase_nor_stack phase_store VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_nor_pb phase rst phase_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_nor_na phase phase_store VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_nor_nb phase rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_keep_pd phase_keep_pstack phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_keep_pe phase_store first phase_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_keep_ne phase_store first_n phase_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_keep_nd phase_keep_nstack phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_inv_p phase_n phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase_inv_n phase_n phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_in_pd delayed_in_pstack phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_in_pe delayed_n tapa_early delayed_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_in_ne delayed_n tapa_vb_n delayed_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_in_nd delayed_in_nstack phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_nor_pa delayed_nor_stack delayed_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_nor_pb delayed rst delayed_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_nor_na delayed delayed_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_nor_nb delayed rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_keep_pd delayed_keep_pstack delayed VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_keep_pe delayed_n tapa_vb_n delayed_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_keep_ne delayed_n tapa_early delayed_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelayed_keep_nd delayed_keep_nstack delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NON-OVERLAP
* Feedback is taken from the output pins, so the gap holds at the loaded outputs.
Xreset_nor_pa reset_nor_stack phase VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_nor_pb reset_int PH_C reset_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_nor_na reset_int phase VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_nor_nb reset_int PH_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_buf_p reset_int_n reset_int VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_buf_n reset_int_n reset_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_out_p PH_R reset_int_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_out_n PH_R reset_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_nor_pa compare_nor_stack phase_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_nor_pb compare_int PH_R compare_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_nor_na compare_int phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_nor_nb compare_int PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_buf_p compare_int_n compare_int VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_buf_n compare_int_n compare_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_out_p PH_C compare_int_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcompare_out_n PH_C compare_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR CLOCK
Xclk_nand_pa clk_n compare_int VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_nand_pb clk_n tapb_vb VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_nand_na clk_n compare_int clk_nand_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_nand_nb clk_nand_stack tapb_vb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_driver_p CLK clk_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_driver_n CLK clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION LATCH
* Cleared in the first window, which ends before CLK rises, and held until the next one.
* inputs lvt L=0.5, as DECP/DECN may only reach VOUT = VIN at start-up
Xdecp_in high_n DECP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecn_in low_n DECN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_in low_n first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_in low_n rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loads limited by series pfets on the comparator outputs, as in the tap shifters
Xdecp_limit high_n_limit DECP VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecp_load high_n low_n high_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecn_limit low_n_limit DECN VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecn_load low_n high_n low_n_limit VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhigh_p high high_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhigh_n high high_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LAST DECISION
Xlast_in_pd last_in_pstack high VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_in_pe last_n third_n last_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_in_ne last_n third last_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_in_nd last_in_nstack high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_nor_pa last_nor_stack last_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_nor_pb last rst last_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_nor_na last last_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_nor_nb last rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_keep_pd last_keep_pstack last VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_keep_pe last_n third last_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_keep_ne last_n third_n last_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_keep_nd last_keep_nstack last VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VALID
* set by the first decision after reset, gates the pulses and the run count
Xvalid_in_pd valid_in_pstack VB VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_in_pe valid_n third_n valid_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_in_ne valid_n third valid_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_in_nd valid_in_nstack VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_nor_pa valid_nor_stack valid_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_nor_pb valid rst valid_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_nor_na valid valid_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_nor_nb valid rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_keep_pd valid_keep_pstack valid VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_keep_pe valid_n third valid_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_keep_ne valid_n third_n valid_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvalid_keep_nd valid_keep_nstack valid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN COUNT
* Counts repeated decisions up to 3, SLEW is asserted at 3 (four equal decisions).
* The registers are master-slave, masters open while CLK is high, slaves in the third window.
Xdiffer_pa differ_stack high VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_pb differ_stack last VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_pc differ high_n differ_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_pd differ last_n differ_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_na differ high differ_stack_ab VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_nb differ_stack_ab last VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_nc differ high_n differ_stack_cd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiffer_nd differ_stack_cd last_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_pa run1_next_stack1 differ VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_pb run1_next_stack2 valid_n run1_next_stack1 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_pc run1_next run1_n run1_next_stack2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_pd run1_next run0_n run1_next_stack2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_na run1_next differ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_nb run1_next valid_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_nc run1_next run1_n run1_next_stack_cd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_next_nd run1_next_stack_cd run0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_pa run0_next_stack1 differ VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_pb run0_next_stack2 valid_n run0_next_stack1 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_pc run0_next run1_n run0_next_stack2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_pd run0_next run0 run0_next_stack2 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_na run0_next differ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_nb run0_next valid_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_nc run0_next run1_n run0_next_stack_cd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_next_nd run0_next_stack_cd run0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN1 REGISTER
Xrun1_master_in_pd run1_master_in_pstack run1_next VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_in_pe run1_master_n clk_n run1_master_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_in_ne run1_master_n CLK run1_master_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_in_nd run1_master_in_nstack run1_next VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_nor_pa run1_master_nor_stack run1_master_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_nor_pb run1_master rst run1_master_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_nor_na run1_master run1_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_nor_nb run1_master rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_keep_pd run1_master_keep_pstack run1_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_keep_pe run1_master_n CLK run1_master_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_keep_ne run1_master_n clk_n run1_master_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_master_keep_nd run1_master_keep_nstack run1_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_in_pd run1_in_pstack run1_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_in_pe run1_n third_n run1_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_in_ne run1_n third run1_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_in_nd run1_in_nstack run1_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_nor_pa run1_nor_stack run1_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_nor_pb run1 rst run1_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_nor_na run1 run1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_nor_nb run1 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_keep_pd run1_keep_pstack run1 VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_keep_pe run1_n third run1_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_keep_ne run1_n third_n run1_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun1_keep_nd run1_keep_nstack run1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN0 REGISTER
Xrun0_master_in_pd run0_master_in_pstack run0_next VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_in_pe run0_master_n clk_n run0_master_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_in_ne run0_master_n CLK run0_master_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_in_nd run0_master_in_nstack run0_next VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_nor_pa run0_master_nor_stack run0_master_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_nor_pb run0_master rst run0_master_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_nor_na run0_master run0_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_nor_nb run0_master rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_keep_pd run0_master_keep_pstack run0_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_keep_pe run0_master_n CLK run0_master_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_keep_ne run0_master_n clk_n run0_master_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_master_keep_nd run0_master_keep_nstack run0_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_in_pd run0_in_pstack run0_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_in_pe run0_n third_n run0_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_in_ne run0_n third run0_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_in_nd run0_in_nstack run0_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_nor_pa run0_nor_stack run0_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_nor_pb run0 rst run0_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_nor_na run0 run0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_nor_nb run0 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_keep_pd run0_keep_pstack run0 VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_keep_pe run0_n third run0_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_keep_ne run0_n third_n run0_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun0_keep_nd run0_keep_nstack run0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLEW DRIVER
Xslew_nor_pa slew_nor_stack run1_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslew_nor_pb SLEW run0_n slew_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslew_nor_na SLEW run1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslew_nor_nb SLEW run0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD
Xfloor_nor_pa floor_nor_stack hold VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfloor_nor_pb hold_floor_n FLOOR floor_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfloor_nor_na hold_floor_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfloor_nor_nb hold_floor_n FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_set_nor_pa hold_set_nor_stack high_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_set_nor_pb hold_next hold_floor_n hold_set_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_set_nor_na hold_next high_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_set_nor_nb hold_next hold_floor_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD REGISTER
Xhold_master_in_pd hold_master_in_pstack hold_next VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_in_pe hold_master_n clk_n hold_master_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_in_ne hold_master_n CLK hold_master_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_in_nd hold_master_in_nstack hold_next VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_nor_pa hold_master_nor_stack hold_master_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_nor_pb hold_master rst hold_master_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_nor_na hold_master hold_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_nor_nb hold_master rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_keep_pd hold_master_keep_pstack hold_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_keep_pe hold_master_n CLK hold_master_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_keep_ne hold_master_n clk_n hold_master_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_master_keep_nd hold_master_keep_nstack hold_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_in_pd hold_in_pstack hold_master VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_in_pe hold_n third_n hold_in_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_in_ne hold_n third hold_in_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_in_nd hold_in_nstack hold_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nor_pa hold_nor_stack hold_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nor_pb hold rst hold_nor_stack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nor_na hold hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_nor_nb hold rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_keep_pd hold_keep_pstack hold VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_keep_pe hold_n third hold_keep_pstack VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_keep_ne hold_n third_n hold_keep_nstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_keep_nd hold_keep_nstack hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_driver_p HOLD hold_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_driver_n HOLD hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PUMP PULSES
Xup_nand_pa up_n reset_int VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_pb up_n valid VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_pc up_n last_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_na up_n reset_int up_nand_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_nb up_nand_stack1 valid up_nand_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_nc up_nand_stack2 last_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_driver_p UP up_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_driver_n UP up_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_pa dn_n reset_int VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_pb dn_n valid VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_pc dn_n last VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_na dn_n reset_int dn_nand_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_nb dn_nand_stack1 valid dn_nand_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nand_nc dn_nand_stack2 last VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_driver_p DN dn_n VB VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_driver_n DN dn_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* 0.2 fF inside gate stacks, 0.5 fF for local nets, 1 to 3 fF for the nets that run to
* several latches (windows, sample clock, reset)
Cw_clk_delayed clk_delayed VSS 0.5f
Cw_clk_delayed_n clk_delayed_n VSS 0.5f
Cw_clk_n clk_n VSS 3f
Cw_clk_nand_stack clk_nand_stack VSS 0.2f
Cw_compare_int compare_int VSS 1f
Cw_compare_int_n compare_int_n VSS 0.5f
Cw_compare_nor_stack compare_nor_stack VSS 0.2f
Cw_delayed delayed VSS 0.5f
Cw_delayed_in_nstack delayed_in_nstack VSS 0.2f
Cw_delayed_in_pstack delayed_in_pstack VSS 0.2f
Cw_delayed_keep_nstack delayed_keep_nstack VSS 0.2f
Cw_delayed_keep_pstack delayed_keep_pstack VSS 0.2f
Cw_delayed_n delayed_n VSS 0.5f
Cw_delayed_nor_stack delayed_nor_stack VSS 0.2f
Cw_differ differ VSS 0.5f
Cw_differ_stack differ_stack VSS 0.2f
Cw_differ_stack_ab differ_stack_ab VSS 0.2f
Cw_differ_stack_cd differ_stack_cd VSS 0.2f
Cw_dn_n dn_n VSS 0.5f
Cw_dn_nand_stack1 dn_nand_stack1 VSS 0.2f
Cw_dn_nand_stack2 dn_nand_stack2 VSS 0.2f
Cw_first first VSS 1f
Cw_first_n first_n VSS 1f
Cw_first_nand_stack first_nand_stack VSS 0.2f
Cw_floor_nor_stack floor_nor_stack VSS 0.2f
Cw_high high VSS 1f
Cw_high_n high_n VSS 1f
Cw_high_n_limit high_n_limit VSS 0.2f
Cw_hold hold VSS 0.5f
Cw_hold_floor_n hold_floor_n VSS 0.5f
Cw_hold_in_nstack hold_in_nstack VSS 0.2f
Cw_hold_in_pstack hold_in_pstack VSS 0.2f
Cw_hold_keep_nstack hold_keep_nstack VSS 0.2f
Cw_hold_keep_pstack hold_keep_pstack VSS 0.2f
Cw_hold_master hold_master VSS 0.5f
Cw_hold_master_in_nstack hold_master_in_nstack VSS 0.2f
Cw_hold_master_in_pstack hold_master_in_pstack VSS 0.2f
Cw_hold_master_keep_nstack hold_master_keep_nstack VSS 0.2f
Cw_hold_master_keep_pstack hold_master_keep_pstack VSS 0.2f
Cw_hold_master_n hold_master_n VSS 0.5f
Cw_hold_master_nor_stack hold_master_nor_stack VSS 0.2f
Cw_hold_n hold_n VSS 0.5f
Cw_hold_next hold_next VSS 0.5f
Cw_hold_nor_stack hold_nor_stack VSS 0.2f
Cw_hold_set_nor_stack hold_set_nor_stack VSS 0.2f
Cw_last last VSS 1f
Cw_last_in_nstack last_in_nstack VSS 0.2f
Cw_last_in_pstack last_in_pstack VSS 0.2f
Cw_last_keep_nstack last_keep_nstack VSS 0.2f
Cw_last_keep_pstack last_keep_pstack VSS 0.2f
Cw_last_n last_n VSS 1f
Cw_last_nor_stack last_nor_stack VSS 0.2f
Cw_low_n low_n VSS 0.5f
Cw_low_n_limit low_n_limit VSS 0.2f
Cw_phase phase VSS 0.5f
Cw_phase_in_nstack phase_in_nstack VSS 0.2f
Cw_phase_in_pstack phase_in_pstack VSS 0.2f
Cw_phase_keep_nstack phase_keep_nstack VSS 0.2f
Cw_phase_keep_pstack phase_keep_pstack VSS 0.2f
Cw_phase_n phase_n VSS 1f
Cw_phase_nor_stack phase_nor_stack VSS 0.2f
Cw_phase_store phase_store VSS 0.5f
Cw_reset_int reset_int VSS 1f
Cw_reset_int_n reset_int_n VSS 0.5f
Cw_reset_nor_stack reset_nor_stack VSS 0.2f
Cw_rst rst VSS 3f
Cw_run0 run0 VSS 0.5f
Cw_run0_in_nstack run0_in_nstack VSS 0.2f
Cw_run0_in_pstack run0_in_pstack VSS 0.2f
Cw_run0_keep_nstack run0_keep_nstack VSS 0.2f
Cw_run0_keep_pstack run0_keep_pstack VSS 0.2f
Cw_run0_master run0_master VSS 0.5f
Cw_run0_master_in_nstack run0_master_in_nstack VSS 0.2f
Cw_run0_master_in_pstack run0_master_in_pstack VSS 0.2f
Cw_run0_master_keep_nstack run0_master_keep_nstack VSS 0.2f
Cw_run0_master_keep_pstack run0_master_keep_pstack VSS 0.2f
Cw_run0_master_n run0_master_n VSS 0.5f
Cw_run0_master_nor_stack run0_master_nor_stack VSS 0.2f
Cw_run0_n run0_n VSS 0.5f
Cw_run0_next run0_next VSS 0.5f
Cw_run0_next_stack1 run0_next_stack1 VSS 0.2f
Cw_run0_next_stack2 run0_next_stack2 VSS 0.2f
Cw_run0_next_stack_cd run0_next_stack_cd VSS 0.2f
Cw_run0_nor_stack run0_nor_stack VSS 0.2f
Cw_run1 run1 VSS 0.5f
Cw_run1_in_nstack run1_in_nstack VSS 0.2f
Cw_run1_in_pstack run1_in_pstack VSS 0.2f
Cw_run1_keep_nstack run1_keep_nstack VSS 0.2f
Cw_run1_keep_pstack run1_keep_pstack VSS 0.2f
Cw_run1_master run1_master VSS 0.5f
Cw_run1_master_in_nstack run1_master_in_nstack VSS 0.2f
Cw_run1_master_in_pstack run1_master_in_pstack VSS 0.2f
Cw_run1_master_keep_nstack run1_master_keep_nstack VSS 0.2f
Cw_run1_master_keep_pstack run1_master_keep_pstack VSS 0.2f
Cw_run1_master_n run1_master_n VSS 0.5f
Cw_run1_master_nor_stack run1_master_nor_stack VSS 0.2f
Cw_run1_n run1_n VSS 0.5f
Cw_run1_next run1_next VSS 0.5f
Cw_run1_next_stack1 run1_next_stack1 VSS 0.2f
Cw_run1_next_stack2 run1_next_stack2 VSS 0.2f
Cw_run1_next_stack_cd run1_next_stack_cd VSS 0.2f
Cw_run1_nor_stack run1_nor_stack VSS 0.2f
Cw_slew_nor_stack slew_nor_stack VSS 0.2f
Cw_tapa_early tapa_early VSS 1f
Cw_tapa_n tapa_n VSS 0.5f
Cw_tapa_vb tapa_vb VSS 1f
Cw_tapa_vb_limit tapa_vb_limit VSS 0.2f
Cw_tapa_vb_n tapa_vb_n VSS 1f
Cw_tapa_vb_n_limit tapa_vb_n_limit VSS 0.2f
Cw_tapb_n tapb_n VSS 0.5f
Cw_tapb_vb tapb_vb VSS 1f
Cw_tapb_vb_limit tapb_vb_limit VSS 0.2f
Cw_tapb_vb_n tapb_vb_n VSS 0.5f
Cw_tapb_vb_n_limit tapb_vb_n_limit VSS 0.2f
Cw_third third VSS 3f
Cw_third_n third_n VSS 3f
Cw_third_nor_stack1 third_nor_stack1 VSS 0.2f
Cw_third_nor_stack2 third_nor_stack2 VSS 0.2f
Cw_up_n up_n VSS 0.5f
Cw_up_nand_stack1 up_nand_stack1 VSS 0.2f
Cw_up_nand_stack2 up_nand_stack2 VSS 0.2f
Cw_valid valid VSS 1f
Cw_valid_in_nstack valid_in_nstack VSS 0.2f
Cw_valid_in_pstack valid_in_pstack VSS 0.2f
Cw_valid_keep_nstack valid_keep_nstack VSS 0.2f
Cw_valid_keep_pstack valid_keep_pstack VSS 0.2f
Cw_valid_n valid_n VSS 0.5f
Cw_valid_nor_stack valid_nor_stack VSS 0.2f
.ends ctrl
