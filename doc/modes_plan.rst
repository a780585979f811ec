Plan of the restarts and the power-down mode
=============================================

The regulator leaves regulation in three ways: its supply falls below what the bias core needs (a
short cycle, or the bias core held at zero), its supply falls below what the output needs while the
bias core keeps running (dropout), or a power-down pin turns it off. Each way ends in a restart, and
every restart must bring VOUT within 5% of its final value without a peak above 1.32 V, the top of
the range at which the 1.2 V cells on this rail are characterised. A legal supply step, 2.2 to 1.5 V
in 1 us, is no restart and must move nothing but VOUT, by at most 50 mV.

What sets VOUT's peak today
---------------------------

The landed start-up holds V1 and V2 at VIN (``alive`` on a 0.2 pF capacitor to GND, charged by two P
units once PBIAS arrives) and holds V2 again until the branch's latch (``sense``) has seen the source's
gate arrive. The start-up charges of the branch's two large gates run while the latch is open. Then
the kick pulls x down while FB is below VREF by more than 0.18 V, and the Miller capacitor turns that
current into VOUT's rate of rise, about 18 detector units over Cc (60 to 150 mV/us over the corners).
Once the kick ends, at VOUT near 0.84 V, VOUT coasts, and the loop releases it with the pair's 33 nA
and the Miller current that VOUT's own rise puts into x.

Scratch runs of the supply-event bench (schematic, 2026-12-24) show two mechanisms behind the
overshoots of the review's D1 case, each of which takes the loop's release away:

- **The sink's gate over-charged.** When VIN comes back with the bias core still running or
  partly charged, the latch re-opens and ngate's 4 uA start-up charge drives it until the follower
  XHLP clamps it at its 4 uA level, 0.3 V above its final one (1.05 to 1.19 V against 0.74 to 0.77
  V). The sink gate follows through 0.3 Mohm, and for 20 to 50 us the sink carries 0.1 to 0.2 uA more
  than the source. That pulls V2 down harder than the pair can lift it, and VOUT rises to 1.42 to 1.62
  V. The held start-up is worse still: with VIN up and the bias core at zero, the operating point
  leaves the latch in its running state, no start-up charge runs, and VOUT runs to VIN (1.50 V and
  2.20 V at tt).
- **V2 collapsed onto x in dropout.** With VIN at 1.0 V the pair drives V2 down to x. The
  common-gate device leaves saturation, and the Miller current no longer reaches V2, so when VIN
  comes back V2 stays near x and VOUT follows VIN up (1.94 V at ff_hot, 2.2 V).

Restarts
--------

