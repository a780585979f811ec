skoldo datasheet
================

skoldo is a 1.2 V low-dropout regulator for the always-on domain of a microcontroller on IHP
SG13G2. It takes 1.5 to 2.2 V at VIN and serves loads of 1 to 60 uA from a quiescent current of
2.39 uA. Its only storage is its own 250 pF cap_cmim, so no pin or external capacitor is needed on
VOUT. It is built for supply rejection at 1 MHz: at least 28.5 dB at 60 uA over the corners.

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
(237.5 x 614.8 um) holds the error amplifier, the current buffer, the follower, the feed-forward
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

Minimum and maximum are over the three corners (and both inputs where marked); typical is tt.
Source: extracted, run J, unless the row says otherwise.

==================================================  ============  ============  ============  ==========================
Parameter                                           Min           Typ           Max           Condition
==================================================  ============  ============  ============  ==========================
output voltage                                      1.1996 V      1.2000 V      1.2022 V      1 and 60 uA, both inputs
output voltage under mismatch                       1.1837 V                    1.2183 V      30 samples, tt
output error sigma under mismatch                                 8.93 mV                     30 samples, tt
line and load regulation                                          0.74 mV       1.16 mV       1.5 to 2.2 V, 1 to 60 uA
quiescent current                                                 2.392 uA                    no load, 1.8 V
supply rejection at 1 MHz                           28.55 dB      29.55 dB      32.39 dB      60 uA, both inputs
supply rejection at 1 MHz                           49.4 dB       53.9 dB       57.5 dB       1 uA, model, run R
least supply rejection, 1 kHz to 10 MHz             20.6 dB       24.4 dB                     1 to 60 uA, run R [#]_
phase margin, loop broken at V2                     50.97 deg     57.12 deg     81.12 deg     1 to 60 uA, both inputs
unity-gain frequency                                25.8 kHz      29.0 kHz      34.8 kHz      1 uA, model, run R
unity-gain frequency                                636 kHz       723 kHz       796 kHz       60 uA, model, run R
droop, 1 to 60 uA in 5 us                           113.6 mV      117.0 mV      120.8 mV      both inputs
overshoot, 60 to 1 uA in 5 us                       94.2 mV       96.1 mV       97.5 mV       both inputs
output impedance at 1 MHz                           770 ohm       861 ohm       885 ohm       60 uA, model, run R
output noise, 10 Hz to 100 kHz                      643 uV        652 uV        671 uV        60 uA, model, run R
output noise, 10 Hz to 100 kHz                                    660 uV                      60 uA, extracted, run N
start-up error 50 us after a 10 us ramp             0.15 %        2.03 %        4.19 %        1 uA, both inputs
start-up peak                                       1.209 V       1.227 V       1.253 V       both inputs
bias core current 50 us after the ramp              16.7 nA       24.9 nA       43.8 nA       both inputs
largest voltage on a thin-oxide device                            0.58 V        0.64 V        2.2 V, unbalanced states
==================================================  ============  ============  ============  ==========================

.. [#] Extracted, from the whole circuit's AC run in each of the model's runs.

The typical phase margin is the least at tt (60 uA). The least supply rejection is found between 7
and 32 kHz, at tt 24.4 dB at 60 uA and at worst 20.6 dB at ff_hot and 1 uA. The noise figures are
estimates from ``.noise``.

Curves
------

The supply rejection at 60 uA, from the model (solid) and from the extracted transistors
(dotted), run R. Above 100 kHz the two agree within 0.7 dB at 1 MHz; below 30 kHz the model reads
better than the drawn core (``doc/model.rst``), so design with the dotted curve.

.. image:: psrr.png

Loop gain and phase at 1 and 60 uA, model, run R. The model's margins agree with the loop bench's
within 1.2 deg at every load and corner (``doc/model.rst``).

.. image:: loop.png

Output noise density at 60 uA, model, run R. The current buffer's branch gives most of it.

.. image:: noise.png

The 1 to 60 uA load step and its release, tt, 1.8 V, extracted, run W (droop 117.4 mV, overshoot
96.4 mV).

.. image:: load_step.png

Start-up from a 10 us input ramp with VREF present and the bias core at zero, tt, 1.8 V, 1 uA,
extracted, run W (error 2.01% at 60 us, peak 1.228 V).

.. image:: startup.png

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
  stress bench holds them at 0.64 V at worst (run J). The pair itself is sg13_hv_nmos in weak
  inversion, whose low output floor leaves V2 room for a small follower.
- **rhigh for the divider.** Two strings of eight 750 kohm rhigh segments (12 Mohm, 0.1 uA at
  1.2 V), each half shunted by a MIM so that the ratio stays one half at every frequency. rhigh is
  the kit's highest-value resistor, so 12 Mohm fits in sixteen 232 um segments. The published
  divider carried a few nA. At that current the strings would be about thirty times longer, and
  so would their capacitance to the substrate, which the shunt plates must outweigh to keep the
  ratio flat.
- **The self-biased core.** A beta multiplier with rhigh and its own start-up device feeds NBIAS
  (referred to GND) and PBIAS (referred to VIN, with 2 pF to VIN), so every supply-side source
  rides on VIN. The reference itself is external, at 0.6 V.
- **Supply rejection at 1 MHz.** C2 (2 pF from VIN to V2) ties the pass gate's drive to the
  input, and the follower runs at 0.75 uA so that V1 follows V2 against the pass device's gate
  capacitance. At 60 uA this gives 28.55 dB at worst (run J); the published design states none.
- **The current budget.** The published regulator takes 220 nA at 1.4 V. skoldo takes 2.39 uA,
  spent on matching and rejection: the current buffer's source and sink run in strong inversion
  with a replica, so that the output error under mismatch stays within the limits, and the
  follower's current is what the 1 MHz rejection needs.

Current by block at no load, tt, 1.8 V, from the block benches at the circuit's operating point
(run Q, schematic blocks; their sum equals the quiescent current of run J):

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

The DC operating point has a second solution in which the current buffer's start-up latch is not
set and V2 sits at VIN, with the pass device off. Without help, ngspice's Newton iteration can also
fail at ss_cold and 1.5 V, and then silently falls back to a short transient whose end is not an
operating point. For an AC or noise analysis:

- set node sets for the running state: VOUT at 1.2 V, FB at 0.6 V, and, inside the core, the
  latch's sense and run nets at VIN and its startup net at 0 (``benches/psrr.sp`` shows the names
  on the extracted core);
- use ngspice's default reltol (1e-3) for the operating point, with abstol=1e-14 and vntol=1e-7;
- put 100 Mohm from VOUT to a 1.2 V source to guide gmin stepping (it carries under 30 pA);
- check the result: VOUT within 0.1 V of 1.2 V and FB within 1 mV of VOUT/2.

If you simulate the drawn core from its own extraction, drop its shorted dummy devices and merge
its parallel fingers first, as ``make extract`` does (``layout/sim_netlist.py``). With the netlist
as extracted, ngspice's operating point failed at 2.2 V and at several corners (design notes,
failures 41 and 44).

