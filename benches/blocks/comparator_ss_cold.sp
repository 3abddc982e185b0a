* comparator block bench at ss, 0 C, VIN 0.45 V: tail level, offset and decision time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vin=0.45 vout=0.78 vb=0.9 period=100u tedge=50n tstep=0.2u
.include ../../spice/comparator.spice
* Gear, as in the stress bench: trap rings on the tail and on CLK at the CLK edges
.option method=gear
.include comparator.inc

* TIME GRID
* Breakpoints every 4 ns for 2 us after each CLK rise, where the latch takes about 1.1 us,
* and every 1 ns for 250 ns across the reset.
VGRID grid 0 pwl(
+ 0u 0 119.98u 0 119.984u 1m 119.988u 0 119.992u 1m 119.996u 0 120u 1m 120.004u 0
+ 120.008u 1m 120.012u 0 120.016u 1m 120.02u 0 120.024u 1m 120.028u 0 120.032u 1m 120.036u 0
+ 120.04u 1m 120.044u 0 120.048u 1m 120.052u 0 120.056u 1m 120.06u 0 120.064u 1m 120.068u 0
+ 120.072u 1m 120.076u 0 120.08u 1m 120.084u 0 120.088u 1m 120.092u 0 120.096u 1m 120.1u 0
+ 120.104u 1m 120.108u 0 120.112u 1m 120.116u 0 120.12u 1m 120.124u 0 120.128u 1m 120.132u 0
+ 120.136u 1m 120.14u 0 120.144u 1m 120.148u 0 120.152u 1m 120.156u 0 120.16u 1m 120.164u 0
+ 120.168u 1m 120.172u 0 120.176u 1m 120.18u 0 120.184u 1m 120.188u 0 120.192u 1m 120.196u 0
+ 120.2u 1m 120.204u 0 120.208u 1m 120.212u 0 120.216u 1m 120.22u 0 120.224u 1m 120.228u 0
+ 120.232u 1m 120.236u 0 120.24u 1m 120.244u 0 120.248u 1m 120.252u 0 120.256u 1m 120.26u 0
+ 120.264u 1m 120.268u 0 120.272u 1m 120.276u 0 120.28u 1m 120.284u 0 120.288u 1m 120.292u 0
+ 120.296u 1m 120.3u 0 120.304u 1m 120.308u 0 120.312u 1m 120.316u 0 120.32u 1m 120.324u 0
+ 120.328u 1m 120.332u 0 120.336u 1m 120.34u 0 120.344u 1m 120.348u 0 120.352u 1m 120.356u 0
+ 120.36u 1m 120.364u 0 120.368u 1m 120.372u 0 120.376u 1m 120.38u 0 120.384u 1m 120.388u 0
+ 120.392u 1m 120.396u 0 120.4u 1m 120.404u 0 120.408u 1m 120.412u 0 120.416u 1m 120.42u 0
+ 120.424u 1m 120.428u 0 120.432u 1m 120.436u 0 120.44u 1m 120.444u 0 120.448u 1m 120.452u 0
+ 120.456u 1m 120.46u 0 120.464u 1m 120.468u 0 120.472u 1m 120.476u 0 120.48u 1m 120.484u 0
+ 120.488u 1m 120.492u 0 120.496u 1m 120.5u 0 120.504u 1m 120.508u 0 120.512u 1m 120.516u 0
+ 120.52u 1m 120.524u 0 120.528u 1m 120.532u 0 120.536u 1m 120.54u 0 120.544u 1m 120.548u 0
+ 120.552u 1m 120.556u 0 120.56u 1m 120.564u 0 120.568u 1m 120.572u 0 120.576u 1m 120.58u 0
+ 120.584u 1m 120.588u 0 120.592u 1m 120.596u 0 120.6u 1m 120.604u 0 120.608u 1m 120.612u 0
+ 120.616u 1m 120.62u 0 120.624u 1m 120.628u 0 120.632u 1m 120.636u 0 120.64u 1m 120.644u 0
+ 120.648u 1m 120.652u 0 120.656u 1m 120.66u 0 120.664u 1m 120.668u 0 120.672u 1m 120.676u 0
+ 120.68u 1m 120.684u 0 120.688u 1m 120.692u 0 120.696u 1m 120.7u 0 120.704u 1m 120.708u 0
+ 120.712u 1m 120.716u 0 120.72u 1m 120.724u 0 120.728u 1m 120.732u 0 120.736u 1m 120.74u 0
+ 120.744u 1m 120.748u 0 120.752u 1m 120.756u 0 120.76u 1m 120.764u 0 120.768u 1m 120.772u 0
+ 120.776u 1m 120.78u 0 120.784u 1m 120.788u 0 120.792u 1m 120.796u 0 120.8u 1m 120.804u 0
+ 120.808u 1m 120.812u 0 120.816u 1m 120.82u 0 120.824u 1m 120.828u 0 120.832u 1m 120.836u 0
+ 120.84u 1m 120.844u 0 120.848u 1m 120.852u 0 120.856u 1m 120.86u 0 120.864u 1m 120.868u 0
+ 120.872u 1m 120.876u 0 120.88u 1m 120.884u 0 120.888u 1m 120.892u 0 120.896u 1m 120.9u 0
+ 120.904u 1m 120.908u 0 120.912u 1m 120.916u 0 120.92u 1m 120.924u 0 120.928u 1m 120.932u 0
+ 120.936u 1m 120.94u 0 120.944u 1m 120.948u 0 120.952u 1m 120.956u 0 120.96u 1m 120.964u 0
+ 120.968u 1m 120.972u 0 120.976u 1m 120.98u 0 120.984u 1m 120.988u 0 120.992u 1m 120.996u 0
+ 121u 1m 121.004u 0 121.008u 1m 121.012u 0 121.016u 1m 121.02u 0 121.024u 1m 121.028u 0
+ 121.032u 1m 121.036u 0 121.04u 1m 121.044u 0 121.048u 1m 121.052u 0 121.056u 1m 121.06u 0
+ 121.064u 1m 121.068u 0 121.072u 1m 121.076u 0 121.08u 1m 121.084u 0 121.088u 1m 121.092u 0
+ 121.096u 1m 121.1u 0 121.104u 1m 121.108u 0 121.112u 1m 121.116u 0 121.12u 1m 121.124u 0
+ 121.128u 1m 121.132u 0 121.136u 1m 121.14u 0 121.144u 1m 121.148u 0 121.152u 1m 121.156u 0
+ 121.16u 1m 121.164u 0 121.168u 1m 121.172u 0 121.176u 1m 121.18u 0 121.184u 1m 121.188u 0
+ 121.192u 1m 121.196u 0 121.2u 1m 121.204u 0 121.208u 1m 121.212u 0 121.216u 1m 121.22u 0
+ 121.224u 1m 121.228u 0 121.232u 1m 121.236u 0 121.24u 1m 121.244u 0 121.248u 1m 121.252u 0
+ 121.256u 1m 121.26u 0 121.264u 1m 121.268u 0 121.272u 1m 121.276u 0 121.28u 1m 121.284u 0
+ 121.288u 1m 121.292u 0 121.296u 1m 121.3u 0 121.304u 1m 121.308u 0 121.312u 1m 121.316u 0
+ 121.32u 1m 121.324u 0 121.328u 1m 121.332u 0 121.336u 1m 121.34u 0 121.344u 1m 121.348u 0
+ 121.352u 1m 121.356u 0 121.36u 1m 121.364u 0 121.368u 1m 121.372u 0 121.376u 1m 121.38u 0
+ 121.384u 1m 121.388u 0 121.392u 1m 121.396u 0 121.4u 1m 121.404u 0 121.408u 1m 121.412u 0
+ 121.416u 1m 121.42u 0 121.424u 1m 121.428u 0 121.432u 1m 121.436u 0 121.44u 1m 121.444u 0
+ 121.448u 1m 121.452u 0 121.456u 1m 121.46u 0 121.464u 1m 121.468u 0 121.472u 1m 121.476u 0
+ 121.48u 1m 121.484u 0 121.488u 1m 121.492u 0 121.496u 1m 121.5u 0 121.504u 1m 121.508u 0
+ 121.512u 1m 121.516u 0 121.52u 1m 121.524u 0 121.528u 1m 121.532u 0 121.536u 1m 121.54u 0
+ 121.544u 1m 121.548u 0 121.552u 1m 121.556u 0 121.56u 1m 121.564u 0 121.568u 1m 121.572u 0
+ 121.576u 1m 121.58u 0 121.584u 1m 121.588u 0 121.592u 1m 121.596u 0 121.6u 1m 121.604u 0
+ 121.608u 1m 121.612u 0 121.616u 1m 121.62u 0 121.624u 1m 121.628u 0 121.632u 1m 121.636u 0
+ 121.64u 1m 121.644u 0 121.648u 1m 121.652u 0 121.656u 1m 121.66u 0 121.664u 1m 121.668u 0
+ 121.672u 1m 121.676u 0 121.68u 1m 121.684u 0 121.688u 1m 121.692u 0 121.696u 1m 121.7u 0
+ 121.704u 1m 121.708u 0 121.712u 1m 121.716u 0 121.72u 1m 121.724u 0 121.728u 1m 121.732u 0
+ 121.736u 1m 121.74u 0 121.744u 1m 121.748u 0 121.752u 1m 121.756u 0 121.76u 1m 121.764u 0
+ 121.768u 1m 121.772u 0 121.776u 1m 121.78u 0 121.784u 1m 121.788u 0 121.792u 1m 121.796u 0
+ 121.8u 1m 121.804u 0 121.808u 1m 121.812u 0 121.816u 1m 121.82u 0 121.824u 1m 121.828u 0
+ 121.832u 1m 121.836u 0 121.84u 1m 121.844u 0 121.848u 1m 121.852u 0 121.856u 1m 121.86u 0
+ 121.864u 1m 121.868u 0 121.872u 1m 121.876u 0 121.88u 1m 121.884u 0 121.888u 1m 121.892u 0
+ 121.896u 1m 121.9u 0 121.904u 1m 121.908u 0 121.912u 1m 121.916u 0 121.92u 1m 121.924u 0
+ 121.928u 1m 121.932u 0 121.936u 1m 121.94u 0 121.944u 1m 121.948u 0 121.952u 1m 121.956u 0
+ 121.96u 1m 121.964u 0 121.968u 1m 121.972u 0 121.976u 1m 121.98u 0 121.984u 1m 121.988u 0
+ 121.992u 1m 121.996u 0 122u 1m 149.98u 0 149.981u 1m 149.982u 0 149.983u 1m 149.984u 0
+ 149.985u 1m 149.986u 0 149.987u 1m 149.988u 0 149.989u 1m 149.99u 0 149.991u 1m 149.992u 0
+ 149.993u 1m 149.994u 0 149.995u 1m 149.996u 0 149.997u 1m 149.998u 0 149.999u 1m 150u 0
+ 150.001u 1m 150.002u 0 150.003u 1m 150.004u 0 150.005u 1m 150.006u 0 150.007u 1m 150.008u 0
+ 150.009u 1m 150.01u 0 150.011u 1m 150.012u 0 150.013u 1m 150.014u 0 150.015u 1m 150.016u 0
+ 150.017u 1m 150.018u 0 150.019u 1m 150.02u 0 150.021u 1m 150.022u 0 150.023u 1m 150.024u 0
+ 150.025u 1m 150.026u 0 150.027u 1m 150.028u 0 150.029u 1m 150.03u 0 150.031u 1m 150.032u 0
+ 150.033u 1m 150.034u 0 150.035u 1m 150.036u 0 150.037u 1m 150.038u 0 150.039u 1m 150.04u 0
+ 150.041u 1m 150.042u 0 150.043u 1m 150.044u 0 150.045u 1m 150.046u 0 150.047u 1m 150.048u 0
+ 150.049u 1m 150.05u 0 150.051u 1m 150.052u 0 150.053u 1m 150.054u 0 150.055u 1m 150.056u 0
+ 150.057u 1m 150.058u 0 150.059u 1m 150.06u 0 150.061u 1m 150.062u 0 150.063u 1m 150.064u 0
+ 150.065u 1m 150.066u 0 150.067u 1m 150.068u 0 150.069u 1m 150.07u 0 150.071u 1m 150.072u 0
+ 150.073u 1m 150.074u 0 150.075u 1m 150.076u 0 150.077u 1m 150.078u 0 150.079u 1m 150.08u 0
+ 150.081u 1m 150.082u 0 150.083u 1m 150.084u 0 150.085u 1m 150.086u 0 150.087u 1m 150.088u 0
+ 150.089u 1m 150.09u 0 150.091u 1m 150.092u 0 150.093u 1m 150.094u 0 150.095u 1m 150.096u 0
+ 150.097u 1m 150.098u 0 150.099u 1m 150.1u 0 150.101u 1m 150.102u 0 150.103u 1m 150.104u 0
+ 150.105u 1m 150.106u 0 150.107u 1m 150.108u 0 150.109u 1m 150.11u 0 150.111u 1m 150.112u 0
+ 150.113u 1m 150.114u 0 150.115u 1m 150.116u 0 150.117u 1m 150.118u 0 150.119u 1m 150.12u 0
+ 150.121u 1m 150.122u 0 150.123u 1m 150.124u 0 150.125u 1m 150.126u 0 150.127u 1m 150.128u 0
+ 150.129u 1m 150.13u 0 150.131u 1m 150.132u 0 150.133u 1m 150.134u 0 150.135u 1m 150.136u 0
+ 150.137u 1m 150.138u 0 150.139u 1m 150.14u 0 150.141u 1m 150.142u 0 150.143u 1m 150.144u 0
+ 150.145u 1m 150.146u 0 150.147u 1m 150.148u 0 150.149u 1m 150.15u 0 150.151u 1m 150.152u 0
+ 150.153u 1m 150.154u 0 150.155u 1m 150.156u 0 150.157u 1m 150.158u 0 150.159u 1m 150.16u 0
+ 150.161u 1m 150.162u 0 150.163u 1m 150.164u 0 150.165u 1m 150.166u 0 150.167u 1m 150.168u 0
+ 150.169u 1m 150.17u 0 150.171u 1m 150.172u 0 150.173u 1m 150.174u 0 150.175u 1m 150.176u 0
+ 150.177u 1m 150.178u 0 150.179u 1m 150.18u 0 150.181u 1m 150.182u 0 150.183u 1m 150.184u 0
+ 150.185u 1m 150.186u 0 150.187u 1m 150.188u 0 150.189u 1m 150.19u 0 150.191u 1m 150.192u 0
+ 150.193u 1m 150.194u 0 150.195u 1m 150.196u 0 150.197u 1m 150.198u 0 150.199u 1m 150.2u 0
+ 150.201u 1m 150.202u 0 150.203u 1m 150.204u 0 150.205u 1m 150.206u 0 150.207u 1m 150.208u 0
+ 150.209u 1m 150.21u 0 150.211u 1m 150.212u 0 150.213u 1m 150.214u 0 150.215u 1m 150.216u 0
+ 150.217u 1m 150.218u 0 150.219u 1m 150.22u 0 150.221u 1m 150.222u 0 150.223u 1m 150.224u 0
+ 150.225u 1m 150.226u 0 150.227u 1m 150.228u 0 150.229u 1m 150.23u 0 200u 0
+ ) r=0
RGRID grid 0 1g
.end
