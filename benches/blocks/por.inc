* DEVICE UNDER TEST
.option num_threads=1
* The default gmin of 1 pS would add pA currents, comparable to the monitor's bias.
.option gmin=1e-15 reltol=1e-4 abstol=1e-16
.include ../../spice/por.spice

* SUPPLY
* 0 to vbv in 10 us as at start-up, then flat; a second run ramps down in 1 s for the falling
* trip and up again in 1 s for the static rising trip
vb vb 0 pwl(0 0 10u {vbv} 0.5 {vbv} 1.5 0 1.6 0 2.6 {vbv})

* VCON is tied to VB, where the pump's reset pull-up holds it before release
xpor vb 0 rst_n vb por
* RST_N load: pump pull-up gates and ctrl inputs
xload_p1 load_a rst_n vb vb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p2 load_b rst_n load_a vb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n1 load_c rst_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cload rst_n 0 10f

.control
* STATIC TRIPS
tran 200u 2.6 uic
* RST_N is taken as asserted below half of VB, because it follows VB down to VSS
let rst_n_half = 0.5*v(vb)
meas tran fall_threshold_v find v(vb) when v(rst_n)=rst_n_half fall=1 from=0.5
meas tran t_rise_start when v(vb)=0.3 rise=1 from=1.6
meas tran rise_threshold_v find v(vb) when v(rst_n)=rst_n_half rise=1 from=$&t_rise_start
* supply current in reset over the last 10 mV below the rising trip, where the fast detector
* draws most
meas tran t_rise when v(rst_n)=rst_n_half rise=1 from=$&t_rise_start
let t_before = t_rise - 10m
meas tran i_reset avg i(vb) from=$&t_before to=$&t_rise
meas tran i_flat avg i(vb) from=0.3 to=0.5
meas tran vb_flat avg v(vb) from=0.3 to=0.5
let hysteresis_mv = (rise_threshold_v - fall_threshold_v)*1000
let supply_current_pa = -i_flat*1e12
let reset_current_na = -i_reset*1e9
echo "rise_threshold_v = $&rise_threshold_v"
echo "fall_threshold_v = $&fall_threshold_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_current_pa = $&supply_current_pa"
echo "reset_current_na = $&reset_current_na"
* the next run opens a new plot, so the trip is carried over as a variable
let trip_time = 10u*rise_threshold_v/vb_flat
set trip_time = $&trip_time

* FAST RAMP
tran 0.02u 60u
meas tran t_below when v(vb)=0.5 rise=1
meas tran rst_n_max_ramp max v(rst_n) from=0 to=$&t_below
meas tran t_release when v(rst_n)=0.45 rise=1
meas tran vb_release find v(vb) at=$&t_release
let t_release_us = t_release*1e6
let release_delay_us = (t_release - $trip_time)*1e6

echo "rst_n_max_ramp_v = $&rst_n_max_ramp"
echo "t_release_us = $&t_release_us"
echo "vb_release_v = $&vb_release"
echo "release_delay_us = $&release_delay_us"
.endc
