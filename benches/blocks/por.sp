* por block bench: 10 us VB ramp, then slow ramps for the static trips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
* The default gmin of 1 pS would add pA currents, comparable to the bias of the block.
.option gmin=1e-15 reltol=1e-4 abstol=1e-16
.include ../../spice/por.spice

* CORNER SUPPLY
* tt 27 C: 1.2, ss 0 C: 0.9, ff 70 C: 1.9 (change with .lib and .temp)
.param vbv=1.2

* SUPPLY
* 0 to vbv in 10 us as at start-up, 0.5 s flat, down to 0 in 1 s for the falling trip,
* then up again in 1 s for the static rising trip
vb vb 0 pwl(0 0 10u {vbv} 0.5 {vbv} 1.5 0 1.6 0 2.6 {vbv})

* DEVICE UNDER TEST
xpor vb 0 rst_n por
* RST_N load: pump pull-up gates and ctrl inputs
xload_p1 load_a rst_n vb vb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p2 load_b rst_n load_a vb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n1 load_c rst_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cload rst_n 0 10f

.control
tran 0.05u 4m
meas tran t_below when v(vb)=0.6 rise=1
meas tran rst_n_max_ramp max v(rst_n) from=0 to=$&t_below
meas tran t_release when v(rst_n)=0.45 rise=1
meas tran vb_release find v(vb) at=$&t_release
let t_release_us = t_release*1e6
echo "rst_n_max_ramp_v = $&rst_n_max_ramp"
echo "t_release_us = $&t_release_us"
echo "vb_release_v = $&vb_release"
tran 200u 2.6 uic
meas tran fall_threshold_v find v(vb) when v(rst_n)=0.45 fall=1 from=0.5
meas tran rise_threshold_v find v(vb) when v(rst_n)=0.45 rise=1 from=1.6
meas tran i_top avg i(vb) from=0.3 to=0.5
let hysteresis_mv = (rise_threshold_v - fall_threshold_v)*1000
let supply_current_pa = -i_top*1e12
echo "rise_threshold_v = $&rise_threshold_v"
echo "fall_threshold_v = $&fall_threshold_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_current_pa = $&supply_current_pa"
.endc
.end
