skoldo datasheet
================

skoldo is a 1.2 V low-dropout regulator for the always-on domain of a microcontroller on IHP
SG13G2. It takes 1.5 to 2.2 V at VIN and serves loads of 1 to 60 uA from a quiescent current of
2.44 uA. Its only storage is its own 250 pF cap_cmim, so no pin or external capacitor is needed on
VOUT. It is built for supply rejection at 1 MHz: at least 26.8 dB at 60 uA over the corners.

You supply a 0.6 V reference at VREF. The output is twice VREF, set by an on-chip divider.

Every figure below names the run that made it and says where it comes from: *extracted* is the
drawn core (``layout/ldo_core.py``, capacitance only) with the schematic bias core, divider and
output capacitor; *model* is ``doc/model.rst``; *schematic* is every block from its netlist. The
runs are listed in ``doc/design_notes.rst``, section Runs of the revised core.

Pins
----

=========  =========  ===============================================================
Pin        Type       Function
=========  =========  ===============================================================
VIN        supply     input, 1.5 to 2.2 V
VOUT       output     regulated 1.2 V, 1 to 60 uA; the 250 pF output capacitor is inside
VREF       input      0.6 V reference; an sg13_hv_nmos gate, so it draws no DC current
GND        ground     every block's ground and the output capacitor's bottom plate
=========  =========  ===============================================================

The cell is ``skoldo`` in ``circuits/skoldo.spice``. Inside it, the drawn core ``ldo_core``
(259.5 x 628.6 um) holds the error amplifier, the current buffer, the follower, the feed-forward
device and the pass device. The bias core (``ldo_bias``), the divider (``ldo_divider``) and the
output capacitor (``ldo_cout``, 32 plates of 72.1 um, about 0.17 mm2) are kit devices outside it
and are not drawn.

Operating conditions
--------------------

======================================  ================  ================================
Parameter                               Range             Note
======================================  ================  ================================
input voltage VIN                       1.5 to 2.2 V
load current                            1 to 60 uA        from VOUT to GND
temperature                             0 to 70 C
reference VREF                          0.6 V             characterised through 100 kohm with 1 pF to GND
supply source                           1 ohm             as characterised
======================================  ================  ================================

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, res, cap and hbt wcs) and ff_hot (ff, 2.2 V,
70 C, bcs). Rows marked "both inputs" run at 1.5 and 2.2 V at each corner. The load is a current
source with 5 us edges.

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners (and both inputs where marked); typical is tt, the
worse of its two inputs where both are run.
Source: extracted, run K3, unless the row says otherwise; run K6, on the core as drawn now, gave
each of its rows the same. The row from run N was made before the restart circuitry.

