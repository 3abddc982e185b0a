* por block bench: VB ramped up and down, thresholds and supply current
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
* 0 to vbv in 1 s, 0.2 s flat, back to 0 in 1 s.
vb vb 0 pwl(0 0 1 {vbv} 1.2 {vbv} 2.2 0)

* DEVICE UNDER TEST
xpor vb 0 rst_n por
* RST_N load: pump pull-up gates (32 units of 0.42 x 0.5 um) and ctrl inputs
xload_p1 load_a rst_n vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xload_n1 load_b rst_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cload rst_n 0 10f

.control
tran 200u 2.2
meas tran vbmax max v(vb)
let t45 = 0.45/vbmax
set t45 = "$&t45"
let asserted = v(rst_n) - 0.5*v(vb)
meas tran rise_threshold_v find v(vb) when asserted=0 rise=1 from=0.35
meas tran fall_threshold_v find v(vb) when asserted=0 fall=1 from=1.2
meas tran i_top avg i(vb) from=1.05 to=1.2
meas tran rst_n_low_from_v find v(vb) when asserted=0 fall=1
meas tran rst_n_at_0p45 find v(rst_n) at=$t45
let hysteresis_mv = (rise_threshold_v - fall_threshold_v)*1000
let supply_current_pa = -i_top*1e12
echo "rise_threshold_v = $&rise_threshold_v"
echo "fall_threshold_v = $&fall_threshold_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_current_pa = $&supply_current_pa"
echo "rst_n_low_from_v = $&rst_n_low_from_v"
echo "rst_n_at_vb_0p45 = $&rst_n_at_0p45"
.endc
.end
