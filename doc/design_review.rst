Design review
=============

The plan was reviewed twice before circuit work, by reviewers who saw only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix we took (or why none), and the bench or row that covers it.
Rows and benches marked *corners* only show the case once that bench runs at
ss_cold and ff_hot with the row met; until then the row stands in
signoff/pending with its best figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - fatal
     - At ss, 0 C, 0.45 V a stage edge is several gate delays, so five 60 pF
       stages deliver 0.42 uA and the ratio settles near 1.36.
     - t_d measured first on a one-stage bench (8.9 us) and C_s sized by the
       headroom formula to 240 pF.
     - stage bench; ratio_trimmed_min, startup_time (*corners*)
   * - O2
     - fatal
     - A hold after six 'high' decisions fires on ordinary descents and drops
       VOUT by 0.5 V per skipped comparator period.
     - The hold acts only while the pump flags VCON at its floor, and the first
       'low' releases it.
     - load_step; idle_power
   * - O3
     - fatal
     - At 1.0 V the packet and the pump step grow with VIN, giving 25 to 39 mV
       of ripple.
     - The packet is set by the clip (a multiple of the pass device at VCON)
       over a charge phase of about one stage delay, and the pump step by a
       replica of the pass device, not by VIN.
     - ripple (*corners*)
   * - O4
     - serious
     - A PMOS on VCON leaks 0.11 nA at ff, 70 C, 1.0 V and drifts VCON by most
       of a step each comparator period.
     - C_CON is 18 pF. The PMOS that lift VCON and the clip bias in reset
       are T-switches whose middle node is pulled to VSS after release; the
       pump's UP source is a stack of five.
     - vcon_drift (steady), ripple at ff_hot (*corners*)
   * - O5
     - serious
     - An NMOS clip at the bottom plate has too little VGS during delivery to
       set the delivery current.
     - The delivery clip is a PMOS on the top-plate path whose gate comes from
       a VOUT-referred diode fed by a VCON replica at about 1% of the clip
       current.
     - steady (efficiency)
   * - L1
     - fatal
     - With VOUT = VIN = 0.45 V everything driven from VOUT has 0.45 V of drive
       and VOUT never rises.
     - A VB rail of about 2 VIN from its own flying capacitors drives the
       switches, bootstraps and logic; during reset the rings run from VIN
       through a start-up leak.
     - startup_time (*corners*)
   * - L2
     - fatal
     - A hold under load ends in a por reset that ties VCON to the fast end,
       and the cycle repeats.
     - Hold at the floor only; por is an absolute undervoltage detector on VB
       with 0.1 V of hysteresis.
     - load_step; startup_time
   * - L3
     - fatal
     - A 1 to 3 uA step at 0.6 V makes VOUT fall 20 mV/us and trip por before
       the first decision.
     - The clipped output is a current source by choice; the stability row
       uses a 10% step, ctrl has a slew mode and por ignores VOUT.
     - load_step
   * - L4
     - serious
     - A load release at 1.0 V lets VOUT approach 2.0 V, above the 1.95 V the
       devices are modelled to, for milliseconds.
     - None in the circuit: a faster stop would need a continuous-time
       comparator outside the idle budget. The datasheet states the limit.
     - release bench, not built yet (listed)
   * - L5
     - serious
     - A 0.15 V VIN step at ss, 0 C leaves 0.18 V on the top ring, so a clock
       shifter fed from it stops.
     - ctrl shifts two bottom-ring taps into the VB domain with NMOS-input
       shifters, independent of VOUT - VIN.
     - trim bench VIN points (*corners*); VIN-step bench not built yet (listed)
   * - B1
     - fatal
     - At the start-up release VCON = VOUT = 0.45 V, far weaker than the
       0.78 V the headroom budget assumed.
     - Reset drive comes from VB; the pump holds VCON at VB during reset.
     - startup_time (*corners*)
   * - B2
     - fatal
     - CI would need 260 to 300 CPU minutes.
     - Closed-loop benches preset VCON from a bench replica of the clip, the
       flying capacitors and VB by initial conditions, and run by counts of
       ring periods; the trim bench keeps one ngspice session per
       temperature.
     - CI wall time, printed by .ci/run
   * - B3
     - fatal
     - Leakage at ff, 70 C scaled by 7.5 instead of 19 (nfet), 43 (lvt) and
       126 (pfet) could pull efficiency to 27%.
     - Off widths are kept small; long devices where a device only sits off.
     - efficiency at ff_hot (*corners*)
   * - B4
     - fatal
     - The plan's inequality gave 66.7 pF, not 60 pF, and t_d was a lower
       bound.
     - As O1.
     - as O1
   * - B5
     - serious
     - A pump step scaling as VIN/T is 3.7% at 1.0 V, 0 C and gives 23 mV of
       ripple.
     - As O3.
     - ripple (*corners*)

