skoldo design review
====================

The faults found in the plan by the reviews before any circuit was drawn, and the cases of a second
review of the plan, each with its failing case, its severity, the fix or the reason for none, and the
bench or run that covers it. "Result so far" is from run I of ``doc/design_notes.rst`` (section
*Runs of the revised core*): the drawn core extracted (capacitance only) inside the schematic of the
bias core, the divider and the output capacitor, unless it names run S (the revised core on the
schematic) or run A (the first circuit).

First review (R1 to R8)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - The inner loop (VOUT, Cc, common-gate device, V2, follower, Mp) rings at 60 uA; a loop broken
       only at FB would not show it.
     - blocks pm, psrr, droop
     - C2 from VIN to V2; the loop is broken at V2, where all three loops pass (double injection).
       The core brings V2 out as two pins for this.
     - loop bench, 1 to 60 uA, every corner, both input ends (row pm)
     - met: 50.97 deg at worst extracted (ss_cold, 2.2 V, 60 uA), every corner and both input
       ends; at least 51.5 deg everywhere in run S
   * - R2
     - Supply rejection at 1 MHz had no mechanism: V2 followed a few percent of the ripple.
     - blocks psrr
     - C2 ties V2 to VIN; Mf couples from V1; every supply-side source rides on VIN
       (PBIAS bypass, local P diodes)
     - psrr bench at 60 uA, every corner, both input ends (row psrr)
     - met: 28.55 dB at worst extracted (ss_cold, 1.5 V), every corner and both input ends;
       26.45 to 31.6 dB everywhere in run S; 13.6 dB in run A
   * - R3
     - The divider's rhigh capacitance puts a pole at 170 to 335 kHz behind 3 Mohm.
     - costs margin
     - a MIM across each half of the divider; the upper plate is larger, for the strings' own
       capacitance to the substrate
     - loop bench at 1 uA, ff_hot (row pm)
     - met
   * - R4
     - The current buffer's source and sink mismatch lands in V2, and the pair nulls it; at a branch
       twenty or more times the tail this is many mV at VOUT.
     - costs margin
     - strong-inversion source, sink and 1:4 replica of 12.5u/10u and 8u/10u units, drawn
       common-centroid with dummies
     - offset bench, 30 samples (row offset_sigma, stretch); own row function_mismatch
     - sigma 8.93 mV against the 8 mV stretch, missed (pending; 6.21 mV in run D, other mismatch
       draws, design notes failure 45); every sample meets function_mismatch; 256 mV in run A
   * - R5
     - The LV input pair is overstressed when the loop is out of balance at 2.2 V.
     - blocks the device rule
     - HV cascodes over both input devices, gates from a replica; V2 is held at VIN until the
       bias core runs, and the tail's bias is filtered, so the core's start-up overshoot does not
       unbalance the pair
     - stress bench at 2.2 V: reference missing, VOUT held at 0 V, start-up ramp (own row
       lv_stress, at most 1.2 V)
     - met
   * - R6
     - The LV follower's drain clamp with its gate at GND overstresses the follower.
     - blocks the device rule
     - the clamp's gate hangs from V1 on a diode stack with its own sink
     - stress bench; regulation bench at ss_cold, 1.5 V, 60 uA (follower drain-source voltage)
     - met; lv_stress 0.64 V at worst; follower drain-source 0.12 V at ss_cold, 1.5 V, 60 uA
   * - R7
     - The amplifier's output floor against V2 at ss_cold, 1.5 V, 60 uA.
     - blocks regulation
     - the floor counted with 4 Ut and the cascode; the replica's lift set between the pair's drain
       headroom and V2's clearance
     - regulation bench, every corner; operating point recorded at ss_cold, 1.5 V, 60 uA
     - met: V2 clears the floor by 0.29 V at ss_cold, 1.5 V, 60 uA; regulation 1.16 mV at worst
   * - R8
     - The start-up bench could not see a dead start-up device.
     - latent start-up failure
     - the startup bench adds a case with VIN up and the bias core held at zero; a disconnected
       start-up device is a planted circuit fault
     - startup bench (rows startup, bias_start); the fault must fail spec:bias_start
     - bias_start met, 16.7 nA at worst; the fault is caught

