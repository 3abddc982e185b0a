* core alone at its fast end, VOUT held at 1.73 VIN, two ring periods after nine of settling
.include spice/core.spice
.include spice/stage.spice
.include spice/delay.spice
vin vinx 0 {vdd}
rin vinx vin 1k
vout voutx 0 {1.73*vdd}
rout voutx vout 100
vhold hold 0 0
* out of reset from the start, as after a por release with VB up
brst rstx 0 v=v(vb)
rrst rstx rst_n 100k
crst rst_n 0 10f
xcore vin vout 0 vb vb hold rst_n tapa tapb core
ctapa tapa 0 5f
ctapb tapb 0 5f

* VB and the flying capacitors start near their settled values
.ic v(vb)={1.8*vdd}
+ v(xcore.xs0.tp)={0.73*vdd+0.03} v(xcore.xs0.bp)=0 v(xcore.xs1.tp)={0.73*vdd+0.03} v(xcore.xs1.bp)=0
+ v(xcore.xs2.tp)={0.73*vdd+0.03} v(xcore.xs2.bp)=0 v(xcore.xs3.tp)={0.73*vdd+0.03} v(xcore.xs3.bp)=0
+ v(xcore.xs4.tp)={0.73*vdd+0.03} v(xcore.xs4.bp)=0
.csparam vhalf={vdd/2}
.control
save v(tapa) v(vb) i(vout) i(vin)

* RUN UNTIL THE TWELFTH RISE OF TAPA
* The run is stopped by a count of ring edges: each pass doubles the span until the twelfth
* rise has been seen, or fails after 3 ms (more than twenty ring periods at ss, 0 C). The
* extracted core at tt delivers backwards for its first seven periods after the preset.
let span = 1e-6
stop when time > $&span
tran 0.1u 3.1m
let edge12 = 0
meas tran edge12 when v(tapa)=$&vhalf rise=12
while edge12 = 0
  let span = 2 * span
  if span > 3e-3
    echo "fast_end: TAPA made fewer than twelve rising edges within 3 ms"
    shell python3 $ROOT/measure/cpu.py
    quit 1
  end
  delete all
  stop when time > $&span
  resume
  let edge12 = 0
  meas tran edge12 when v(tapa)=$&vhalf rise=12
end

* FIGURES OVER RISES 10 TO 12
let edge10 = 0
meas tran edge10 when v(tapa)=$&vhalf rise=10
let tper_us = (edge12 - edge10) / 2 * 1e6
meas tran iout avg i(vout) from=$&edge10 to=$&edge12
meas tran iin avg i(vin) from=$&edge10 to=$&edge12
meas tran vb_v avg v(vb) from=$&edge10 to=$&edge12
let iout_ua = iout * 1e6
let eff_pct = -100 * iout * 1.73 / iin
print tper_us iout_ua eff_pct vb_v
shell python3 $ROOT/measure/cpu.py
.endc
.end
