* core alone at the fast end, VOUT held at 1.73 VIN
.include spice/core.spice
.include spice/stage.spice
.include spice/delay.spice
vin vinx 0 pwl(0 0 1u 0 11u {vdd})
rin vinx vin 1k
vout voutx 0 pwl(0 0 1u 0 11u {1.73*vdd})
rout voutx vout 100
vhold hold 0 0
* reset released once VB is up, as por would
brst rstx 0 v=v(vb)*(time>150u ? 1 : 0)
rrst rstx rst_n 100k
crst rst_n 0 10f
xcore vin vout 0 vb vb hold rst_n tapa tapb core
ctapa tapa 0 5f
ctapb tapb 0 5f
* flying capacitors start charged to about VOUT - VIN
.ic v(xcore.xs0.tp)={0.73*vdd+0.03} v(xcore.xs0.bp)=0 v(xcore.xs1.tp)={0.73*vdd+0.03} v(xcore.xs1.bp)=0 v(xcore.xs2.tp)={0.73*vdd+0.03} v(xcore.xs2.bp)=0 v(xcore.xs3.tp)={0.73*vdd+0.03} v(xcore.xs3.bp)=0 v(xcore.xs4.tp)={0.73*vdd+0.03} v(xcore.xs4.bp)=0
.csparam vhalf={vdd/2}
.control
tran 100n 700u
meas tran t1 when v(tapa)={vdd/2} rise=3
meas tran t2 when v(tapa)={vdd/2} rise=6
let tper_us = (t2-t1)/3*1e6
print tper_us
meas tran iout avg i(vout) from=300u to=700u
meas tran iin avg i(vin) from=300u to=700u
meas tran vb_v avg v(vb) from=300u to=700u
let iout_ua = iout*1e6
print iout_ua
let eff_pct = -100*iout*1.73/iin
print eff_pct
shell python3 $ROOT/measure/cpu.py
.endc
.end