Second review of the plan (cases 1 to 4)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - 1
     - Supply rejection was budgeted with the inner loop as a pure integrator. With its two poles
       the inner loop's return difference at 1 MHz and 60 uA is below 1, so it raises the output
       impedance, and about 14 dB follows from a 9% gate error.
     - blocks psrr
     - not fixed: the gate-error budget is to be derived again with both poles, and C2's ratio, Cc
       and the branch currents set from it
     - psrr bench (row psrr)
     - the revised plan's budget with both poles; psrr as in R2
   * - 2
     - The inner-loop rule "crossover at most half the sum of the poles" is a 6 dB gain margin, not
       45 degrees of phase margin.
     - blocks pm, droop
     - the rule is replaced by the loop bench's own margin at every load; Cc, C2 and the branch
       current were chosen together: Cc 1.5 pF, C2 2 pF, branch 0.6 uA
     - loop bench (row pm), droop bench (row droop)
     - pm as in R1; droop met, 120.8 mV at worst (stretch 100 mV missed, pending)
   * - 3
     - The tail current over Cc limits VOUT's slew at start-up, so the output misses 50 us.
     - blocks startup
     - a start-up detector on FB sets up to 0.1 uA of pull-down on the branch's low-impedance node
       while FB is well below NBIAS, fading as FB nears it; V1 and V2 are held at VIN until the
       bias core runs; the bias core starts during the ramp
     - startup bench (row startup), with the output's peak printed
     - met: 4.19% at worst (ss_cold, 2.2 V), peak 1.253 V
   * - 4
     - Phase margin and supply rejection are required extracted, but only the schematic is judged.
     - ships below the main figure
     - a kind analog configuration for ldo_core that runs the loop and psrr benches with the
       extracted core inside skoldo, at the same limits and corners
     - signoff/ldo_core.toml: the drawn core, DRC, LVS, extraction and psrr extracted; skoldo.toml
       runs every row on the extracted core
     - built; ldo_core's psrr as in R2 (run E)

Review of the first circuit (L1 to L7) and of its repairs (K1 to K5)
--------------------------------------------------------------------

