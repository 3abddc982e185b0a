# ctrl decision write gated by the comparator clock

ctrl keeps the last comparator decision in a cross-coupled pair (decision, decision_n) that DECP ('high') and DECN ('low') write through lvt NMOS stacks. ctrl also makes the comparator's clock. CLK is high in state 11 of every second ring period (phase low), from the rising TAPB edge to the falling TAPA edge. While CLK is low the comparator precharges and both outputs sit at VSS. While it is high one output resolves to VOUT.

## Cause

Each write stack was a single lvt NMOS on DECP or DECN, so the latch took whatever the comparator's outputs showed, at any time. The comparator-tail note found that with a coarse time step the comparator's latch flips for one or two time points as CLK falls, and the output that should stay low rises to between 0.87 and 1.75 V for about 1.5 ns. An ungated stack takes such a flip as a new decision. The wrong decision then holds for a whole comparator period and sets the sign of the next UP or DN pulse.

The ctrl block bench with a planted flip shows it at tt: with the previous ctrl, all 24 decisions (three copies, eight comparator periods) were overwritten by the flip at the fall of CLK.

## Fix

The old CLK decoder is kept as it was and renamed `sample`: state 11 with phase low. CLK is now sample through two inverters, and each write stack has an NMOS gated by sample at its latch end. The write window closes on the falling TAPA edge as before, and CLK follows it down 0.35 ns (ff, 70 C) to 176 ns (ss, 0 C) later. The comparator only starts its precharge after that.

| Device | Size | Role |
|---|---|---|
| Xsample_p0 to p2, Xsample_n0 to n2 | as the old Xclk devices | decoder of state 11 with phase low |
| Xsample_inv_p | 0.42/1 pfet | weak pull-up, so sample_n (and the fall of CLK) waits until sample is near VSS |
| Xsample_inv_n | 0.42/0.15 nfet | |
| Xclk_p, Xclk_n | 0.42/0.35 pfet, 0.42/0.15 nfet | CLK driver, as strong as the old three 1.26 um PMOS in series |
| Xdecp_gate, Xdecn_gate | 0.84/0.15 nfet | write enable at the latch end of each stack, as wide as the lvt input |

- With L = 0.35 for Xsample_inv_p, the inverter switched with sample still at 0.5 V at ss, 0 C, because the PMOS is the stronger device there near mid-rail. With L = 1 sample is below 16 mV at every corner when the planted flip starts.
- The enable sits at the latch end so that, while the window is closed, the DECP and DECN gates couple into the stack's internal node and not into the latch node.
- The window opens one inverter delay before CLK rises. Both outputs are still precharged low then, so nothing is written early. The decision instant moves later by the same two gate delays.
- Every other rule of the block is unchanged. The block has 123 FETs (117 before), and the header now states the exception that the decision latch is written in the state in which its data change.

## Block bench

benches/blocks/ctrl.sp (tt), ctrl_ss_cold.sp and ctrl_ff_hot.sp share ctrl.inc. They run three copies of ctrl (one from a short reset, two from opposite presets with RST_N held high) for 16 ring periods, that is eight comparator periods. Stand-ins answer CLK with VOUT-level pulses on DECP or DECN after a pattern, 'low' for three comparator periods and 'high' after.

| Deck | Models, temperature | VIN | VB | VOUT | Ring period | Tap edges |
|---|---|---|---|---|---|---|
| ctrl.sp | tt, 27 C | 0.6 V | 1.2 V | 1.04 V | 28 us | 140 ns |
| ctrl_ss_cold.sp | ss, 0 C | 0.45 V | 0.9 V | 0.78 V | 100 us | 500 ns |
| ctrl_ff_hot.sp | ff, 70 C | 1.0 V | 1.8 V | 1.73 V | 25 us | 20 ns |

The flip is planted in the stand-in, not in ctrl. As CLK falls through 0.8 VB the winning output drops and the losing output is driven to VOUT for a two-hundredth of the ring period (140 ns at tt). 0.8 VB is earlier than the comparator's own precharge, whose reset PMOS turn on below VOUT - |Vtp| (about 0.7 VB at ff, 70 C and lower elsewhere). The comparator shows the flip for about 1.5 ns, but a pulse that short fell between two time steps at ss, 0 C, where the bench steps 250 ns across the CLK fall. The pattern change was moved from 6.6 to 7.0 ring periods, because at 6.6 it fell exactly on a CLK fall and was itself a flip at the edge.

For every CLK pulse of every copy the bench checks the decision a tenth of a period after CLK falls against the pattern. Where the decision changes, it measures the write time from the rise of CLK and the time left to the close of the window. It also measures the time from the close of the window to the start of the flip, and the level of sample at that instant.

| Corner | ctrl | decision_errors | decision_writes | write_time_max_ns | write_margin_min_ns | close_to_flip_min_ns | sample_at_flip_max_v |
|---|---|---|---|---|---|---|---|
| tt | previous | 24 | 20 | 8.2 | 8546 | -0.5 | 0.96 |
| tt | gated | 0 | 5 | 1.8 | 8558 | 1.9 | 0.012 |
| ss_cold | gated | 0 | 5 | 243 | 31681 | 176 | 0.016 |
| ff_hot | gated | 0 | 5 | 0.7 | 7516 | -1.7 | 1.58 |