Second review
-------------

The second review read the fixed plan. Each case below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - At 0.45 V with no load and the hold on, a 1 uA load drains VOUT below
       the level where the comparator resolves before the next decision; an
       unresolved decision pumped nothing and the hold never released.
     - ctrl treats an unresolved decision as 'low': it releases the hold and
       pumps VCON up.
     - load-from-idle bench at 0.45 V, not built yet (listed)
   * - R2
     - fatal
     - The loop is two integrators driven by a sign: a 10% load step swings
       VOUT by about 260 mV and the swing grows under slew mode.
     - Not fixed yet. A difference-equation run of the plant shows that a
       proportional kick of about 1% with a 1% integral step damps it; the
       kick needs a new path in ctrl and the pump.
     - load_step
   * - R3
     - fatal
     - VB needs several ring periods at ss before the switches are driven, so
       start-up misses 100 us, and a bench that releases VOUT only once VB is
       up hides it.
     - t90 starts when VIN is applied, with VB, VCON and the flying
       capacitors discharged; the rings start from VIN through the start-up
       leak. VB is still fed from one tap pair.
     - startup_time (*corners*)
   * - R4
     - serious
     - At 1.0 V with no load each release of the hold delivers two packets
       from five stages, 60 pC, and VOUT ends near 2.0 V.
     - Not fixed yet: the release should free one packet of one stage and
       hold again until the next decision.
     - no-load release bench, not built yet (listed)
   * - R5
     - serious
     - An idle window of five slow periods can hold no recharge of the
       storage capacitor and reads 3.6 nW low.
     - Idle power is averaged from one release of the hold to a later one,
       and the bench fails when the run holds fewer than two releases.
     - idle_power

Review of the first circuit
---------------------------