For a transient, start from zero and ramp VIN, as the start-up bench does: the bias core starts on
the ramp (or, with VIN already up, through its start-up device), the latch holds V2 at VIN until
the current buffer's gates have charged, and VOUT is within 5% of its final value 50 us after a
10 us ramp at every corner. Use gear integration with reltol=1e-4; trapezoidal integration stalls on
SG13G2's MOS models.

Limits
------

- **Output short.** With VOUT held at 0 V, the pass device carries tens of mA at ff_hot and 2.2 V.
  An output short is not supported.
- **Overshoot.** The start-up peak (1.253 V at worst) and the release overshoot (97.5 mV, to
  about 1.30 V) stay under 1.32 V, the top of the range at which the 1.2 V standard cells on this
  rail are characterised. A load that drops to under 1 uA is not characterised.
- **Mid-frequency rejection.** The specification holds rejection at 1 MHz. Between about 7 and 32
  kHz the drawn core rejects only 20.6 to 28.7 dB (run R); the schematic blocks give about 28 dB
  there, and the cause of the difference is not established.
- **Stretch figures missed.** The droop reaches 120.8 mV against the stretch goal of 100 mV, and
  the output error sigma under mismatch is 8.93 mV against 8 mV (run J). Both are listed in
  ``signoff/pending``.
- **Not characterised:** the bias core, the divider and the output capacitor are not drawn, so
  their wiring is not extracted; loads above 60 uA or below 1 uA; VREF other than 0.6 V; temperature
  outside 0 to 70 C; a supply source other than 1 ohm; the noise of the reference; mismatch at
  corners other than tt; a power-down mode, which skoldo does not have.