The landed first circuit was read cell by cell and run at tt, ss_cold and ff_hot, one change at a
time, to find what moves each missed figure; the repairs were then checked against each other. All
of their figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - L1
     - Under mismatch 4 of 30 samples at tt rail at VIN and the rest spread with a 256 mV sigma: the
       branch's weak-inversion units mismatch by about 3%, 19 nA against a 20 nA tail.
     - blocks function under mismatch
     - strong-inversion source, sink and 1:4 replica, sized with the matching budget of the
       revised plan and drawn common-centroid
     - own row function_mismatch (30 samples at tt within 1.164 to 1.236 V); offset_sigma (stretch)
     - met: all 30 samples within 1.184 to 1.218 V; offset sigma 8.93 mV, the 8 mV stretch missed
       (pending, failure 45)
   * - L2
     - Supply rejection 13.6 to 19.1 dB: V2's error against VIN is 12 to 23% and V1's against V2
       5 to 8%; at ss_cold V2 sits on the cascoded amplifier's output floor.
     - blocks psrr
     - HV pair without cascodes (floor near 0.2 V), a smaller follower and pass device, and the
       gate-error budget of the revised plan
     - psrr bench, with both errors printed; the extracted core
     - as in R2; where measured, V2's error against VIN is 3.1 to 3.7% and V1's against V2 1.3 to
       2.3% at 1 MHz
   * - L3
     - Droop 187 to 217 mV: V2 must fall about 0.14 V and moves by Cc over C2 plus its own
       capacitance (0.64).
     - blocks droop
     - Cc over C2 of 1.2 with V2's own capacitance held to 50 fF, budgeted with the inner loop
     - droop bench (droop, droop_stretch)
     - met: 113.6 to 120.8 mV (the 100 mV stretch missed, pending)
   * - L4
     - The start-up peak (1.34 V) and the release overshoot (1.36 V) exceed 1.32 V, the top of the
       range at which 1.2 V standard cells are characterised.
     - risk to the load
     - both printed and held as own rows
     - own rows startup_peak (at most 1.32 V) and release_overshoot (at most 120 mV)
     - met: start-up peak 1.253 V at worst, release overshoot 97.5 mV at worst
   * - L5
     - The DC operating point fails at ss, 0 C, 1.5 V without the 100 Gohm shunts, and a second
       solution has the pass device off.
     - risk to users
     - the datasheet says how to start the macro in simulation; the AC benches keep their guards
     - datasheet; psrr and loop benches' guards
     - guards kept, now in each AC analysis's own operating point, with five attempts; the
       extracted netlist as extracted also stops the operating point (shorted dummies, split
       fingers; design notes, failures 41 and 44); the datasheet's section on simulating skoldo
       gives the node sets, tolerances, pin and check, and the netlist clean-up
   * - L6
     - The loop bench kept the previous load's margin where a measure failed.
     - hides a failure
     - each measure starts from a value that no crossing gives, and a load without a crossing ends
       the run with an error
     - loop bench
     - fixed
   * - L7
     - The bias core's start-up leak used l=100u, outside the kit's fitted length range.
     - latent start-up failure
     - a leak of devices within the fitted range
     - startup bench (startup, bias_start)
     - met: the leak is 40 devices of 0.3u/10u; bias_start 16.7 nA at worst
   * - K1
     - Current and matching compete: a 1:1 replica costs 0.6 uA, a 1:3 replica of small area
       matches to only 0.30%.
     - blocks iq or function under mismatch
     - 1:4 replica with the areas of the revised plan's matching budget, both numbers written
     - iq row; function_mismatch
     - met: iq 2.392 uA at tt; function_mismatch met (L1)
   * - K2
     - A smaller follower lowers V2, and the common-gate device's gate stack moves x with NBIAS, so
       the device falls to 2 Ut and conducts 4 uS from V2 to x against C2's 12.6 uS.
     - blocks psrr at ss_cold
     - the common-gate gate from a strong-inversion replica of the sink, so x follows the sink's
       saturation voltage; every later drop of V2 counted at ss_cold, 1.5 V, 60 uA
     - regulation bench's headroom chain with x and the common-gate device's drain-source voltage
     - met: x 0.20 V and the common-gate drain-source 0.28 V at ss_cold, 1.5 V, 60 uA
   * - K3
     - V1's share of the gate error is omega Cgd / gm_f, in quadrature with V2's; with the first
       follower and pass device it alone leaves about 26 dB at ff_hot.
     - blocks psrr margin
     - a third of the pass device's width at its shortest length, and the budget set from what
       25 dB needs at each corner
     - psrr bench with both errors printed
     - V1's share 1.3 to 2.3% at 1 MHz where measured; psrr as in R2
   * - K4
     - Cc near C2 with V2's capacitance at 0.1 pF gives the droop ratio but about 43 deg at 60 uA,
       ss_cold.
     - blocks pm or droop
     - droop and the inner loop budgeted together (C2 2 pF, Cc 2.4 pF, common-gate pole near
       1.6 MHz with the smaller pass device's follower pole near 6 MHz)
     - loop bench at 60 uA; droop bench
     - droop met (120.8 mV at worst); pm as in R1
   * - K5
     - Strong-inversion gates of thousands of um2 hold 12 to 20 pF and take 87 to 260 us to charge
       from a 25 to 50 nA diode.
     - blocks startup
     - a start-up charge on both gates that stops when the replica carries its current, the
       source's gate no later than the sink's
     - startup bench, with each gate's arrival printed
     - met: the sink's gate arrives 27.6 to 55.7 us and the source's 38.4 to 68.4 us after the input
       starts; start-up 4.19% at worst

Review of the revised core plan (N1 to N5)
------------------------------------------

The revised plan (``doc/core_plan.rst``) was given with the specification alone to a reviewer who
had no part in it, who worked cases through it with single-device look-ups in the kit at the
corners and at the crossing ff, 70 C, 1.5 V. No whole circuit was simulated in this review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - N1
     - The ripple budget left out the pass device's own output conductance, which adds in phase
       with V2's capacitive share: gds/gm is 0.99% at ss_cold and 1.14% at ff, 70 C, 1.5 V, which
       took the error there to 6.15% against 5.24% allowed.
     - blocks psrr
     - gds_p / gm_p in the real part of the budget; C2 raised to 2 pF and Cc to 2.4 pF to keep r;
       the quadrature part counted with its sign, where the common-gate device's output
       conductance offsets V1's lag
     - psrr bench at every corner and at ff, 70 C, 1.5 V (crossings)
     - psrr as in R2; the crossings in run F
   * - N2
     - The follower's n-well sits on V1, and its junction to the substrate (20 to 25 fF, which the
       kit's models leave out) was not in C1g.
     - blocks psrr
     - the well counted in C1g (95 fF); carried in V1's wire-load estimate until the core is drawn,
       and checked in the extracted netlist
     - psrr bench; extracted core
     - the follower's well is in the extracted netlist; psrr as in R2
   * - N3
     - Once the start-up charge stops, the sink's 29 pF gate settles only through the 25 nA
       reference diode (tau 129 us), and the pair can absorb only its tail's worth of branch error.
     - blocks startup
     - the sink's shared gate driven by a low-impedance helper of about 0.1 uA (near 10 us), with
       the start-up charge handing over to it
     - startup bench at every corner and at the crossings, each gate's arrival printed
     - met: start-up as in K5
   * - N4
     - The pair's tail is 72 mV at ss_cold for 20u/1u at 12.5 nA, not 0.11 V, so the tail sink sees
       3.1 Ut and gives 23 nA of 25.
     - costs margin
     - pair 40u/1u, tail 82 mV (3.5 Ut) at 16.5 nA a side; a shorter pair is not used, because its
       drain-induced threshold shift turns V2's 1.3 V swing into regulation error; the amplifier's
       block bench prints the tail's voltage and current at ss, 0 C
     - amplifier block bench; regulation bench
     - met: tail 90 mV at ss_cold, 1.5 V, 60 uA; regulation 1.16 mV at worst
   * - N5
     - The 40u/2u common-gate device's drain carries 28 fF (overlap 15.7 fF and junction 12.6 fF),
       not 19 fF, which takes Cv2 over its 50 fF.
     - costs margin
     - common-gate device narrowed to 20u/2u (its pole has room), Cv2 recounted
     - psrr bench, V2 error printed at ff_hot
     - the common-gate device is 28u/2u in two fingers on one drain (design failure 23); V2's error
       at 1 MHz 3.3% at ff_hot, 1.5 V

Found sound in that review: the pass device's and the follower's gate voltages and
transconductances at ss_cold and ff_hot, the common-gate device's output conductance at 0.23 V
(1.0% share), the common-gate pole (at least 2.1 MHz at Cc 1.8 pF), the inner crossover (0.76 to
0.83 MHz), the gate swing (0.155 to 0.19 V) and droop at ff_hot (122 mV), the release (the Miller
current stays below the branch current), the matching areas, the light-load pole (32 to 34 kHz), the
current sum, and the headroom of V2 minus x and VIN minus V2 at ss_cold, ss, 70 C, 1.5 V and ff_hot.

Review of the drawn core (D1 to D10)
------------------------------------

The landed regulator was read cell by cell and run, on its extracted core, through cases that its
own benches did not run. Its faults and how each is covered:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - D1
     - A short supply interruption overshoots the rail: VIN to 1.0 V for 30 us, or to 0 V for 5 us,
       10 uA load, peaks of 1.338 to 1.616 V and 6 to 25% high 50 us after VIN is back.
     - risk to the load (1.32 V)
     - re-arm from the bias core, bounded charge of the sink's gate, V2 floor, gate drive limit
       and output limiter (``doc/modes_plan.rst``)
     - own rows event_peak, event_error, startup_held, startup_held_peak; the recorded sweep
     - held start-up 3.88% and 1.285 V at worst, line step 32.6 mV with nothing re-armed (met); event_peak 1.368 V at ff_hot, 2.2 V, dip to 1.0 V, and event_error 12.0% at ss_cold, 1.5 V, cycle to 0 V, missed and pending with three attempts (run K2); the sweep in run X2
   * - D2
     - The drawn core rejects 47 to 53 dB at 1 kHz against about 70 dB on the schematic, and 20.6 dB
       at ff_hot, 1 uA, 31.6 kHz.
     - rail noise; the model below 100 kHz
     - net by net search and shielding with the whole macro's layout
     - psrr bench's least rejection over the band (row psrr_band), with the macro's layout
     - not built yet (pending)
   * - D3
     - The benches ran only on the extracted core: their node sets and probes named its flat nets,
       so ``--schematic`` stopped with a .nodeset syntax error.
     - slows every layout fix
     - ``make extract`` names the extracted core's block nets as on the schematic
       (``layout/sim_netlist.py``), and every bench uses those names
     - every bench at tt with ``--schematic``
     - met: every bench runs with ``--schematic`` at tt (run T)
   * - D4
     - Only the core is drawn, so there is no macro with outline, pins and abstract.
     - no hard macro yet
     - the bias core, divider and output capacitor drawn, and the macro assembled
     - kind analog configurations for each drawn block and the macro
     - not built yet (pending)
   * - D5
     - The quiescent current is 2.392 of 2.5 uA, so anything new in the run state must come out of
       108 nA.
     - blocks iq
     - every new device is off in the run state; the limiter takes half the kick detector's tail
     - iq row
     - met: 2.436 uA at tt, 1.8 V (run K2); the 44 nA over run J is mostly the limiter's pair, which now runs on two N units of its own
   * - D6
     - Under mismatch the AC benches reached no regulating point in 4 of 30 samples.
     - hides the main figure under mismatch
     - the AC benches take their operating point from a ramped transient of the same sample
     - own rows psrr_mismatch and pm_mismatch, 30 samples at tt
     - met: every one of 30 samples measured, psrr 27.73 dB and pm 56.21 deg at worst (run K2)
   * - D7
     - A full load release tripped the limiter, turning the pass device off: 268 mV dip; a step 25 us later drooped 807 mV.
     - blocks droop
     - push scaled to pass current; sink on VOUT
     - release_dip, droop_after_release rows
     - met (run K2)
   * - D8
     - Start-up at tt, 0 C missed 5% (5.9 to 6.4%): FB trailed VOUT, the divider's ratio 0.39 above its corner.
     - blocks startup
     - lower plate 0.34 pF, ratio 0.435
     - startup_tt_0c, startup_held_tt_0c
     - met, 3.38% (run K3)
   * - D9
     - A step 35 to 45 us after a release drooped 151.0 mV at ss, 70 C, 1.5 V: V2 still 8.8 mV high.
     - blocks droop
     - the divider of D8
     - droop_after_release_40us, droop_after_release_40us_ss_70c
     - met, 148.8 mV (run K4)
   * - D10
     - Parts of six N actives in the amplifier's tail row lay up to 23.61 um from a substrate tie,
       against the 20 um of latch-up rule LU.b; the kit's deck, which flags an active only where
       none of it comes within 20 um, passed.
     - breaks a rule of the kit
     - a GND tap beside each N device of that row
     - ``layout/tie_reach.py`` in ``make layout``: every part of every active, LU.a and LU.b
     - met, 19.83 um at worst (run L)

Review of the modes work order (P1 to P5)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - P1
     - Every wake from power-down is a cold start of the bias core and the branch's gates, with no
       ramp to help; judged 50 us after PD falls it would miss at ss_cold.
     - blocks wake, risks startup
     - the wake judged 60 us after PD falls; the held start-up has its own rows; the chain budgeted
       at ss_cold
     - startup_held, startup_held_peak; wake (power-down pin)
     - met: held start-up 3.88% at 60 us (tt, 2.2 V) and 1.285 V at worst (ss_cold, 1.5 V); the ramp start-up 4.46% (run K2); the wake not built yet
   * - P2
     - At ff_hot a dip to 1.0 V does not stop the bias core, so nothing re-arms and the loop returns
       wound up; a detector on the size of a drop cannot tell that dip from a legal step.
     - blocks event_peak; risks the rail on a legal step
     - every re-arm is tied to an absolute condition (the bias core starting, VOUT 0.2 V low, VOUT
       above 1.25 V); dropout is kept from winding up by the V2 floor and the gate drive limit
     - event_peak, line_step, line_step_rearm
     - line step 32.6 mV at worst with nothing re-armed (met); the return from a dip to 1.0 V peaks at 1.368 V at ff_hot, 2.2 V (event_peak, pending; run K2)
   * - P3
     - An open PD, or one between 0.3 and 0.9 V, is undefined, and PD sits above VIN during a dip.
     - risk to the load
     - power-down pin's receiver and rows (next mode)
     - iq_pd_low, function_pd, pd_hold, pd_ramp, pd_input_current
     - not built yet (pending)
   * - P4
     - Starting states defined by time leave VOUT anywhere; short PD pulses leave VOUT mid-range.
     - risk to the load
     - starting states defined by VOUT; power-down a committed event; the families swept
     - wake, pd_pulse, the recorded sweeps
     - the supply dips swept (run X2); power-down not built yet (pending)
   * - P5
     - PD high for 1 ms is no long power-down at ss_cold: nodes left to leakage stay charged.
     - latent wake failure
     - every node driven in power-down (``doc/modes_plan.rst``, table)
     - wake from the operating point with PD high
     - not built yet (pending)

Review of the modes plan (M1 to M5)
-----------------------------------

The plan of the restarts and the power-down mode (``doc/modes_plan.rst``) was given with the
specification, the core's plan and the rows to a reviewer who had no part in it, to break with
concrete cases. The reviewer worked the cases by hand with single-device look-ups and transients
in the kit; no whole circuit was simulated in this review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - M1
     - PD pulses of 0.2 to 2 us, wired straight to the discharge switch, remove 66 to 180 mV from
       the output and start a full held start-up from 1.0 to 1.13 V, where no kick fires.
     - blocks pd_pulse
     - the PD receiver filters pulses shorter than about 3 us, and a longer one commits a
       power-down that lasts until VOUT is below 0.1 V
     - pd_pulse (power-down pin)
     - not built yet (pending)
   * - M2
     - With PD at 0.9 V the discharge switch carries 8 uA at ss, 0 C and takes 40 us to 0.1 V, and
       an inverter on VIN with its input at 0.9 V draws 1.9 to 10.5 uA.
     - blocks pd_discharge, pd_current
     - a current-starved receiver with hysteresis, rail-to-rail outputs PDI and PDN driving the
       switches, NMOS-only actions on PD's own level, the discharge switch widened
     - pd_discharge, pd_current (power-down pin)
     - not built yet (pending)
   * - M3
     - In power-down, and in every long hold, V1 and V2 sit at VIN with the thin-oxide follower's
       drain at GND: 2.2 V across a device rated 1.6 V.
     - blocks lv_stress in power-down
     - a third hold, XHD, keeps the follower's drain at VIN whenever V1 and V2 are held
     - lv_stress; the power-down rows
     - XHD built; lv_stress 0.643 V at worst (run K2); the power-down state not built yet
   * - M4
     - The held start-up and the wake cannot reach 5% in 60 us at ss_cold on the plan's chain, and a
       charge of the sink's gate stopped 0.1 V high still gives 33 to 67 nA of source-sink
       difference, the pair's whole tail.
     - risks startup_held, wake, event_peak
     - the charge stops below the sink's level on a copy of the sink; V2 is held one P diode under
       VIN so that its descent is short; the chain written as a timed budget
     - startup_held, event_peak, event_error
     - held start-up 3.88% at worst (met, run K2); event_error missed (pending)
   * - M5
     - A limiter that lifts V1 cannot hold 1.32 V: the follower holds V1 (75 uA to lift it 0.15 V),
       and a trip node on the tail less a half unit moves 0.6 V in 1 to 2 us.
     - blocks event_peak
     - the limiter lifts V2 with 0.4 uA through a small switch, on a pair of its own
     - event_peak, the recorded sweep
     - the limiter built, its push since scaled to the pass device's current (D7); event_peak 1.368 V at worst (pending, run K2)

Found sound in that review: the gate drive limit in the run state (15 pA at ss, 0 C and 0.13 nA at
ss, 70 C for 1u/1u at 60 uA), the pass device's leakage in power-down (1.7 nA at ff, 2.2 V, 70 C),
the limiter's offset, and the V2 floor, whose source junction must fit into V2's budget.
