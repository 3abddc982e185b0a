# realift

realift is a hard macro for SKY130 that lifts a harvested rail VIN of 0.45 to 1.0 V to VOUT = 1.73 x VIN and tops up the storage capacitor of a photovoltaic wake-up radio node. It is a self-oscillating switched-capacitor voltage doubler: two stacked ring oscillators, the bottom one between VSS and VIN and the top one between VIN and VOUT, are joined stage by stage through flying capacitors, so the rings are both the clock and the switches. A slow loop compares VOUT/VIN with 1.73 and sets the ring's leakage current, and with it the clipped charge current of every stage, through VCON.

```
 VIN ─┬──────────────────────── core: 5 stages, 5 x 240 pF, VB rail, clips ──► VOUT
      │                                  ▲ VCON          │ TAPA, TAPB, VB
 TRIM ─► divider ─VDIV─► comparator ─DECP/DECN─► ctrl ─UP/DN/SLEW/HOLD─► pump ─VCON
             ▲ PH_R, PH_C ◄──────────────────── ctrl            por ─RST_N─► ctrl, pump, core
```

| Block | File | Supply | Job |
|---|---|---|---|
| core | spice/core.spice, stage.spice, delay.spice | VIN, VOUT, VB | five stages (delay element, buffers, VB-domain drive with non-overlapping bootstrap lifts, four switches, clips, flying capacitor), two VB doublers, VB held near VOUT, reset bypass from VIN to VOUT, clip biases, start-up leak |
| divider | spice/divider.spice | VIN, VOUT, VB | switched MIM divider, 19 Cu over 10 + code Cu, 3-bit trim |
| comparator | spice/comparator.spice | VOUT | StrongARM, lvt input pair |
| ctrl | spice/ctrl.spice | VB | two tap shifters, divide by 2 from the Gray states of two taps, PH_R and PH_C, static decision latch, pump pulses, slew, hold |
| pump | spice/pump.spice | VB | replica-scaled charge pump on an 18 pF VCON capacitor, capacitive proportional kick, floor flag, reset to VB |
| por | spice/por.spice | VB | undervoltage reset on VB, 0.7 V rising, 0.6 V falling |
| realift | spice/realift.spice | | top level |

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VIN | supply in | 0.45 to 1.0 V | harvested rail |
| VOUT | supply out | 1.73 x VIN | storage capacitor (100 pF in every bench) |
| VSS | ground | 0 V | |
| TRIM2..TRIM0 | static in | low = VSS, high = VIN to VOUT | ratio trim, 100 nominal, about 3% a code |

## Results

All figures come from the schematic (no layout is extracted yet), from the sign-off run of this commit (`make signoff`, ngspice 45, gmin = 1e-15 S), bench and corner as named. Corners: tt (27 C), ss_cold (ss, 0 C), ff_hot (ff, 70 C); each row runs at the VIN the specification names.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical (VOUT/VIN, 0.6 V, 1 uA) | 1.6608 to 1.7992 | **1.798, met** (0.001 inside its limit) | | | steady |
| efficiency (0.6 V, 1 uA) | at least 50% | 73.5%, met | 82.4%, met | did not finish in 60 min | steady |
| function (VOUT/VIN, 0.6 V, 1 uA) | 1.557 to 1.903 | 1.798, met | 1.808, met | did not finish in 60 min | steady |
| load_step (1 to 1.1 to 1 uA) | at most 4% | 1.7%, met | 45.4%, missed | did not finish in 60 min | steady |
| startup_time (0.45 V, 1 uA) | at most 100 us | not settled (VOUT 0.27 V) | not settled (VOUT 0 V) | did not finish in 20 min | startup |
| idle_power (0.6 V, no load) | at most 10 nW | 10.9 nW, missed | | | idle |
| efficiency_stretch | 70% | 73.5%, met | | | steady |
| trimmed ratio, ripple, untrimmed ratio | as specified | not run in sign-off | | | trim (make trim) |
| model, logic, flow rows | as specified | not built | | | |

The one-stage edge delay at ss_cold with VCON at its fast end is 8.9 us (0.73 us at tt), from `make stage` (benches/stage.sp); it sized the flying capacitors to 240 pF each. Every open row is on signoff/pending with its reason.

## Use

Two commands, from the project's root:

```
make signoff    # the main job: signoff run on every configuration in signoff/
make test       # the tests of the trim procedure and of the bench measurements
```

Both create build/venv with the Python packages of requirements.txt. The project needs three tools that come with the machine: ngspice 45, the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, the list of rows, parts and faults that are not met or not built yet, with the best figure of each. `make steady CORNER=ss_cold` (likewise startup, idle, trim, stage, core-fast) runs one bench at one corner while designing.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| benches/ | ngspice decks of the sign-off benches; benches/blocks/ holds plain block benches |
| measure/ | figures computed from the waveforms the decks write |
| trim/ | the production trim procedure and its bench on ngspice |
| tests/ | tests of trim/ and measure/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
