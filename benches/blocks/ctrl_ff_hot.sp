* ctrl block bench at ff, 70 C, VIN 1.0 V, 25 us ring period
* Tap edges of 20 ns: with 125 ns edges through 10 kOhm phase toggled more than once a period.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param vin=1.0 vb=1.8 vout=1.73 period=25u tedge=20n swap=0
.include ../../spice/ctrl.spice
.include ctrl.inc
.end