==================================================  ============  ============  ============  ==========================
Parameter                                           Min           Typ           Max           Condition
==================================================  ============  ============  ============  ==========================
output voltage                                      1.1995 V      1.2000 V      1.2032 V      1 and 60 uA, both inputs
output voltage under mismatch                       1.1840 V                    1.2275 V      30 samples, tt
output error sigma under mismatch                                 10.16 mV                    30 samples, tt
line and load regulation                                          0.74 mV       1.38 mV       1.5 to 2.2 V, 1 to 60 uA
quiescent current                                                 2.436 uA                    no load, 1.8 V
supply rejection at 1 MHz                           26.85 dB      27.55 dB      29.98 dB      60 uA, both inputs
supply rejection at 1 MHz                           49.8 dB       54.4 dB       58.0 dB       1 uA, model, run R4
least supply rejection, 1 kHz to 10 MHz             21.7 dB       24.3 dB                     1 to 60 uA, run R4 [#]_
phase margin, loop broken at V2                     51.22 deg     57.46 deg     80.86 deg     1 to 60 uA, both inputs
unity-gain frequency                                25.8 kHz      29.0 kHz      34.8 kHz      1 uA, model, run R4
unity-gain frequency                                626 kHz       709 kHz       778 kHz       60 uA, model, run R4
droop, 1 to 60 uA in 5 us                           116.6 mV      120.6 mV      123.4 mV      both inputs
overshoot, 60 to 1 uA in 5 us                       96.1 mV       98.4 mV       99.0 mV       both inputs
dip under the set point after that release          0.6 mV        2.5 mV        8.1 mV        both inputs, 200 us
droop, step 10, 25, 40 or 50 us after a release     97.4 mV       123.4 mV      126.3 mV      both inputs, run K4
droop, step 40 us after a release, ss, 70 C                                     148.8 mV      wcs, 1.5 V, run K4
output impedance at 1 MHz                           778 ohm       865 ohm       883 ohm       60 uA, model, run R4
output noise, 10 Hz to 100 kHz                      634 uV        644 uV        665 uV        60 uA, model, run R4
output noise, 10 Hz to 100 kHz                                    660 uV                      60 uA, extracted, run N
start-up error 50 us after a 10 us ramp             0.36 %        1.82 %        1.82 %        1 uA, both inputs
start-up peak                                       1.222 V       1.232 V       1.246 V       both inputs
start-up error at tt, 0 C, ramped or held                                       3.38 %        1 uA, both inputs
bias core current 50 us after the ramp              17.0 nA       24.8 nA       43.8 nA       both inputs
held start-up error 60 us after start               0.05 %        1.50 %        3.75 %        VIN up, bias core at zero
held start-up peak                                  1.206 V       1.230 V       1.246 V       same
line step, 2.2 to 1.5 to 2.2 V in 1 us                            28.8 mV       31.9 mV       1 and 60 uA, either way
largest voltage on a thin-oxide device                            0.59 V        0.64 V        2.2 V, unbalanced states
==================================================  ============  ============  ============  ==========================

.. [#] Extracted, from the whole circuit's AC run in each of the model's runs.

The typical phase margin is the least at tt (60 uA). The least supply rejection is found between 8
and 36 kHz, at tt 24.3 dB at 60 uA and at worst 21.7 dB at ff_hot and 1 uA. The noise figures are
estimates from ``.noise``.

Supply events and restarts
--------------------------

The regulator restarts itself after the supply has left its range. While its bias core starts,
which happens whenever VIN has fallen below the core's floor (1.0 V at ff_hot to 1.3 V at ss_cold)
or the core was at zero, the pass device is held off and the current buffer's start-up is re-armed;
the output then comes up as from a cold start. In dropout the loop's drive is limited so that it is
not wound up when VIN returns, and above about 1.25 V an output limiter turns the pass device down.
A legal step of VIN, 2.2 to 1.5 to 2.2 V in 1 us, re-arms nothing. How each case works is in
``doc/modes_plan.rst``.

Source: extracted, run K3; the events have a 10 uA load (120 kohm) and 5 us edges, and the error is
read 50 us after VIN is back at its corner value.

==============================================  =============  =============  =============  ============
Event                                           tt             ss_cold        ff_hot         Limit
==============================================  =============  =============  =============  ============
VIN to 1.0 V for 30 us, peak                    1.303 V        1.287 V        1.357 V        1.32 V
VIN to 1.0 V for 30 us, error                   1.7 %          6.7 %          0.2 %          5 %
VIN to 0 V for 5 us, peak                       1.274 V        1.310 V        1.332 V        1.32 V
VIN to 0 V for 5 us, error                      4.6 %          9.0 %          2.7 %          5 %
held start-up, error at 60 us                   1.50 %         3.75 %         0.31 %         5 %
line step, largest move                         28.8 mV        31.9 mV        31.0 mV        50 mV
==============================================  =============  =============  =============  ============

Each figure is the worse of the two input ends. The events miss their limits at several corners,
and the sweep of dips (design notes, run X3) misses in more cases: a dip to 0.5 V re-arms nothing and
can take VOUT up with VIN, to 1.96 V at worst. Until these are mended, keep VIN's interruptions
outside skoldo's operating conditions, or let the load tolerate the figures above.

Curves
------

The supply rejection at 60 uA, from the model (solid) and from the extracted transistors
(dotted), run R4. Above 100 kHz the two agree within 1.4 dB at 1 MHz; below 30 kHz the model reads
better than the drawn core (``doc/model.rst``), so design with the dotted curve.

.. image:: psrr.png

Loop gain and phase at 1 and 60 uA, model, run R4. The model's margins agree with the loop bench's
within 1.5 deg at every load and corner (``doc/model.rst``).

.. image:: loop.png

Output noise density at 60 uA, model, run R4. The current buffer's branch gives most of it.

.. image:: noise.png

The 1 to 60 uA load step and its release, then four more steps that start 10, 25, 50 and 40 us
after a release, tt, 1.8 V, extracted, run W5 (droop 120.2 mV, overshoot 98.1 mV, dip after the
release 1.1 mV, steps after a release 108.8, 120.6, 121.1 and 121.6 mV). The release trips the output limiter,
which turns the pass device down but not off, so VOUT settles back to its set point and a step that
follows finds the loop ready.

.. image:: load_step.png

Start-up from a 10 us input ramp with VREF present and the bias core at zero, tt, 1.8 V, 1 uA,
extracted, run W4 (error 1.78% at 60 us, peak 1.226 V).

.. image:: startup.png

A restart after VIN falls to 0 V for 5 us, tt, 1.8 V, 10 uA, extracted, run W4 (peak 1.235 V,
error 2.33% 50 us after VIN is back).

.. image:: restart.png

The drawn core.

.. image:: ldo_core_layout.png

What changed from the published regulator
-----------------------------------------

skoldo keeps the loop of "A Nano-Watt Low-Drop-Out Voltage Regulator for UHF RFID Tag IC"
(section Design Implementation): an error amplifier, a common-gate current buffer that carries the
Miller capacitor, a source follower that drives the PMOS pass device, and a feed-forward
transconductance on the output that lowers the Q of the complex pole pair at high load. The same
load range (1 to 60 uA) and output capacitor (250 pF) are kept. The changes, and why:

- **sg13_hv devices wherever the 2.2 V input appears.** SG13G2's thin-oxide devices are rated for
  1.2 V across any two terminals. Every device that can see more than that, at 2.2 V input in any
  state (start-up with the reference present, a missing reference, VOUT held at 0 V), is
  sg13_hv. Two thin-oxide devices remain, the follower and Mf's pseudo-resistor pair, and the
  stress bench holds them at 0.64 V at worst (run K3). The pair itself is sg13_hv_nmos in weak
  inversion, whose low output floor leaves V2 room for a small follower.
- **rhigh for the divider.** Two strings of eight 750 kohm rhigh segments (12 Mohm, 0.1 uA at
  1.2 V), each half shunted by a MIM so that above the strings' corner the ratio stays near one
  half: 0.435 at 1 MHz at tt, where the lower plate is sized so that FB follows VOUT on the
  start-up's landing and the start-up at ss_cold still comes in on time. rhigh is
  the kit's highest-value resistor, so 12 Mohm fits in sixteen 232 um segments. The published
  divider carried a few nA. At that current the strings would be about thirty times longer, and
  so would their capacitance to the substrate, which the shunt plates must outweigh to keep the
  ratio flat.
- **The self-biased core.** A beta multiplier with rhigh and its own start-up device feeds NBIAS
  (referred to GND) and PBIAS (referred to VIN, with 2 pF to VIN), so every supply-side source
  rides on VIN. The reference itself is external, at 0.6 V.
- **Supply rejection at 1 MHz.** C2 (2 pF from VIN to V2) ties the pass gate's drive to the
  input, and the follower runs at 0.75 uA so that V1 follows V2 against the pass device's gate
  capacitance. At 60 uA this gives 26.85 dB at worst (run K3); the published design states none.
- **The current budget.** The published regulator takes 220 nA at 1.4 V. skoldo takes 2.44 uA,
  spent on matching and rejection: the current buffer's source and sink run in strong inversion
  with a replica, so that the output error under mismatch stays within the limits, and the
  follower's current is what the 1 MHz rejection needs.

Current by block at no load, tt, 1.8 V, from the block benches at the circuit's operating point
(run Q, schematic blocks, before the restart circuitry; their sum equals the quiescent current of
run J, 2.392 uA. Run K3's 2.436 uA adds 44 nA in the error amplifier, where the output limiter's pair
now runs on two N units of its own rather than half of one):

=====================================================  ==========
Block                                                  Current
=====================================================  ==========
current buffer (source, sink, replica, their bias)      1111 nA
follower and its clamp stack                             787 nA
pass device: divider 100 nA, Mf and its bias 203 nA      303 nA
bias core                                                116 nA
error amplifier and start-up detector                     75 nA
total                                                   2393 nA
=====================================================  ==========

Simulating skoldo in your testbench
-----------------------------------

Include ``circuits/skoldo.spice`` (and the kit's models) and instantiate ``skoldo VIN VOUT VREF
GND``. Feed VIN through a realistic source and VREF through a high impedance, as above.

The DC operating point has more than one solution (the start-up latches and holds can sit in either
state), and ngspice's Newton iteration fails without help. For an AC or noise analysis, do as
``benches/psrr.sp`` does:

- run a start-up transient first (VIN and the load ramped in 10 us, 300 us long, with uic);
- set node sets on the nets between blocks (VOUT, FB, V2, V1, KICK, NBIAS, PBIAS) from its end,
  then reset and find the operating point with ngspice's default reltol (1e-3), abstol=1e-14,
  vntol=1e-7, gminfactor=3 and nodedamping=1;
- check the result: VOUT within 0.1 V of 1.2 V and FB within 1 mV of the share of VOUT that the
  transient settled to.

If you simulate the drawn core from its own extraction, drop its shorted dummy devices and merge
its parallel fingers first, as ``make extract`` does (``layout/sim_netlist.py``). With the netlist
as extracted, ngspice's operating point failed at 2.2 V and at several corners (design notes,
failures 41 and 44).

For a transient, start from zero and ramp VIN, as the start-up bench does: the bias core starts on
the ramp (or, with VIN already up, through its start-up device), the latch holds V2 at VIN until
the current buffer's gates have charged, and VOUT is within 5% of its final value 50 us after a
10 us ramp at the corners and at tt, 0 C, without mismatch (see Limits). Use gear integration with reltol=1e-4; trapezoidal
integration stalls on SG13G2's MOS models. Keep the largest time step at 0.2 us or less, as the
benches do.

Limits
------

- **Output short.** With VOUT held at 0 V, the pass device carries tens of mA at ff_hot and 2.2 V.
  An output short is not supported.
- **Overshoot.** The start-up peak (1.246 V at worst) and the release overshoot (99.0 mV, to
  about 1.30 V) stay under 1.32 V, the top of the range at which the 1.2 V standard cells on this
  rail are characterised (run K3). The release trips the output limiter, which turns the pass
  device down but not off: VOUT then stays within 8.1 mV of its set point, and a step 10 to 50 us
  later droops 126.3 mV at worst at the corners (run K4). At ss, 70 C, 1.5 V, where the droop from a
  settled load is 143.4 mV (run H5), a step 40 us after a release droops 148.8 mV (run K4), and 145.7 to
  148.8 mV 30 to 50 us after it (design notes, failure 79). A load that drops to under 1 uA is not characterised.
- **Mid-frequency rejection.** The specification holds rejection at 1 MHz. Between about 8 and 36
  kHz the drawn core rejects down to 21.7 dB (run R4); the schematic blocks give about 28 dB
  there, and the cause of the difference is not established.
- **Start-up under mismatch.** Without mismatch the start-up meets 5% and 1.32 V at the corners
  and at tt, 0 C (3.38% at worst there, run K3). Under mismatch it does not in every sample: at
  ss_cold, 1.5 V VOUT is not within 5% 50 us after the ramp (or 60 us after a held start) in 20 of
  30 samples, is still under 0.6 V then in 6 to 7, and peaks over 1.32 V in 6 (to 1.43 V); at tt,
  0 C, 1.5 V 6 to 8 samples miss 5% and 3 pass 1.32 V; at tt, 27 C 7 to 10 of 60 runs miss 5% and 6
  pass 1.32 V (run M3). Mismatch is characterised for the output voltage, the phase margin and the
  rejection at tt, 27 C, where every one is met, and for the start-up at these three; at other
  corners it is not characterised.
- **Supply events.** A return of VIN after a dip or a short cycle can overshoot 1.32 V and settle
  later than 50 us (section Supply events and restarts).
- **Stretch figures missed.** The droop reaches 123.4 mV against the stretch goal of 100 mV, and
  the output error sigma under mismatch is 10.16 mV against 8 mV (run K3). Both are listed in
  ``signoff/pending``.
- **Not characterised:** the bias core, the divider and the output capacitor are not drawn, so
  their wiring is not extracted; loads above 60 uA or below 1 uA; VREF other than 0.6 V; temperature
  outside 0 to 70 C; a supply source other than 1 ohm; the noise of the reference; a power-down
  mode, which skoldo does not have yet.
