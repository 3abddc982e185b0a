* ctrl block bench
* Three copies: one from a short reset, two from opposite presets with RST_N held high. TAPA
* and TAPB step through the Gray states 10, 11, 01, 00 with a ring period of 28 us, TAPB a
* fifth of a period behind TAPA as stage 2 is behind stage 0; the comparator stand-ins answer
* CLK with VOUT-level pulses, 'low' for three comparator periods and 'high' after; FLOOR is
* high for four ring periods in the middle. Other corners change the .lib corner, .temp and
* the supplies: ss 0 C vin=0.45 vb=0.9 vout=0.78 period=100u; ff 70 C vin=1.0 vb=1.8
* vout=1.73 period=25u with 20 ns tap edges.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-3 gmin=1e-15
.include ../../spice/ctrl.spice
Vvb vb 0 1.2
Vvin vin 0 0.6
Vvout vout 0 1.04
Va tapa_src 0 PULSE(0 0.6 2.8e-06 1.4e-07 1.4e-07 1.4e-05 2.8e-05)
Ra tapa_src tapa 10k
Vb tapb_src 0 PULSE(0 0.6 8.4e-06 1.4e-07 1.4e-07 1.4e-05 2.8e-05)
Rb tapb_src tapb 10k
Vpat pat 0 PULSE(0 1 0.0001848 1n 1n 0.00028 0.000448)
Vfl floor_src 0 PWL(0 0 0.000224 0 0.00022414 1.2 0.000336 1.2 0.00033613999999999996 0)
Rfl floor_src floor 10k
Vrstr rstr 0 PWL(0 0 1.6799999999999998e-06 0 1.8199999999999997e-06 1.2)
Bpr decprx 0 V=1.04*(v(clkr)>0.6)*(v(pat)>0.5)
Bnr decnrx 0 V=1.04*(v(clkr)>0.6)*(v(pat)<0.5)
Rpr decprx decpr 20k
Cpr decpr 0 10f
Rnr decnrx decnr 20k
Cnr decnr 0 10f
Xr vin vb 0 tapa tapb decpr decnr floor rstr phrr phcr clkr upr dnr slewr holdr ctrl
Cphrr phrr 0 5f
Cphcr phcr 0 5f
Cclkr clkr 0 5f
Cupr upr 0 5f
Cdnr dnr 0 5f
Cslewr slewr 0 5f
Choldr holdr 0 5f
Vrsth rsth 0 1.2
Bph decphx 0 V=1.04*(v(clkh)>0.6)*(v(pat)>0.5)
Bnh decnhx 0 V=1.04*(v(clkh)>0.6)*(v(pat)<0.5)
Rph decphx decph 20k
Cph decph 0 10f
Rnh decnhx decnh 20k
Cnh decnh 0 10f
Xh vin vb 0 tapa tapb decph decnh floor rsth phrh phch clkh uph dnh slewh holdh ctrl
Cphrh phrh 0 5f
Cphch phch 0 5f
Cclkh clkh 0 5f
Cuph uph 0 5f
Cdnh dnh 0 5f
Cslewh slewh 0 5f
Choldh holdh 0 5f
Vrstl rstl 0 1.2
Bpl decplx 0 V=1.04*(v(clkl)>0.6)*(v(pat)>0.5)
Bnl decnlx 0 V=1.04*(v(clkl)>0.6)*(v(pat)<0.5)
Rpl decplx decpl 20k
Cpl decpl 0 10f
Rnl decnlx decnl 20k
Cnl decnl 0 10f
Xl vin vb 0 tapa tapb decpl decnl floor rstl phrl phcl clkl upl dnl slewl holdl ctrl
Cphrl phrl 0 5f
Cphcl phcl 0 5f
Cclkl clkl 0 5f
Cupl upl 0 5f
Cdnl dnl 0 5f
Cslewl slewl 0 5f
Choldl holdl 0 5f
.ic v(xh.master)=1.2 v(xh.phase)=1.2 v(xh.decision)=1.2 v(xh.previous)=1.2 v(xh.hold_n)=1.2 v(xh.master_n)=0 v(xh.phase_n)=0 v(xh.decision_n)=0 v(xh.previous_n)=0 v(xl.master)=0 v(xl.phase)=0 v(xl.previous)=0 v(xl.decision)=1.2 v(xl.decision_n)=0 v(xl.master_n)=1.2 v(xl.phase_n)=1.2 v(xl.previous_n)=1.2
.control
set num_threads=1
tran 7e-08 0.000448
rusage all
wrdata ctrl_tt.txt v(tapa) v(tapb) v(pat) v(floor) v(phrr) v(phcr) v(clkr) v(upr) v(dnr) v(slewr) v(holdr) v(decpr) v(decnr) v(phrh) v(phch) v(clkh) v(uph) v(dnh) v(slewh) v(holdh) v(decph) v(decnh) v(phrl) v(phcl) v(clkl) v(upl) v(dnl) v(slewl) v(holdl) v(decpl) v(decnl)
.endc
.end
