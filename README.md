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
| ctrl | spice/ctrl.spice | VB | two tap shifters, divide by 2 from the Gray states of two taps, PH_R and PH_C, static decision latch with a lock on the first answer, pump pulses, slew, hold |
| pump | spice/pump.spice | VB | replica-scaled charge pump on an 18 pF VCON capacitor, capacitive proportional kick, floor flag, reset to VB |
| por | spice/por.spice | VB | undervoltage reset on VB, 0.7 V rising, 0.6 V falling; released only once VCON is near the top |
| realift | spice/realift.spice | | top level |

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VIN | supply in | 0.45 to 1.0 V | harvested rail |
| VOUT | supply out | 1.73 x VIN | storage capacitor (100 pF in every bench) |
| VSS | ground | 0 V | |
| TRIM2..TRIM0 | static in | low = VSS, high = VIN to VOUT | ratio trim, 100 nominal, about 3% a code |

## Results

Figures come from the schematic core unless they say extracted, so a "met" below is met with the schematic core; the drawn core is not yet in these benches (core-extracted-benches on the pending list), and the rows it already misses are marked; ngspice 45, gmin = 1e-15 S. They are from `signoff sim` runs of each bench on this revision's circuit, with ctrl's decision lock. Corners: tt (27 C), ss_cold (ss, 0 C), ff_hot (ff, 70 C); each row runs at the VIN the specification names.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical (VOUT/VIN, 0.6 V, 1 uA) | 1.6608 to 1.7992 | 1.782, met | | | steady |
| function (VOUT/VIN, 0.6 V, 1 uA) | 1.557 to 1.903 | 1.782, met; with the drawn core a power-up at 0.6 V leaves the loop at its fast end, where it does not regulate | 1.825, met; with the drawn core the loop does not regulate (it stays at its fast end) | 1.784, met | steady |
| efficiency (0.6 V, 1 uA; binds with the core extracted) | at least 50% | 68.9%, met; missed with the drawn core: a power-up at 0.6 V leaves the loop at its fast end | 77.0%, met; missed with the drawn core: the loop stays at its fast end, where the extracted core delivers less than the load | 55.0%, met | steady |
| load_step (1 to 1.1 to 1 uA) | at most 4% | 3.50%, met | 3.29%, met | 0.30%, met | steady |
| vcon_drift (project row: VCON's drift between pump pulses over a comparator period, against the pump's step; 0.6 V, 1 uA) | at most 10% | 0.8%, met | 0.2%, met | 8.7%, met | steady |
| startup_time (0.45 V, 1 uA) | at most 100 us | 74.6 us, met; missed with the drawn core | no value: the ring first falls at 89 us | 19.8 us, met | startup |
| idle_power (0.6 V, no load, from inside the hold) | at most 10 nW | 8.43 nW, met; with the drawn core the loop can stay at its fast end with no load, far above the limit | | | idle |
| noload_idle_power (project row: idle power once the loop has walked into the hold from VCON 0.311 V) | at most 10 nW | no value: no hold within the bench's 24 ring periods | | | noload |
| noload_wrong_pulses (project row: UP pulses in that walk) | 0 | 2, missed | | | noload |
| device_voltage (1.0 V, project row) | at most 1.95 V | | 2.90 V (a stage's lifted gb against the substrate), missed | 2.80 V (the same node), missed | stress |
| efficiency_stretch | 70% | 68.9%, missed | | | steady |
| idle_power_stretch | 2 nW | 8.43 nW, missed | | | idle |
| trimmed ratio, ripple, untrimmed ratio | as specified | not run in sign-off | ratio_trimmed_min missed: at 0.45 V the core's fast end delivers less than 1 uA | | trim (make trim) |
| model, logic, flow rows | as specified | not built | | | |

The steady bench also prints vout_min (the lowest VOUT before the load step: 0.987, 0.986 and 1.001 V) and ripple_mv (60.8, 57.2 and 59.0 mV at tt, ss_cold and ff_hot, against the ripple row's 20 mV). The loop overshoots after the preset and settles slowly, so the load-step figures depend on where the step lands on that descent: they moved by up to a point between revisions (3.01%, 0.16% and 1.34% before the decision lock, 3.88%, 0.27% and 3.93% on the revision before; loop-settling on the pending list). Start-up t90 is taken against VOUT at the end of its window, which is the fast-end level (1.92 VIN at tt) that VOUT keeps for milliseconds after release while the loop walks VCON down from the top; that level is above the regulated value, so t90 is the later of the two crossings (startup-budget note). At ff_hot the efficiency fell from 61.6% to 54.5% with the 20 pF VB doublers, which their drivers are suspected to cost (doubler-run-cost on the pending list); it is 55.0% on this revision.

### Core layout

The core (five abutting stage slices, the VB rail and the bias devices) is drawn by layout/core.tcl from the kit's Magic generators; doc/core-layout.png shows it. `signoff run signoff/core.toml` passes DRC (KLayout and Magic), LVS and extraction for the stage slice (220 x 675.5 um) and the core (1623.0 x 691.5 um). Its row, the current the extracted core delivers at its fast end into VOUT held at 1.73 VIN, is 7.73 uA at tt against 1.2 uA, has no value at ss_cold (fewer than twelve ring edges within 3 ms) and is negative at ff_hot (extracted, -85.4 uA, same run). The first floorplan's wiring is ten to sixty times the schematic's wire-load estimates on the ring nodes, so the whole-circuit benches above still simulate the schematic core (core-layout note; signoff/pending).

The one-stage edge delay at ss_cold with VCON at its fast end is 9.1 us (0.85 us at tt), from `make stage` (benches/stage.sp) on an earlier revision. Every open row is on signoff/pending with its reason. .ci/run prints the CPU time of the whole sign-off run, summed over its ngspice runs: 11,980 CPU-s (199.7 minutes) over 13 runs and 3,111 s of wall time on a clean clone of commit 44af2a6, with the decision lock and the noload bench, while other simulations shared the machine at first; before them, 8,879 CPU-s (148.0 minutes) over 12 runs, 2,533 s of wall time, in the run on a clean clone of commit 698e910 on an eight-core machine (steady 2,296, 2,301 and 2,176 s at tt, ss_cold and ff_hot; idle 462 s; start-up 196, 17 and 602 s; stress 362 and 178 s; the core's fast-end row 290 s). A second run of the same circuit (commit 15f2e98), while other simulations shared the machine, took 11,809 CPU-s and 3,927 s with the same figures, and the previous revision's circuit took 12,091 and 13,155 CPU-s in two runs on an earlier day, so the figure moves with the machine and its load (ci-cpu-budget on the pending list).

## Use

Two commands, from the project's root:

```
make signoff    # the main job: draws the core (make layout), then signoff run on every configuration in signoff/
make test       # the tests of the trim procedure and of the bench measurements
```

Both create build/venv with the Python packages of requirements.txt. The project needs tools that come with the machine: ngspice 45, Magic (with netgen and KLayout, which signoff runs for DRC and LVS), the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, the list of rows, parts and faults that are not met or not built yet, with the best figure of each. `make steady CORNER=ss_cold` (likewise startup, idle and noload) runs one bench at one corner while designing. `make trim`, `make stage` and `make core-fast` add benches that are not part of the sign-off run to a copy of the configuration in build/.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| benches/ | ngspice decks of the sign-off benches; benches/blocks/ holds plain block benches |
| measure/ | figures computed from the waveforms the decks write |
| trim/ | the production trim procedure and its bench on ngspice |
| tests/ | tests of trim/ and measure/ |
| layout/ | the Magic Tcl script that draws the core from the kit's device generators, and the writer of its LVS netlist |
| signoff/ | sign-off configurations (realift.toml for the whole circuit, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | design review, the plan's second revision, design notes and the layout picture |
