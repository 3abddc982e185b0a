* SIMULATOR
.option num_threads=1
.option reltol=1e-3 gmin=1e-15

* COMPARATOR STAND-IN
* Answers CLK with a VOUT-level pulse on DECP while PAT is high and on DECN while it is low.
* As CLK falls through 0.8 VB the losing output is driven high for about a two-hundredth of the
* ring period, the wrong decision that a comparator can show as it precharges. The comparator
* shows it for about 1.5 ns, but a pulse that short fell between two time steps at ss, 0 C.
* Its reset PMOS turn on below VOUT - |Vtp|, about 0.7 VB at ff, 70 C and lower elsewhere.
* With swap = 1 the answer also reverses in the middle of the CLK pulse, about a sixth of a ring
* period after CLK rises, and stays reversed until CLK falls, as the comparator's latch was seen
* to reverse on a ring edge; the first answer must be the one kept.
.subckt stand_in CLK PAT DECP DECN
bdelay clk_copy 0 v=v(CLK)
rdelay clk_copy clk_late 1k
cdelay clk_late 0 {period/200/0.69/1k}
bmid clk_mid_src 0 v=v(CLK)
rmid clk_mid_src clk_mid 1k
cmid clk_mid 0 {period/10/0.69/1k}
bp decp_x 0 v={vout}*((v(CLK)>{0.8*vb})*((v(PAT)>0.5)*(1-{swap}*(v(clk_mid)>{0.8*vb})) + (v(PAT)<0.5)*{swap}*(v(clk_mid)>{0.8*vb})) + (v(CLK)<{0.8*vb})*(v(clk_late)>{0.8*vb})*(v(PAT)<0.5))
bn decn_x 0 v={vout}*((v(CLK)>{0.8*vb})*((v(PAT)<0.5)*(1-{swap}*(v(clk_mid)>{0.8*vb})) + (v(PAT)>0.5)*{swap}*(v(clk_mid)>{0.8*vb})) + (v(CLK)<{0.8*vb})*(v(clk_late)>{0.8*vb})*(v(PAT)>0.5))
rp decp_x DECP 20k
cp DECP 0 10f
rn decn_x DECN 20k
cn DECN 0 10f
.ends stand_in

* SUPPLIES
vvb vb 0 {vb}
vvin vin 0 {vin}

* TAPS
* Gray states 10, 11, 01, 00 over one ring period, TAPB a fifth of a period behind TAPA as
* stage 2 is behind stage 0
va tapa_src 0 pulse(0 {vin} {0.1*period} {tedge} {tedge} {0.5*period} {period})
ra tapa_src tapa 10k
vb_tap tapb_src 0 pulse(0 {vin} {0.3*period} {tedge} {tedge} {0.5*period} {period})
rb tapb_src tapb 10k

* DECISION PATTERN AND FLOOR
* 'low' for three comparator periods, then 'high' from a ring period without CLK; FLOOR high
* for four ring periods
vpat pat 0 pulse(0 1 {7*period} 1n 1n {10*period} {16*period})
vfl floor_src 0 pwl(0 0 {8*period} 0 {8*period+tedge} {vb} {12*period} {vb} {12*period+tedge} 0)
rfl floor_src floor 10k

* COPIES
* r from a short reset, h and l from opposite presets with RST_N held high
vrstr rstr 0 pwl(0 0 {0.06*period} 0 {0.065*period} {vb})
xsr clkr pat decpr decnr stand_in
xr vin vb 0 tapa tapb decpr decnr floor rstr phrr phcr clkr upr dnr slewr holdr ctrl
vrsth rsth 0 {vb}
xsh clkh pat decph decnh stand_in
xh vin vb 0 tapa tapb decph decnh floor rsth phrh phch clkh uph dnh slewh holdh ctrl
vrstl rstl 0 {vb}
xsl clkl pat decpl decnl stand_in
xl vin vb 0 tapa tapb decpl decnl floor rstl phrl phcl clkl upl dnl slewl holdl ctrl
cphrr phrr 0 5f
cphcr phcr 0 5f
cclkr clkr 0 5f
cupr upr 0 5f
cdnr dnr 0 5f
cslewr slewr 0 5f
choldr holdr 0 5f
cphrh phrh 0 5f
cphch phch 0 5f
cclkh clkh 0 5f
cuph uph 0 5f
cdnh dnh 0 5f
cslewh slewh 0 5f
choldh holdh 0 5f
cphrl phrl 0 5f
cphcl phcl 0 5f
cclkl clkl 0 5f
cupl upl 0 5f
cdnl dnl 0 5f
cslewl slewl 0 5f
choldl holdl 0 5f
.ic v(xh.done)=0 v(xh.done_n)={vb} v(xl.done)=0 v(xl.done_n)={vb}
.ic v(xh.master)={vb} v(xh.phase)={vb} v(xh.decision)={vb} v(xh.previous)={vb} v(xh.hold_n)={vb}
+ v(xh.master_n)=0 v(xh.phase_n)=0 v(xh.decision_n)=0 v(xh.previous_n)=0
+ v(xl.master)=0 v(xl.phase)=0 v(xl.previous)=0 v(xl.decision)={vb} v(xl.decision_n)=0
+ v(xl.master_n)={vb} v(xl.phase_n)={vb} v(xl.previous_n)={vb}