The first whole circuit was read as a netlist and run again from a clean
clone, with its waveforms read and not only its figures. Each finding had a
failing case seen in a waveform. The table gives the state of each after the
second revision of the circuit; rows that are still open stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason it is still open
     - Covered by
   * - C1
     - fatal
     - Start-up at tt, 0.45 V: VB stopped at 0.62 V below por's rising trip,
       and VOUT fell to 0.15 V while the empty flying capacitors filled.
     - Fixed at tt and ff_hot. Two doublers on stages 1 and 3, now with 20 pF
       capacitors, a PMOS diode that keeps VB within a threshold of VOUT, a
       150 um bypass from VIN to VOUT for the whole reset, and delivery clips
       open in reset. por waits for VCON to reach the top. Start-up bench at
       0.45 V: t90 74.1 us at tt and 19.8 us at ff_hot (sign-off run). At ss_cold the ring's
       first half period is 89 us, so the row is out of reach there without a
       faster stage edge.
     - startup_time (pending)
   * - C2
     - serious
     - por's output crept up to 0.54 V during a fast VB ramp, and the VCON
       reset reached VB only after hundreds of microseconds.
     - Fixed: RST_N stays below 0.12 V through a 10 us ramp at every corner,
       and a fast detector that runs only in reset releases 0.8 to 2.6 us
       after the trip (por block bench). The pump's reset pull-up is a
       short-channel T-switch of about 0.5 uA, and por also waits for VCON,
       which is at 0.725 V with VB at 0.736 V at release at tt (startup).
     - por block bench; startup_time (pending)
   * - C3
     - serious
     - PH_R and CLK were timed on ring edges, where VIN spikes by 40 to 75 mV
       through the 1 kOhm source; the ratio sat 3.5% above the divider's.
     - Both sampling instants now come from the rising edge of TAPA. Each
       ring event (one stage falling, the next rising) spikes VIN for about
       70 ns at tt, and the buffered tap rises after the spike has passed.
     - function_typical; ratio_untrimmed (pending)
   * - C4
     - fatal
     - Ripple of 58 mV at tt and 35 mV at ss_cold.
     - Open. The new bootstrap timing spreads each delivery over its half
       period in the core alone (the delivered current stays within about
       30% of its mean over a period at tt), but delivery on both halves of
       the period is not built.
     - steady ripple_mv; ripple (pending)
   * - C5
     - fatal
     - HOLD high at the start at ss_cold collapsed VOUT from 1.04 to 0.27 V;
       the floor flag was high with VCON far above the ring's floor.
     - HOLD is now the last decision ('low' after reset) and FLOOR; the
       floor flag's pull-up is ten times stronger, so it falls within a
       comparator period at ss_cold; benches start from the settled state of
       por, the pump and ctrl. The floor trip is still only about a factor of
       two in ring current below the 1 uA point at ff_hot.
     - steady vout_min; load_step
   * - C6
     - serious
     - Bootstrapped gates reached 2.9 V at tt, VIN 1.0 V.
     - Open. VB is now held below about 1.9 V by a spill into VOUT, but the
       larger bootstrap lift needed at ss_cold raises g2 to about 2.7 V with
       VB at 1.8 V. The stress bench is not built.
     - stress bench (pending)
   * - C7
     - fatal
     - About 23 CPU-s a ring period; ff_hot steady and startup did not
       finish and the trim bench was out of the sign-off run.
     - Partly fixed. ctrl is 117 FETs instead of 246, every bench counts
       ring periods from presets and fails at once on a missing edge, and
       each run records its CPU time. The whole circuit still costs 15 to 28
       CPU-s a period, so the trim bench stays out of the sign-off run.
     - CPU total printed by .ci/run; simulation-cost note
   * - C8
     - serious
     - A local net ``hold`` and the port ``HOLD`` were one net with two
       drivers.
     - Fixed: ctrl was rebuilt, and no local net differs from a port only in
       case.
     - ctrl block bench; steady
   * - C9
     - serious
     - Decisions flipped with reltol; the decision latch held its node by
       charge.
     - Every stored bit is now a cross-coupled pair written through NMOS
       stacks, each latch node drives only its own buffers, and each pair is
       slightly unbalanced so that it cannot stay at its metastable point.
       Recorded runs at reltol 1e-4 (steady at tt, signoff sim with the
       configuration's options plus reltol): before the ctrl repair the
       ratio agreed within 0.31% (1.7794 against 1.7739) but the load step
       read 1.85% against 3.80%, because that ctrl's latches were held by
       the solver (R2). On the repaired ctrl (commit 3889c1b, before the
       comparator's tail reset) the ratio is 1.7799 against 1.7793 in the
       sign-off run at 1e-3 (0.03%), efficiency 70.21% against 70.06% and
       the load step 3.19% against 3.07%.
     - steady at reltol 1e-4
   * - C10
     - fatal
     - At ff_hot the ring never started and VOUT fell from 1.04 to 0.31 V.
     - Fixed at its cause: the reset PMOS of each delay element leaked 2.6 nA
       at ff, 70 C, more than the pass device carries at the operating VCON,
       so the ring stalled whatever HOLD did. Its gate now takes the previous
       stage's VB-level shifter node, which turns it VIN beyond cut-off. It
       sits in a stack above a LIN-gated device, so the ring also starts
       before VB exists (ring-stall note). With the stack, steady at tt gave
       70.1%, ratio 1.774 and a load step of 3.80% (signoff sim, schematic).
     - steady at ff_hot

Review of the revised directions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason it is still open
     - Covered by
   * - D1
     - fatal
     - VB could not start itself from a 0.45 V precharge through a ring that
       needs VB.
     - Partly fixed: the doublers are driven from VIN-domain inverters and
       the ring runs from VIN through START in reset, so VB rises without VB.
       ctrl starts in a defined state without por. por releases within a
       few microseconds once VB and VCON are up; the ring at ss_cold is the
       remaining limit.
     - startup_time (pending)
   * - D2
     - fatal
     - One packet a period gives 18 to 22 mV of ripple at ss_cold, 0.45 V.
     - Open: delivery on both halves of the period is not built. The pump
       pulse now lasts 0.3 of a ring period, so its step is about 0.2% at tt
       and 0.7% at ss_cold.
     - ripple (pending)
   * - D3
     - fatal
     - The slew rule that resets to 1% on a change grows the swing after a
       load step.
     - Partly fixed. A difference-equation model of the plant showed that a
       proportional kick of about three steps with a step that halves on a
       reversal settles a 10% step, and that the reset rule grows. The pump
       now has a capacitive kick of about 2% of the ring rate during each
       pulse. SLEW is still a single 4x level after two equal decisions; the
       halving rule is not built.
     - load_step
   * - D4
     - fatal
     - The trim bench alone would need about 1,344 ring periods, against a
       CI budget of about 200 CPU-minutes.
     - Open. Readings are now short runs of 12 periods from presets, but at
       today's cost the trim bench needs several CPU-hours and stays out of
       the sign-off run.
     - simulation-cost note
   * - D5
     - serious
     - VB below VOUT at VIN 1.0 V, and bootstrapped gates more than 1.95 V
       from their body.
     - VB now follows VOUT through a PMOS diode and spills into VOUT above
       it. The bootstrap swing is not limited yet.
     - stress bench (pending)

Review of the second revision
-----------------------------

A reviewer who had seen nothing of the project read only the specification,
the plan and "Plan, second revision", and worked each
case from the figures in them. The findings and what this revision does about
them follow; the reviewer's estimates are marked as such in the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason it is still open
     - Covered by
   * - R1
     - blocking
     - Ripple is 59 to 77 mV against 20 mV. One packet a period gives 22 mV
       at ss_cold, 0.45 V even when perfectly spread, and a 0.7% pump step
       adds about 15 mV a decision there (estimate).
     - Open, as D2: the complementary flying capacitors are not built.
     - ripple (pending)
   * - R2
     - blocking
     - The ratio climbs from 1.68 to 1.86 at tt over 100 ring periods. The
       net excess is only about 4 nA, so the loop's gain is not the cause:
       decisions are wrong, not acted on, or charge reaches VOUT outside
       VCON's control. The trim code is undefined while it drifts.
     - Fixed at its cause. ctrl decoded PH_R for the reverse tap order (the
       taps run 10, 11, 01, 00), so PH_R glitched at each phase change, reset
       the divider and gave short DN pulses; the decision latch lost its
       'high' and the comparator decided within one solver step, both held
       by the solver. PH_R is now decoded in state 10, the latches carry
       14 fF of MIM and the comparator's drains 55 fF. At tt the ratio peaks
       at 1.812 by ring period 18 and falls to 1.733 by period 98 (steady,
       schematic, one run before this revision's por change): the loop no
       longer drifts but overshoots and settles slowly (loop-settling).
     - function, loop-ratio-drift (pending)
   * - R3
     - blocking
     - At VIN 1.0 V the bootstrapped gates reach VIN + VB = 2.89 V; the
       comparator's tail reaches 3.36 V at ff_hot with no cause given.
     - Partly fixed. The comparator's tail is now reset to VOUT with the
       drains, and the stress bench's worst device at ff_hot went from the
       tail (4.22 V) to a bootstrapped gate (2.79 V); at ss_cold it reads
       2.92 V (stress, schematic, sign-off runs on clean clones before and
       after the reset). The lift swing is not clamped yet: a regulated
       lift rail is proposed in the bootstrap-swing note (bootstrap-limit).
     - device_voltage (pending)
   * - R4
     - blocking
     - Start-up at 0.45 V needs deliveries within a few us. The VB
       doublers, a bypass that holds VOUT at VIN until release, and VCON low
       at release each delay them.
     - Partly fixed: por now releases 0.8 to 2.6 us after VB passes its trip
       (por block benches at tt, ss_cold and ff_hot). VCON is still near 0 V
       at release, so VOUT drains after release; a pull-up of VCON in reset
       and four times larger doublers gave t90 = 70.7 us at tt in a scratch
       run, with VOUT settling at 1.95 VIN unregulated, and are not in this
       revision (startup-budget note).
     - startup_time (pending)
   * - R5
     - major
     - After release START is the inverse of VCON, so it can assert at the
       floor and draw crossbar current there.
     - Open; the idle bench shows no release of the hold within its budget.
     - idle_power (pending)
   * - R6
     - major
     - Both sampling instants sit on bottom-ring edges, where VIN carries
       the ring's edge current; a fixed sampling phase also samples the
       ripple at a fixed point (up to 1.5% after trim, estimate).
     - Open, as C3.
     - ratio_untrimmed (pending)
   * - R7
     - major
     - Efficiency at ff_hot (57.9%) comes from a drifting loop, before the
       reset stack and without extraction.
     - Partly done. The core is drawn, DRC clean and LVS matched
       (signoff/core.toml), but its first floorplan loads the ring nodes
       with 10 to 60 times the estimated wiring, so the extracted ring runs
       about four times slower at tt, and signoff cannot yet put the
       extracted core into the whole-circuit benches (core-floorplan and
       core-extracted-benches). The efficiency figures are still from the
       schematic.
     - efficiency
   * - R8
     - major
     - The CI budget does not close at the measured cost per ring period.
     - Open, as D4. Ten-period runs at tt with other solver settings
       took 66,100 Newton iterations (abstol 1e-11, vntol 1e-5) and 84,500
       (method=gear) against 68,600 with the defaults; a time point takes
       about 15 iterations whatever the setting (scratch copies of the
       steady deck, circuit with the reset stack).
     - simulation-cost note
   * - R9
     - major
     - The reset stack was not measured and may lengthen t_d.
     - Measured at tt: steady 70.1%, ratio 1.774, load step 3.80% (signoff
       sim, schematic); the stage bench at ss_cold was not rerun.
     - steady
   * - R10
     - major
     - Load step at ff_hot is 5.72%, and idle power has no figure; the floor
       reference is not shown to track the pass device.
     - Partly. The load step is now met at every corner (3.14%, 3.69% and
       3.46% at tt, ss_cold and ff_hot, steady, schematic, sign-off run of
       commit 9b7cf05), though it lands on the loop's slow descent from its
       overshoot (loop-settling). Idle power has no figure: from its preset
       the hold never engages within the bench's budget (idle_power
       pending, floor-at-fast-hot).
     - load_step, idle_power
   * - R11
     - minor
     - The model row at 10 uA needs t_d at most 1.46 us at the slow corner,
       0.6 V, which is not recorded.
     - Open until the model is built.
     - model (pending)
   * - R12
     - minor
     - por's thresholds per corner and the start of the pA references are
       not shown.
     - Fixed for por: its block benches print the trips (0.68/0.54 V at tt,
       0.70/0.40 V at ss_cold, 0.63/0.59 V at ff_hot) and start from 0 V.
     - por block benches

Review of the start-up revision
-------------------------------

A reviewer who had seen nothing of the project read only the specification,
the plan and "Plan, second revision" with its section "Start-up with the pump
at the top", and worked each case from the figures in them and the kit's
device table, without simulating. The findings and this revision's state
follow; the failing cases are the reviewer's estimates unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason it is still open
     - Covered by
   * - S1
     - blocking
     - Start-up at ss, 0 C, 0.45 V: the ring's first half period alone is
       89 us, and the rail now also lifts VCON's 13 pC through drivers that
       see only 0.45 V of gate drive.
     - Open, and out of reach by the power-up sequence: the ring is the
       limit (first TAPA fall at 89.1 us, VB 0.52 V at 100 us, startup,
       schematic). A faster stage edge at that corner is the remaining way.
       The row stays on the pending list with its attempts.
     - startup_time (pending)
   * - S2
     - major
     - The bypass has little gate drive while VB is low, so the storage
       carries the load for much of the reset.
     - Open. VOUT falls to 0.249 V at tt and 0.393 V at ff_hot before
       release (startup, schematic), against 0.194 V at tt with the earlier
       NOR. A bootstrapped gate or a much wider device is not built.
     - startup (vout_min printed)
   * - S3
     - major
     - At VIN = 1.0 V every power-up leaves VOUT at the fast-end level, about
       2 VIN, for milliseconds while the loop walks VCON down, so VB and the
       bootstraps exceed the device rating.
     - Open. The walk runs at about 0.04 mV/us at tt, 0.45 V (startup). The
       slew rule that doubles to 16 times is not built, and no start-up at
       1.0 V has been simulated.
     - startup-high-vin, slew-halving (pending)
   * - S4
     - major
     - Closed-loop benches that preset VCON would lose the preset if por
       started in reset, and settling from the top costs hundreds of
       periods.
     - Holds: steady, idle and stress preset por released (RST_N at VB,
       its sense and reset nodes set), so the pull-up is off from the first
       step. In steady at tt VCON went from its 0.400 V preset to 0.414 V
       within 5 us and stayed within 0.399 to 0.416 V (signoff sim, before
       the stage 3 doubler was stopped at release).
     - steady, idle, stress
   * - S5
     - major
     - t90 is taken against the level at the end of a short window, which is
       the fast-end plateau, not the regulated value.
     - Kept, and said in the bench: VOUT rises through the regulated level
       first, so t90 against the higher plateau is the later crossing (74.1
       against about 68 us at tt). The overshoot is S3.
     - startup
   * - S6
     - minor
     - START = NAND(RST_N, VCON) stays high after release wherever VCON is
       below about 0.33 V at ff, 70 C, VIN = 1.0 V.
     - Fixed: START is RST_N inverted on VIN, since por now waits for VCON
       (DC check of the old gate: START high below VCON = 0.33 V at ff,
       70 C, 1.0 V). Start-up after the change: 74.0 us at tt, 19.0 us at
       ff_hot.
     - startup
   * - S7
     - minor
     - The larger doublers keep running after release: about 26 nW at tt,
       0.6 V, a point of efficiency, and part of the idle budget.
     - Fixed in part: the stage 3 doubler stops at release. With both
       20 pF doublers running, steady at tt gave 67.2% (69.9% before) and
       idle 9.00 nW; with the stage 3 doubler stopped, idle is 7.47 nW
       (signoff sim, schematic), against 5.47 nW with the earlier 5 pF
       doublers. The sign-off run of this revision gives 69.4% at tt but
       54.5% at ff_hot (61.6% before): the running doubler's large drivers
       cost more than estimated there (doubler-run-cost, pending).
     - steady, idle
   * - S8
     - minor
     - At VIN = 1.0 V each doubler transfer can spill up to 2.3 pC into
       VOUT outside the loop.
     - Open; not simulated (the trim bench's ripple at 1.0 V would show it).
     - ripple (pending)
   * - S9
     - minor
     - In a brown-out the bypass, now gated by RST_N alone, returns the
       storage to VIN with VB about 0.35 V above VIN.
     - Open; no brown-out bench.
     - brownout-bypass (pending)

Findings after the start-up revision
------------------------------------

Findings from whole-circuit runs made after the start-up revision, outside the
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason it is still open
     - Covered by
   * - F1
     - major
     - With the drawn core at ss_cold the loop stays at its fast end and
       efficiency is missed; start-up at tt misses 100 us; at 0.45 V the
       fast end carries less than 1 uA.
     - Open: the floorplan's wiring (core-floorplan).
     - efficiency, function, startup_time, ratio_trimmed_min (pending)
   * - F2
     - major
     - At ff, 70 C the clip bias lift leaked 186 pA into VCON after release;
       the loop balanced it with DN pulses and VOUT/VIN drifted to about 1.93.
     - Fixed: the lift is a T-switch (0.08 pA, DC run).
     - vcon_drift (steady)
   * - F3
     - major
     - No load, tt: the comparator's answer was sometimes reversed on the ring
       edge ending its clock, so UP pulses stopped VCON's walk to the floor.
     - Partly fixed: a slow lock keeps ctrl's first answer.
     - noload_wrong_pulses (noload)
   * - F4
     - major
     - With the drawn core a power-up at tt, 0.6 V leaves the loop at its
       fast end, missing efficiency; with no load it can stay there.
     - Open: the floorplan's wiring (core-floorplan).
     - efficiency, function, idle_power (pending)
