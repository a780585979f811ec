Revised plan of ldo_core
========================

The first circuit missed supply rejection, droop and mismatch for reasons that sit in the core: V2
rested on a cascoded amplifier's output floor, so the follower and the pass device had to be large,
and their capacitance took V2 and V1 off VIN at 1 MHz; the current-buffer branch was built of small
weak-inversion units whose mismatch saturated a 20 nA pair. This plan keeps the five blocks and the
loop of the published regulator and changes the amplifier's input stage, the branch's biasing, the
follower, the pass device and the budgets. The figures below are first estimates from single-device
look-ups in the kit (sg13g2 models, tt at 27 C, ss at 0 C, ff at 70 C) and are to be replaced by the
block benches.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 22 46 20

   * - Block
     - Ports
     - Devices
     - Current at tt
   * - ldo_ea
     - VIN GND INP INN OUT NBIAS KICK
     - sg13_hv_nmos pair, W/L 40 (40u/1u), in weak inversion with no cascode and no replica;
       sg13_hv_pmos mirror of long devices to VIN; tail from NBIAS through its filter; C2 of 2 pF
       from VIN to OUT; the start-up detector on INP as before
     - tail 33 nA, detector 50 nA
   * - ldo_cbuf
     - VIN GND VOUT OUT NBIAS PBIAS KICK
     - sg13_hv_nmos common-gate device (20u/2u, weak inversion); strong-inversion source
       (sg13_hv_pmos, gm/Id near 6) and sink (sg13_hv_nmos, gm/Id near 9); the source's gate from a
       local P diode on a 1:4 replica of the sink, under a copy of the common-gate device; the
       common-gate gate from a strong-inversion replica of the sink, so that x follows the sink's
       saturation voltage; the sink's shared gate driven by a low-impedance helper; a start-up
       charge on both large gates; Cc of 2.4 pF from x to VOUT (2.6 pF since the crossings,
       design notes, failure 43)
     - branch 0.75 uA, replica 0.19 uA, gate bias 50 nA, sink reference 25 nA, helper 0.1 uA
   * - ldo_buf
     - VIN GND IN OUT PBIAS
     - sg13_lv_pmos follower of about 150u/0.3u, body on its source; its P source from PBIAS; the
       drain clamp and its stack, whose gate follows V1 at 1 MHz; the V1 and V2 hold-off until the
       bias core runs
     - follower 0.75 uA, clamp stack 50 nA
   * - ldo_ff
     - VOUT GND IN NBIAS
     - small sg13_hv_nmos Mf (gate area a few um2) on VOUT, coupled from V1 by about 0.2 pF, biased
       through rhigh from a private NBIAS copy
     - Mf 0.15 uA, copy 50 nA
   * - ldo_pass
     - VIN GATE VOUT
     - sg13_hv_pmos 300u/0.4u, 30 fingers, at the kit's shortest HV PMOS length
     - load

The pass device is a third of the first circuit's width at 0.4 um: at 60 uA its source-gate voltage
rises by only 30 mV, and its gate capacitance falls from 1.15 to 0.36 pF and its gate-drain
capacitance from 0.15 to 0.05 pF. The follower is a fifth of the first circuit's width, with a
gate-drain capacitance of 57 fF instead of 0.3 pF. The HV pair gives up the cascodes and their
replica, so that the amplifier's output floor falls from 0.51 V to about 0.21 V, which is what pays
for the smaller follower and pass device.

Headroom chain
--------------

