* por block bench at tt, 27 C: 10 us VB ramp to 1.2 V, then slow ramps for the static trips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vbv=1.2
.include por.inc
.end
