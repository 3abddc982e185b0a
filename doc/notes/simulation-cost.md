# Simulation cost of the sign-off run

Every whole-circuit bench starts from presets at its settled state (VOUT, VB, VCON and the flying capacitors, `tran ... uic`) and counts rising edges of the ring tap TAPA in its control block. A run ends at a fixed count of ring periods, never at a time. A watchdog ends it with a failure (ngspice exits with 1) when the next edge does not come within three periods of the last one, or within 100 us where that is longer (200 us for the first edge, 300 us and 1 ms in the idle bench), so a stopped ring or a hold that never releases cannot run on to the end of `tran`. Each run writes its CPU time to cpu.txt in its run folder (measure/cpu.py), also when it fails, and .ci/run prints the sum over all runs of the sign-off run. A run folder without cpu.txt fails that line.

We count cost in Newton iterations per ring period, which `rusage all` gives exactly at the end of each deck. CPU seconds per iteration depend on the load of the machine. The runs below were made on the shared 8-core machine with six to eight ngspice runs at once, and their CPU seconds per iteration are about twice the 2.8 ms of the unloaded figure in signoff-notes.md.

## Run plans

The trim bench is not part of the sign-off run in this revision: at the measured cost its three corners with five samples each need several CPU-hours. `make trim` runs it from a copy of the configuration.


| Bench | Corners and samples | Runs | Ring periods per run | Stops at |
|---|---|---|---|---|
| steady | tt, ss_cold, ff_hot | 3 | 100 (4 settle, 16 measured, 20 at 1.1 uA, 60 at 1 uA) | the 100th period after the first edge |
| startup | tt, ss_cold, ff_hot | 3 | set by its own deck (400 us today) | end of `tran` |
| idle | tt | 1 | at most 200 | the first edge after the second release of the hold |
| trim | 3 corners, nominal and 5 samples | 18 | 12 for each reading (2 decisions settle, 4 measured) | the 12th period of each reading |

A trim run makes one reading for each code that the search reads (the nominal code and one to four neighbours) and three readings at the corner's temperature with the code held (VIN 0.45, 0.6 and 1.0 V). At tt the check at 0.6 V is the search reading of the chosen code and is not run again. A typical part needs two search readings, so a run is five readings (four at tt), and a part four codes from nominal needs eight.

The step timing of the steady bench is in the `let` lines at the top of its control block. The difference-equation model of the loop needs about 10 comparator periods at 1.1 uA and 30 at 1 uA, the last 8 of them settled, which is 20 and 60 ring periods. The efficiency, ratio and ripple window is 16 ring periods (8 comparator periods) after 4 periods of settling from the presets.

## Measured at tt

| Bench | Run | Ring periods | Newton iterations | Iterations per period | CPU-s | CPU-s per period |
|---|---|---|---|---|---|---|
| steady | `signoff sim signoff/realift.toml steady --corner tt` | 100.4 | 585,502 | 5,830 | 2,803 | 27.9 |
| trim | `signoff sim signoff/realift.toml trim --corner tt --samples 0`, four readings | 48 | 258,839 | 5,390 | 1,159 | 24.1 |
| trim | the same bench on mismatch sample 1 at tt, first three readings | 36 | 191,869 | 5,330 | | |
| idle | `signoff sim signoff/realift.toml idle --corner tt` | IDLE |
| startup | not run with these benches; its deck is being reworked | | | | | |

A ring period at tt takes about 300 accepted time points and 18 Newton iterations a point. The runs were made on the loaded machine, at about 4.8 ms an iteration.

## Budget

The CI machine has two cores and 120 minutes, so the whole run must stay within about 200 CPU-minutes. At the target of 6 CPU-s a ring period (about 2,100 Newton iterations a period at 2.8 ms each) that is about 2,000 ring periods.

| Bench | Runs | Ring periods, typical | Ring periods, worst | CPU-min at 6 s a period, typical |
|---|---|---|---|---|
| steady | 3 | 300 | 300 | 30 |
| startup | 3 | 180 (allowance) | 180 | 18 |
| idle | 1 | 200 (its budget) | 200 | 20 |
| trim | 18 | 1,010 (84 readings) | 1,660 (138 readings) | 101 |
| total | 25 | 1,690 | 2,340 | 169 |

The typical run fits with about 30 CPU-minutes to spare, which covers the ±12% spread of CPU time on a busy machine. The worst case, every part four codes from nominal at every corner, would take about 234 CPU-minutes, and the trim bench prints the number of ngspice runs it made (`readings`) so that long searches can be seen. Start-up has an allowance of 60 ring periods a run until its deck gets a budget of its own. The idle budget of 200 periods is an upper bound, and its measured length will replace it.

At today's cost the same run does not fit: at about 5,400 Newton iterations a period and 2.8 ms an iteration (15 CPU-s a period, unloaded) it needs about 420 CPU-minutes. The iterations per period must fall by a factor of about 2.5.

## Sign-off run of the revision with the repaired ctrl

`.ci/run` on a clean clone (commit 3889c1b), eight cores with six to eight ngspice runs at once, so each CPU second is inflated against an idle machine:

| Bench | Corner | CPU-s | Result |
|---|---|---|---|
| steady | tt, ss_cold, ff_hot | 3,626, 3,810, 3,777 | 100 ring periods each |
| idle | tt | 2,285 | no hold within 30 periods (budget now 10) |
| startup | tt, ss_cold, ff_hot | 146, 24, 688 | ff_hot runs 107 us at a 0.75 us ring period |
| stress | ss_cold, ff_hot | 500, 289 | |
| fast_end (core.toml) | tt, ss_cold, ff_hot | 338 in all | extracted core |

The total was 15,507 CPU-s (258 minutes) over 12 runs, and 4,233 s of wall time. The steady bench alone is 187 CPU-minutes, so even without idle the run does not fit the 200 CPU-minute budget on this machine's accounting. Ten-period copies of the steady deck at tt showed that the solver settings do not help: the default took 68,579 Newton iterations (15 a time point, 20% of the points rejected), abstol 1e-11 66,073, vntol 1e-5 66,166 and method=gear 84,454 (scratch runs on the circuit with the reset stack).

The next sign-off run (commit 9b7cf05, comparator tail reset, idle budget of 10 periods) took 10,817 CPU-s (180 minutes) over 12 runs and 3,098 s of wall time, with fewer runs beside it on the machine: steady 2,685, 2,724 and 2,817 s, idle 684 s, start-up 136, 17 and 700 s, stress 429 and 246 s, and the extracted core's fast-end row 98, 207 and 74 s. The same steady decks cost about a third more CPU time in the run above, so the budget on the CI machine depends on its load as much as on the circuit.

The sign-off run of the start-up revision (commit 09cea91: 20 pF VB doublers, gated decision write, idle bench from the hold) took 12,091 CPU-s (201.5 minutes) over 12 runs and 3,661 s of wall time: steady 3,351, 3,294 and 2,929 s at tt, ss_cold and ff_hot, idle 418 s (6 ring periods from the hold), start-up 217, 15 and 817 s, stress 397 and 243 s, and the core's fast-end row about 290 s. That is at the 200 CPU-minute budget with the trim bench still outside it. The steady bench is now 160 CPU-minutes of it.