.. list-table::
   :header-rows: 1

   * - Node or margin
     - ss_cold, 1.5 V, 60 uA
     - ff_hot, 2.2 V, 1 uA
   * - pass device source-gate voltage (60 uA, or 1.35 uA with Mf and divider)
     - 0.71 V
     - 0.31 V
   * - V1
     - 0.79 V
     - 1.89 V
   * - follower source-gate voltage (0.75 uA)
     - 0.31 V
     - 0.13 V
   * - V2
     - 0.48 V
     - 1.76 V
   * - VIN minus V2, against the branch source's saturation (0.26 V) and the mirror's (0.12 V)
     - 1.02 V
     - 0.44 V
   * - x, the sink's saturation voltage plus 50 mV
     - about 0.25 V
     - about 0.28 V
   * - V2 minus x, against the common-gate device's 0.12 V (5 Ut) for low output conductance
     - 0.23 V
     - 1.48 V
   * - pair tail (VREF less the pair's gate-source voltage with body effect, 16.5 nA a side)
     - 0.082 V (3.5 Ut)
     - 0.235 V
   * - amplifier output floor (tail plus 4 Ut), and V2's clearance of it (rule: 50 mV)
     - 0.18 V, 0.30 V
     - 0.35 V, 1.41 V
   * - follower drain-source voltage (rule: 0.1 to 1.2 V)
     - clamp sized for at least 0.1 V
     - clamp sized for at most 1.2 V

The two clamps on V2 are the common-gate device from below and the branch source from above; x is
the tightest node, and any later drop of V2 at ss_cold, 1.5 V, 60 uA is counted against V2 minus x.

Gate-error budget at 1 MHz
--------------------------

The ripple at VOUT is gm_p e Z0 / (1 + Ta), where Z0 is the output capacitor's impedance, Ta the
inner loop's gain at 1 MHz, and e the pass device's error against VIN, counted with its own output
conductance:

    e = (Cv2 / C2 + gds_p / gm_p) + j (omega C1g / gm_f - gds_cg / (omega C2))

The first part is real: V2's capacitive divider against its capacitance to ground-referenced nodes
(Cv2), and the pass device's channel conductance. The second is in quadrature: V1's lag behind V2
through the follower (C1g is V1's capacitance to ground-referenced nodes), less the common-gate
device's output conductance, which pulls V2 the other way. The inner loop at 60 uA crosses near
0.8 MHz, and with its two poles ``|1 + Ta|`` is about 0.8 there. For 27 dB on the schematic (2 dB kept
for extraction):

.. list-table::
   :header-rows: 1

   * - Case
     - gm_p at 60 uA
     - Z0 (cap corner)
     - e allowed
     - real: Cv2 / C2, gds_p / gm_p
     - quadrature: omega C1g / gm_f, gds_cg / omega C2
     - e planned
   * - ss_cold, 1.5 V
     - 1.09 mS
     - 579 ohm (wcs)
     - 5.7%
     - 2.3%, 1.0%
     - 2.6%, 0.7%
     - 3.8%
   * - tt, 1.8 V
     - 1.04 mS
     - 637 ohm
     - 5.4%
     - 2.5%, 0.9%
     - 2.9%, 0.8%
     - 4.0%
   * - ff_hot, 2.2 V
     - 0.97 mS
     - 707 ohm (bcs)
     - 5.2%
     - 2.8%, 0.7%
     - 3.3%, 0.9%
     - 4.2%
   * - ff, 70 C, 1.5 V
     - 0.97 mS
     - 707 ohm (bcs)
     - 5.2%
     - 2.8%, 1.1%
     - 3.3%, 0.9%
     - 4.6%

Cv2 is held to 50 fF: the common-gate device's drain (15 fF), the output pair device's drain (20 fF),
wire (10 fF) and what the follower's gate-drain capacitance leaves once its drain follows V1 through
the clamp. C1g is held to 95 fF: the pass device's gate-drain capacitance (54 fF), the follower's
n-well on V1 (20 to 25 fF, which the kit's models leave out), Mf's coupling (8 fF) and wire.
Capacitance from V2 or V1 to VIN helps; the pass device's own gate to its source is most of V1's.
The psrr bench prints both errors, so the datasheet can show where the rejection goes.

Loop rules, budgeted together
-----------------------------

C2 is 2.0 pF and Cc 2.4 pF, a ratio r = Cc / C2 of 1.2. The crossing ss_hot (ss at 70 C) later
needed Cc of 2.6 pF, r = 1.3, for droop (design notes, failure 43); the estimates below are the
plan's, for r = 1.2.

.. list-table::
   :header-rows: 1

   * - Rule
     - Estimate
   * - Droop, about dV2 (C2 + Cv2) / (1.38 Cc), where dV2 is the pass device's gate swing from 1.35
       to 60 uA (0.165 V at ss, 0.19 V at ff) and 1.38 counts the amplifier's charge over the 5 us
       edge at a 17 kHz crossover
     - 102 mV ss_cold, 118 mV ff_hot (limits 150 mV, release overshoot 120 mV)
   * - Inner loop at 60 uA: crossover r gm_p / (2 pi CL) under the common-gate pole
       (gm_cg + gmb_cg) / (2 pi Cc) and the follower pole gm_f / (2 pi C1) (C1 about 0.45 pF)
     - 0.76 to 0.83 MHz against 1.6 and 6 MHz, about 54 deg
   * - Main crossover 0.5 gm1 / (2 pi Cc), gm1 from 16.5 nA a side
     - 17 kHz ss_cold, 13 kHz ff_hot
   * - Light-load pole at 1 uA, (gm_p + gm_f2) r / (2 pi CL), at least 1.6 times the main crossover
     - 32 to 34 kHz
   * - V2's capacitance to ground-referenced nodes against C2
     - 50 fF against 2.0 pF

Every number of the ratio is a trade: a larger r lowers droop and raises the inner loop's crossover,
which costs margin and return difference at 1 MHz; a larger branch current raises the common-gate
pole at the price of Iq and matching. The pair's tail sits at 3.5 Ut at ss_cold, where a
weak-inversion sink still gives about 97% of its current; a shorter pair would lift it, but the
output device's drain-induced threshold shift then turns V2's 1.3 V swing over input and load into
line and load regulation.

Matching budget
---------------

The branch's source-sink difference enters V2 and the pair nulls it, so the output error is
2 dI / gm1, that is 3.2 V times the branch's relative mismatch at 0.75 uA and a gm1 of 0.47 uS (tt).
For an output sigma of 10 mV (function limits at 3.6 sigma), the branch must match to 0.31%: 0.25%
for the sink against its replica and 0.19% for the source against its diode. With the kit's
mismatch (7 mV um and 0.5% um for HV NMOS, 4.5 mV um and 0.4% um for HV PMOS) and a 1:4 replica, that
needs about 3200 um2 of sink and 800 um2 of its replica, and 1050 um2 of source and 260 um2 of its
diode, each built of identical units of at most 10 um length in series and in parallel, and drawn
common-centroid with dummies. The pair (40 um2 a device) and the mirror add about 3 mV. Sink and
replica share one gate node (about 19 pF), source and diode another (about 6.5 pF).

Current budget
--------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at tt
   * - Bias core, two 25 nA branches and start-up
     - 60 nA
   * - Amplifier tail
     - 33 nA
   * - Start-up detector (P unit and local diode)
     - 50 nA
   * - Current-buffer branch
     - 750 nA
   * - Its 1:4 replica, sink reference, common-gate gate bias and the sink gate's helper
     - 365 nA
   * - Follower and clamp stack
     - 800 nA
   * - Mf and its private bias copy
     - 200 nA
   * - Divider, 12 Mohm of rhigh
     - 100 nA
   * - Total, against 2.5 uA
     - 2.36 uA

Start-up
--------

V1 and V2 are held at VIN until the bias core runs, as before, and the start-up detector on FB adds
a pull-down on x while FB is low. The two large gates of the branch would take 100 us or more to
charge from 25 nA, and once charged the sink's gate would settle through the reference diode alone
(129 us for 29 pF at 0.23 uS), while the pair can absorb a source-sink difference of only its tail.
So the sink's shared gate is driven by a low-impedance helper of about 0.1 uA (near 10 us), each
large gate gets a start-up charge of a few uA that stops once the replica carries its current, and
the source's gate arrives no later than the sink's (a sink ahead of its source pulls V2 down and runs
VOUT to VIN). The start-up bench prints when each large gate arrives. The bias core's start-up leak
uses devices inside the kit's fitted length range.
