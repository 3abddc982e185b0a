* StrongARM latch comparator on VOUT: DECP high when INP > INN, DECN high otherwise
.subckt comparator VOUT VSS INP INN CLK DECP DECN

* TAIL
* Long and narrow to cap the tail near 2.4 uA at tt: CLK edges are slow, and while the reset PMOS
* are still on, the tail current flows straight from VOUT.
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* W.L near 4 um2 gives sigma(dVth) = 3.9 mV, about 4 mV at the input with the latch included.
* XINP is 12 % wider on purpose. When the tail turns on, the channel charge of XINP comes out of
* VDIV (about 0.7 pF) while INN sits on the stiff VIN, which alone makes a +3 mV offset at tt.
* The wider device cancels it to within 1 mV at ss, tt and ff with an ideal 715 fF source.
XINP DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XINN DRAINN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRAIN LOAD
* About 55 fF on each drain stretches the evaluation to about 50 ns at tt, so the input
* difference builds up over several time steps before the latch takes it. With wire load
* only, the latch resolved within one 12 ns step and disagreed with VDIV - VIN by up to 20 mV.
XCDP DRAINP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDN DRAINN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LATCH
* lvt NMOS because at ss only 0.78 V of VOUT is left for an NMOS and a PMOS threshold.
* L = 0.5 keeps their mismatch down, and the input stage gain divides it further.
XLNP LATCHP LATCHN DRAINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN LATCHN LATCHP DRAINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP LATCHP LATCHN VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN LATCHN LATCHP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Minimum size. CLK high is VB >= VOUT, so they are firmly off while the latch evaluates.
XRLP LATCHP CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRLN LATCHN CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDP DRAINP CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDN DRAINN CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The tail is reset to VOUT with the drains, so the input pair sits off at VIN - VOUT and the
* tail is never left floating. Left alone it was held by charge, and a coarse time step across
* the drain precharge set it anywhere from 0.6 to 4.4 V.
XRT TAIL CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* The PMOS has L = 0.5 because it sits off across VOUT for the whole reset phase.
XODP DECP LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUP DECP LATCHP VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XODN DECN LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUN DECN LATCHN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
CW_TAIL TAIL VSS 0.5f
CW_DRAINP DRAINP VSS 0.5f
CW_DRAINN DRAINN VSS 0.5f
CW_LATCHP LATCHP VSS 0.5f
CW_LATCHN LATCHN VSS 0.5f
.ends comparator