Six mechanisms make every restart the same controlled start-up, and none draws current in the run
state. The design review of this plan (``doc/design_review.rst``, section *Review of the modes plan*)
changed the bounded charge, the limiter and the start-up chain, and added the follower's drain hold.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Mechanism
     - What it does
     - Why it is off in regulation
   * - Re-arm from the bias core
     - The bias core's start-up gate leaves ldo_bias as REARM. It is pulled up by the start-up leak
       whenever the core carries less than the leak, and by its coupling capacitor while VIN rises.
       While it is high it discharges ``alive`` (holds V1, V2 and the follower's drain at VIN) and
       the latch's ``sense`` (re-opens the start-up charges and XHV). ``alive``'s capacitor returns to
       VIN, so that a supply step no longer moves it.
     - REARM sits at GND while the core runs (the core's sense devices sink 4 to 8 units against the
       leak), so both switches are off.
   * - Bounded gate charge
     - ngate keeps its 4 uA start-up charge, but the charge stops once a copy of the sink's unit,
       gated by ngate, carries one P unit, about 85% of the sink's final current. The sink's gate
       then approaches its level from below, with the source ahead of it, and the follower XHLP
       finishes the last tens of mV.
     - The copy and its P unit are switched by the latch, which is closed in the run state.
   * - V2 floor
     - An HV NMOS from VIN to V2 with its gate on the common-gate device's gate keeps V2 above x,
       so the common-gate device stays in saturation and the Miller path acts through dropout.
       Its source junction counts against V2's 50 fF budget, so it is kept small.
     - V2 sits at least 0.27 V above x in regulation (0.276 V at ss_cold, 1.5 V, 60 uA), where the
       floor device is in deep weak inversion.
   * - Gate drive limit
     - An HV PMOS from VOUT into V2 with its gate on V1 lifts V2 once V1 is more than about one
       threshold below VOUT, so that in dropout the pass device is not driven much beyond what its
       load needs, and little wind-up is left when VIN comes back.
     - VOUT minus V1 is at most 0.41 V in regulation (ss_cold, 1.5 V, 60 uA), against the HV
       PMOS threshold of 0.7 V there (15 pA in a 1u/1u device), and less at the other corners.
   * - Output limiter
     - A pair of its own, its FB device half the VREF device's width, with the VREF side
       mirrored onto a trip node, pulls that node low once VOUT exceeds 1.248 to 1.269 V. Through two
       stages it then pushes into V2 the lesser of 0.17 uA and a sixtieth of the pass device's
       current, read by a copy of the pass device, and sinks 2.1 to 3.2 uA from VOUT. The push
       reverses a slide of V2 (a source-sink difference of the branch, or the pair's pull) and lifts
       V1 through the follower; lifting V1 directly does not work, because the follower holds V1
       within 70 to 90 mV per decade of injected current. While it is on, a clamp holds the trip
       node about one threshold under VIN, so that it lets go soon after VOUT falls back under the
       trip point.
     - The pair takes two N units from the amplifier's filtered bias; in regulation the trip node
       rests at VIN, and the switch and the sink are off; the trip point clears the loop's own error
       under mismatch. On a full load release it turns the pass device down toward the light
       load's current rather than off while the sink takes the overshoot away, so VOUT stays within
       10 mV of its set point and the next step finds the loop ready (run K2).
   * - Faster kick
     - The kick current doubles (36 detector units on x), which halves V2's descent from VIN and
       VOUT's rise, and its end moves closer to VREF, which shortens the coast on the pair's 33 nA.
       The limiter bounds what this costs in overshoot.
     - The kick is off while FB is within about 0.1 V of VREF.

A restart after a short cycle (VIN below the bias core's floor, 1.0 V at ff_hot to 1.3 V at
ss_cold) raises REARM as VIN comes back, re-arms the holds and the latch, and runs the start-up as
from a ramp: bias core, large gates with a bounded charge, release of V2, kick, landing. A restart
with the bias core at zero and VIN up is the same sequence, started by REARM from the leak. A return
from dropout with the bias core running re-arms nothing: the floor and the gate drive limit keep the
loop within about one threshold of its operating point, and the Miller path slows VOUT's rise as VIN
comes back. A wake from power-down is a restart with the bias core at zero (see below).

The held start-up and the wake are judged 60 us after they begin, and their chain is budgeted at
ss_cold, 2.2 V, from the schematic's scratch runs (2026-12-24), with the extracted core expected
faster (its ramp start-up is 4.19% against the schematic's 7.7%):

=========================================  ==========  ===========
Step at ss_cold                            today       planned
=========================================  ==========  ===========
bias core from the leak                    7 us        7 us
branch gates and latch                     8 us        10 us
V2 from VIN to the pass threshold          20 us       10 us
VOUT from 0 to the kick's end              15 us       9 us
coast and landing within 5%                15 us       10 us
total                                      65 us       46 us
=========================================  ==========  ===========

A legal step from 2.2 to 1.5 V re-arms nothing, because every re-arm is tied to an absolute
condition and none to the size of a drop: REARM needs VIN below the bias core's floor (1.3 V at
most), the kick needs VOUT about 0.2 V low, and the limiter needs VOUT above 1.248 V, while the step
moves VOUT by about 20 to 30 mV. ``alive`` no longer follows VIN down through its body diode, which
today leaves it 0.52 V under VIN after the step at ss_cold.

What limits VOUT's peak in every state
--------------------------------------

While the bias core is not running, REARM holds V1 and V2 at VIN, so the pass device is off. Once it
runs, VOUT rises no faster than the kick current over Cc, because the floor keeps the Miller path
acting whatever V2 was left at. The bounded charge keeps the branch's sink below its source until the
loop takes over, so the loop releases VOUT near 1.2 V. If anything still drives VOUT up, the limiter
turns the pass device down above about 1.25 V, in any state in which the bias core and VREF are
present. Below about 1.3 V of input VOUT cannot exceed VIN.

Power-down
----------

PD is active high. Its receiver is a current-starved stage with hysteresis on VIN, pulled up by a
long device of about 1 nA, followed by CMOS inverters whose inputs swing rail to rail, so that the
receiver draws no shoot-through current at any PD level and only its starved pull-up while PD is
high. The pin itself drives gates only, so it has no path into VIN, and a pull-down of a few nA makes
an open pin read as run. The starved stage also filters PD: a pulse shorter than about 3 us does
nothing, and a longer one commits a power-down that lasts at least as long as the discharge of VOUT
below 0.1 V, so that VOUT never restarts from the middle of its range. Its outputs, PDI (high in
power-down) and PDN (low in power-down), swing from GND to VIN, so the discharge switch has its full
gate drive even with PD at 0.9 V.

In power-down, PDI grounds NBIAS, ngate, ``alive`` and ``sense`` through NMOS switches, PDN opens a
series NMOS at the bottom of the start-up leak and pulls PBIAS to VIN, and a two-square HV NMOS,
widened for 20 us at ss_cold, discharges VOUT. The holds then keep V1, V2 and the follower's drain at
VIN, so the thin-oxide follower has no voltage across it, and the clamp below its drain is off
because its gate stack has no current. A wake is the held start-up. Every node is driven:

.. list-table::
   :header-rows: 1

   * - Node
     - In power-down
     - Driven by
   * - VOUT
     - GND
     - discharge switch (HV NMOS, gate PDI)
   * - FB
     - GND
     - the divider from VOUT
   * - NBIAS, tail_gate, the bias core's cascode and degeneration nodes
     - GND
     - PDI switch on NBIAS; tail_gate through its rhigh; the core's N devices from NBIAS
   * - PBIAS, the bias core's mirror node
     - VIN
     - PDN switch on PBIAS
   * - REARM
     - GND
     - PDI switch (the leak is cut above it)
   * - alive
     - GND
     - PDI switch (and REARM's)
   * - V1, V2, the follower's drain
     - VIN
     - XPU, XPV and the drain hold, gates on alive
   * - sense, run; the latch's startup node
     - GND; VIN
     - PDI switch; the latch's inverter
   * - ngate, sgate, cggate, x
     - GND
     - PDI switch on ngate (sgate through XRS); cggate through its diode stack; x through the sink
   * - pgate, kick_p
     - VIN
     - their P diodes (no current)
   * - KICK; the limiter's trip and tripb; its tripn
     - GND; VIN; GND
     - the kick's diode; a PDN switch on trip, through the limiter's stages; a PDI switch on tripn
   * - Mf's gate, local, pdiode
     - GND; VOUT
     - XK and XND to GND; XPD to VOUT
   * - the clamp gate
     - VIN less one threshold
     - XS from V1

Nodes inside series strings (the sink, replica, source and leak strings) follow the string's ends.

Current budget
--------------

The quiescent current is 2.436 of 2.5 uA at tt, 1.8 V (run K2; D5). Every device above is off in
the run state, except the limiter's pair, which draws its two N units (about 40 nA over the 2.396
uA of run K): the REARM switches have their gates at GND, the floor and the gate drive limit sit in
deep weak inversion, the limiter's stages and switches carry nothing, the bounded charge's copy runs only
while the latch is open, and the power-down devices have PDI at GND and PDN at VIN. The iq bench is
rerun after the change; its figure must not rise by more than the devices' leakage, a few pA each.
In power-down, the starved receiver's pull-up (about 1 nA), the pass device's leakage (1.7 nA at ff,
2.2 V, 70 C) and the switches' leakage share the 10 nA.
