* one-stage edge delay, VCON at the fast end
.include spice/stage.spice
.param vb={2*vdd} vout={1.73*vdd}
vin vinx 0 {vdd}
rin vinx vin 1k
vout voutx 0 {vout}
rout voutx vout 1k
vb vbx 0 {vb}
rvb vbx vb 1k
vcon vcon 0 {vb}
vcn vcn 0 {vb}
vcp vcp 0 0
vlin lsrc 0 pulse(0 {vdd} 20u 2u 2u 40u 80u)
rlin lsrc lin 10k
vhin hsrc 0 pulse({vdd} {vout} 20u 2u 2u 40u 80u)
rhin hsrc hin 10k
vdin dsrc 0 pulse(0 {vb} 20u 2u 2u 40u 80u)
rdin dsrc dlin 10k
xdut vin vout 0 vb vcon 0 vcn vcp 0 lin hin dlin lout hout dlout stage
xload vin vout 0 vb vcon 0 vcn vcp 0 lout hout dlout lout2 hout2 dlout2 stage
.csparam vhalf={vdd/2}
.control
tran 50n 180u
meas tran t_fall trig v(lin) val=$&vhalf rise=2 targ v(lout) val=$&vhalf fall=2
meas tran t_rise trig v(lin) val=$&vhalf fall=2 targ v(lout) val=$&vhalf rise=2
let td_us = (t_fall+t_rise)/2*1e6
print td_us
shell python3 $ROOT/measure/cpu.py
.endc
.end
