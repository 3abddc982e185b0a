* ctrl block bench at ss, 0 C, VIN 0.45 V, 100 us ring period
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vin=0.45 vb=0.9 vout=0.78 period=100u tedge=500n swap=0
.include ../../spice/ctrl.spice
.include ctrl.inc
.end