For the previous ctrl, a scratch copy named CLK as sample, so its last two figures only show that nothing closes before CLK falls. The bench counts a write in almost every pulse there, because each pulse has to undo the flip of the pulse before. At tt and ff the decision changes within the time step in which CLK rises. At ss, 0 C the stand-in's 20 kOhm and 10 fF and the lvt input at 0.78 V set it.

At ff, 70 C the bench takes the whole fall of CLK in one time step of about 5.6 ns, so its last two figures are interpolations across that step and say nothing about the order of the edges. A scratch copy with one copy of ctrl and a 20 ps grid across its first CLK fall resolves them:

| Event (ff, 70 C, after the falling TAPA source edge) | Time |
|---|---|
| tap_a through VB/2 | 33.45 ns |
| sample through VB/2 | 34.39 ns |
| sample_n through VB/2 | 34.71 ns |
| CLK through 0.8 VB, flip starts | 34.74 ns |
| DECP (planted flip) through VOUT/2 | 34.92 ns |

sample is at 4.8 mV when the flip starts, and the decision stays within 9 mV of VSS.

## Whole circuit

The steady bench at tt (`signoff sim signoff/realift.toml steady --corner tt`) gave:

| Figure | Previous ctrl | Gated write |
|---|---|---|
| eff_pct | 69.9 | 70.06 |
| ratio | 1.781 | 1.7793 |
| step_dev_pct | 3.14 | 2.74 |
| vout_min (V) | 0.991 | 0.9907 |
| ripple_mv | 71 | 68.7 |

The ratio moved by -0.09%, within what a later decision instant of a few hundred picoseconds and a changed time-step sequence can explain. step_dev_pct moved by 0.4 points, which we did not trace to a waveform. The reversal described below is present in both versions and may set part of that spread.

To see the decisions themselves we ran scratch copies of the steady run folder with CLK, DECP, DECN, the decision latch and sample saved, and the run cut to its first 20 ring periods (10 decisions), once with the previous ctrl and once with the gated one. In neither run did the losing output rise after a fall of CLK, so at tt the flip that this change removes did not occur in the whole circuit. The time steps across the falls of CLK were 3 to 50 ns.

Both runs show a different flip instead. In the tenth comparator period the comparator resolved 'high', held it at full swing for about 11 us, and then reversed to 'low' within one 23 ns time step while CLK was still high. It happened on the falling TAPA edge, with the tap at about half of VIN, so before the tap shifter had switched:

| Time (gated run) | TAPA / VIN | sample | CLK | DECP | DECN | decision |
|---|---|---|---|---|---|---|
| 525.915 us | 0.86 | 1.141 V | 1.141 V | 1.083 V | 0 | 1.141 V |
| 525.939 us | 0.15 | 1.133 V | 1.139 V | 0.980 V | 0.606 V | 0.205 V |
| 525.943 us | 0.01 | 1.141 V | 1.137 V | 0.03 V | 1.062 V | 0 |
| 525.973 us | 0.01 | 0.017 V | 1.130 V | 0 | 1.082 V | 0 |

The run with the previous ctrl shows the same reversal at 527.418 us.

The write window closes on that same TAPA edge but only after the shifter, about 30 ns after the reversal, so the reversed decision is written by both versions of ctrl. A window derived from the taps cannot close earlier than this edge. Only a write that locks after the first resolved decision, or a comparator that holds its decision through the ring edge, removes it. We did not find the cause inside the comparator, since its internal nodes were not saved.

## Commands and cost

From benches/blocks: `ngspice -b ctrl.sp`, `ngspice -b ctrl_ss_cold.sp` and `ngspice -b ctrl_ff_hot.sp`, 107, 114 and 102 CPU-s each including the 12 s .lib call. The previous ctrl ran in a scratch copy of ctrl.sp (80 CPU-s), and the 20 ps grid at ff in a scratch deck (26 CPU-s).

From the worktree root: `signoff sim signoff/realift.toml steady --corner tt`, 3776 CPU-s (100 ring periods). The two 20-period scratch copies of its run folder took 546 CPU-s (previous ctrl) and 480 CPU-s (gated write).

## Not run

- steady at ss_cold and ff_hot, and the startup, idle and stress benches with the gated write.
- The ctrl block benches at reltol 1e-4 and from a failed operating point.
- A fine time grid at tt and ss, 0 C (the bench's own steps resolve the edges there) and at ff, 70 C beyond the one scratch fall.
- The comparator block benches. benches/blocks/comparator.inc copies the previous clock decoder as its CLK driver, without the two inverters, so its clock now switches two gate delays earlier than ctrl's.

The reversal at the falling TAPA edge is now kept out by a lock that closes the write once the answer is in (decision-lock note).
