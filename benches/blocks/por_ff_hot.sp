* por block bench at ff, 70 C: 10 us VB ramp to 1.9 V, then slow ramps for the static trips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param vbv=1.9
.include por.inc
.end
