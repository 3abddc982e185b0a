* por block bench at ss, 0 C: 10 us VB ramp to 0.9 V, then slow ramps for the static trips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vbv=0.9
.include por.inc
.end
