* comparator block bench at ff, 70 C, VIN 1.0 V: tail level, offset and decision time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param vin=1.0 vout=1.73 vb=1.89 period=25u tedge=20n tstep=0.2u
.include ../../spice/comparator.spice
* Gear, as in the stress bench: trap rings on the tail and on CLK at the CLK edges
.option method=gear
.include comparator.inc

* TIME GRID
* Breakpoints every 0.25 ns from 5 ns before each CLK edge, 60 ns past the rise and 35 ns
* past the fall: a 2 ns step across the reset let the latch flip and the tail jump.
VGRID grid 0 pwl(
+ 0u 0 29.995u 0 29.99525u 1m 29.9955u 0 29.99575u 1m 29.996u 0 29.99625u 1m 29.9965u 0
+ 29.99675u 1m 29.997u 0 29.99725u 1m 29.9975u 0 29.99775u 1m 29.998u 0 29.99825u 1m 29.9985u 0
+ 29.99875u 1m 29.999u 0 29.99925u 1m 29.9995u 0 29.99975u 1m 30u 0 30.00025u 1m 30.0005u 0
+ 30.00075u 1m 30.001u 0 30.00125u 1m 30.0015u 0 30.00175u 1m 30.002u 0 30.00225u 1m 30.0025u 0
+ 30.00275u 1m 30.003u 0 30.00325u 1m 30.0035u 0 30.00375u 1m 30.004u 0 30.00425u 1m 30.0045u 0
+ 30.00475u 1m 30.005u 0 30.00525u 1m 30.0055u 0 30.00575u 1m 30.006u 0 30.00625u 1m 30.0065u 0
+ 30.00675u 1m 30.007u 0 30.00725u 1m 30.0075u 0 30.00775u 1m 30.008u 0 30.00825u 1m 30.0085u 0
+ 30.00875u 1m 30.009u 0 30.00925u 1m 30.0095u 0 30.00975u 1m 30.01u 0 30.01025u 1m 30.0105u 0
+ 30.01075u 1m 30.011u 0 30.01125u 1m 30.0115u 0 30.01175u 1m 30.012u 0 30.01225u 1m 30.0125u 0
+ 30.01275u 1m 30.013u 0 30.01325u 1m 30.0135u 0 30.01375u 1m 30.014u 0 30.01425u 1m 30.0145u 0
+ 30.01475u 1m 30.015u 0 30.01525u 1m 30.0155u 0 30.01575u 1m 30.016u 0 30.01625u 1m 30.0165u 0
+ 30.01675u 1m 30.017u 0 30.01725u 1m 30.0175u 0 30.01775u 1m 30.018u 0 30.01825u 1m 30.0185u 0
+ 30.01875u 1m 30.019u 0 30.01925u 1m 30.0195u 0 30.01975u 1m 30.02u 0 30.02025u 1m 30.0205u 0
+ 30.02075u 1m 30.021u 0 30.02125u 1m 30.0215u 0 30.02175u 1m 30.022u 0 30.02225u 1m 30.0225u 0
+ 30.02275u 1m 30.023u 0 30.02325u 1m 30.0235u 0 30.02375u 1m 30.024u 0 30.02425u 1m 30.0245u 0
+ 30.02475u 1m 30.025u 0 30.02525u 1m 30.0255u 0 30.02575u 1m 30.026u 0 30.02625u 1m 30.0265u 0
+ 30.02675u 1m 30.027u 0 30.02725u 1m 30.0275u 0 30.02775u 1m 30.028u 0 30.02825u 1m 30.0285u 0
+ 30.02875u 1m 30.029u 0 30.02925u 1m 30.0295u 0 30.02975u 1m 30.03u 0 30.03025u 1m 30.0305u 0
+ 30.03075u 1m 30.031u 0 30.03125u 1m 30.0315u 0 30.03175u 1m 30.032u 0 30.03225u 1m 30.0325u 0
+ 30.03275u 1m 30.033u 0 30.03325u 1m 30.0335u 0 30.03375u 1m 30.034u 0 30.03425u 1m 30.0345u 0
+ 30.03475u 1m 30.035u 0 30.03525u 1m 30.0355u 0 30.03575u 1m 30.036u 0 30.03625u 1m 30.0365u 0
+ 30.03675u 1m 30.037u 0 30.03725u 1m 30.0375u 0 30.03775u 1m 30.038u 0 30.03825u 1m 30.0385u 0
+ 30.03875u 1m 30.039u 0 30.03925u 1m 30.0395u 0 30.03975u 1m 30.04u 0 30.04025u 1m 30.0405u 0
+ 30.04075u 1m 30.041u 0 30.04125u 1m 30.0415u 0 30.04175u 1m 30.042u 0 30.04225u 1m 30.0425u 0
+ 30.04275u 1m 30.043u 0 30.04325u 1m 30.0435u 0 30.04375u 1m 30.044u 0 30.04425u 1m 30.0445u 0
+ 30.04475u 1m 30.045u 0 30.04525u 1m 30.0455u 0 30.04575u 1m 30.046u 0 30.04625u 1m 30.0465u 0
+ 30.04675u 1m 30.047u 0 30.04725u 1m 30.0475u 0 30.04775u 1m 30.048u 0 30.04825u 1m 30.0485u 0
+ 30.04875u 1m 30.049u 0 30.04925u 1m 30.0495u 0 30.04975u 1m 30.05u 0 30.05025u 1m 30.0505u 0
+ 30.05075u 1m 30.051u 0 30.05125u 1m 30.0515u 0 30.05175u 1m 30.052u 0 30.05225u 1m 30.0525u 0
+ 30.05275u 1m 30.053u 0 30.05325u 1m 30.0535u 0 30.05375u 1m 30.054u 0 30.05425u 1m 30.0545u 0
+ 30.05475u 1m 30.055u 0 30.05525u 1m 30.0555u 0 30.05575u 1m 30.056u 0 30.05625u 1m 30.0565u 0
+ 30.05675u 1m 30.057u 0 30.05725u 1m 30.0575u 0 30.05775u 1m 30.058u 0 30.05825u 1m 30.0585u 0
+ 30.05875u 1m 30.059u 0 30.05925u 1m 30.0595u 0 30.05975u 1m 30.06u 0 37.495u 0 37.49525u 1m
+ 37.4955u 0 37.49575u 1m 37.496u 0 37.49625u 1m 37.4965u 0 37.49675u 1m 37.497u 0 37.49725u 1m
+ 37.4975u 0 37.49775u 1m 37.498u 0 37.49825u 1m 37.4985u 0 37.49875u 1m 37.499u 0 37.49925u 1m
+ 37.4995u 0 37.49975u 1m 37.5u 0 37.50025u 1m 37.5005u 0 37.50075u 1m 37.501u 0 37.50125u 1m
+ 37.5015u 0 37.50175u 1m 37.502u 0 37.50225u 1m 37.5025u 0 37.50275u 1m 37.503u 0 37.50325u 1m
+ 37.5035u 0 37.50375u 1m 37.504u 0 37.50425u 1m 37.5045u 0 37.50475u 1m 37.505u 0 37.50525u 1m
+ 37.5055u 0 37.50575u 1m 37.506u 0 37.50625u 1m 37.5065u 0 37.50675u 1m 37.507u 0 37.50725u 1m
+ 37.5075u 0 37.50775u 1m 37.508u 0 37.50825u 1m 37.5085u 0 37.50875u 1m 37.509u 0 37.50925u 1m
+ 37.5095u 0 37.50975u 1m 37.51u 0 37.51025u 1m 37.5105u 0 37.51075u 1m 37.511u 0 37.51125u 1m
+ 37.5115u 0 37.51175u 1m 37.512u 0 37.51225u 1m 37.5125u 0 37.51275u 1m 37.513u 0 37.51325u 1m
+ 37.5135u 0 37.51375u 1m 37.514u 0 37.51425u 1m 37.5145u 0 37.51475u 1m 37.515u 0 37.51525u 1m
+ 37.5155u 0 37.51575u 1m 37.516u 0 37.51625u 1m 37.5165u 0 37.51675u 1m 37.517u 0 37.51725u 1m
+ 37.5175u 0 37.51775u 1m 37.518u 0 37.51825u 1m 37.5185u 0 37.51875u 1m 37.519u 0 37.51925u 1m
+ 37.5195u 0 37.51975u 1m 37.52u 0 37.52025u 1m 37.5205u 0 37.52075u 1m 37.521u 0 37.52125u 1m
+ 37.5215u 0 37.52175u 1m 37.522u 0 37.52225u 1m 37.5225u 0 37.52275u 1m 37.523u 0 37.52325u 1m
+ 37.5235u 0 37.52375u 1m 37.524u 0 37.52425u 1m 37.5245u 0 37.52475u 1m 37.525u 0 37.52525u 1m
+ 37.5255u 0 37.52575u 1m 37.526u 0 37.52625u 1m 37.5265u 0 37.52675u 1m 37.527u 0 37.52725u 1m
+ 37.5275u 0 37.52775u 1m 37.528u 0 37.52825u 1m 37.5285u 0 37.52875u 1m 37.529u 0 37.52925u 1m
+ 37.5295u 0 37.52975u 1m 37.53u 0 37.53025u 1m 37.5305u 0 37.53075u 1m 37.531u 0 37.53125u 1m
+ 37.5315u 0 37.53175u 1m 37.532u 0 37.53225u 1m 37.5325u 0 37.53275u 1m 37.533u 0 37.53325u 1m
+ 37.5335u 0 37.53375u 1m 37.534u 0 37.53425u 1m 37.5345u 0 37.53475u 1m 37.535u 0 50u 0
+ ) r=0
RGRID grid 0 1g
.end
