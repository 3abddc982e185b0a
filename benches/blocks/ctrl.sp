* ctrl block bench at tt, 27 C, VIN 0.6 V, 28 us ring period
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vin=0.6 vb=1.2 vout=1.04 period=28u tedge=140n swap=0
.include ../../spice/ctrl.spice
.include ctrl.inc
.end