.tran {0.0025*period} {16*period}

.control
set num_threads=1
run
rusage all
let half = 0.5*v(vb)
let flip_level = 0.8*v(vb)
let tap_half = 0.5*vecmax(v(tapa))
meas tran tapa_1 when v(tapa)=tap_half rise=1
meas tran tapa_2 when v(tapa)=tap_half rise=2
let period = tapa_2 - tapa_1

* DECISIONS
* For every CLK pulse of every copy: the decision a tenth of a period after CLK falls against
* the pattern, and where the decision changes, its write time from the rise of CLK and the time
* left to the close of the write window (sample through VB/2). Also the time from that close to
* the start of the planted flip (CLK through 0.8 VB) and the level of sample at that instant.
let sample_r = v(xr.sample)
let sample_h = v(xh.sample)
let sample_l = v(xl.sample)
let decision_r = v(xr.decision)
let decision_h = v(xh.decision)
let decision_l = v(xl.decision)
let errors = 0
let writes = 0
let write_max = 0
let margin_min = 1
let lag_min = 1
let sample_max = -1
foreach copy r h l
  let k = 1
  while k le 8
    meas tran t_rise when v(clk$copy)=half rise=$&k
    meas tran t_fall when v(clk$copy)=half fall=$&k
    meas tran t_flip when v(clk$copy)=flip_level fall=$&k
    meas tran t_close when sample_$copy=half fall=1 from=$&t_rise
    let t_after = t_fall + 0.1*period
    meas tran pattern find v(pat) at=$&t_rise
    let t_early = t_rise - 0.01*period
    meas tran before find decision_$copy at=$&t_early
    meas tran after find decision_$copy at=$&t_after
    let wanted = pattern gt 0.5
    let taken = after gt half[0]
    let held = before gt half[0]
    if taken ne wanted
      let errors = errors + 1
      echo "error: copy $copy, CLK pulse $&k at $&t_rise s, pattern $&pattern, decision $&after V"
    end
    if held ne wanted
      let t_write = -1
      meas tran t_write when decision_$copy=half cross=1 from=$&t_early
      if t_write lt 0
        let errors = errors + 1
        echo "error: copy $copy, CLK pulse $&k, decision not written"
        let t_write = t_close
      end
      let write_ns = (t_write - t_rise)*1e9
      let margin_ns = (t_close - t_write)*1e9
      echo "write: copy $copy, CLK pulse $&k, $&write_ns ns after CLK rises, $&margin_ns ns before the window closes"
      let writes = writes + 1
      if write_ns gt write_max
        let write_max = write_ns
      end
      if margin_ns lt margin_min*1e9
        let margin_min = margin_ns*1e-9
      end
    end
    let lag = t_flip - t_close
    meas tran sample_at_fall find sample_$copy at=$&t_flip
    if sample_at_fall gt sample_max
      let sample_max = sample_at_fall
    end
    if lag lt lag_min
      let lag_min = lag
    end
    let k = k + 1
  end
end
let margin_min_ns = margin_min*1e9
let lag_min_ns = lag_min*1e9
wrdata ctrl.txt v(tapa) v(tapb) v(pat) v(clkr) v(decpr) v(decnr) sample_r decision_r v(upr) v(dnr) v(clkh) v(decph) v(decnh) sample_h decision_h
echo "decision_errors = $&errors"
echo "decision_writes = $&writes"
echo "write_time_max_ns = $&write_max"
echo "write_margin_min_ns = $&margin_min_ns"
echo "close_to_flip_min_ns = $&lag_min_ns"
echo "sample_at_flip_max_v = $&sample_max"
.endc
