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
     - VCON carries NMOS and stacked PMOS only; C_CON is 18 pF.
     - steady and ripple at ff_hot (*corners*)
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
