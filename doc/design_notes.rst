skoldo design notes
===================

Each design failure met while building skoldo on transistors, its cause and its fix, the attempts
on rows that stay missed, and the runs that the design is recorded by. Each figure says where it
comes from: *extracted* means the drawn core (``layout/ldo_core.py``, capacitance only) inside the
schematic of the bias core, the divider and the output capacitor, which are not drawn; *schematic*
means every block from its hand-written netlist. signoff's tables call both "on the schematic",
because the bias core, the divider and the output capacitor have no layout. Block probing runs were
scratch decks; they are described here, not committed.

Runs of the revised core
------------------------

Run L: ``make layout``, 2026-12-26, which draws the core and measures with ``layout/tie_reach.py``
how far each part of every active lies from its tie. On the layout of run K3 (commit d1e3e85): rule
LU.b 23.61 um at worst, at Xtrip_ref, LU.a 17.98 um. With a GND tap beside each N device of the
amplifier's tail row (failure 80): LU.b 19.83 um at worst, at Xtrip_clamp, and LU.a 17.98 um, both
under the 20 um limit.

Run K6: ``signoff run signoff/ldo_core.toml`` and ``signoff run signoff/skoldo.toml`` (``make
signoff``), 2026-12-26, on run L's layout with the held start-up's transient fallback at 50 ns
steps (failure 81); extracted, and model for the model's rows. Verdicts: ldo_core SIGNOFF PASS
(drc, lvs, pex, psrr 26.85 dB and the planted layout fault); skoldo SIGNOFF OPEN (18 min on 8
cores), 29 of 31 spec items met, event_peak and event_error open, all three planted faults
caught. Every figure of the README's table came out as in runs K3 and K4 at the precision shown
there.

Run J6: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-26 (20 min 54 s on 8 cores), on
commit 00b46b4, run K6's circuit and benches with ``layout/tie_reach.py`` computing each layer
combination once; as run J5: the same reach, ldo_core SIGNOFF PASS, skoldo SIGNOFF OPEN with 29 of
31 spec items met and the two event rows open, all three faults caught; 114 tests passed.

Run J5: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-26 (19 min 34 s on 8 cores), on
commit 3592896, run K6's code; extracted, and model for the model's rows. ``make layout`` gave
run L's reach (LU.b 19.83 um, LU.a 17.98 um). Verdicts: ldo_core SIGNOFF PASS; skoldo SIGNOFF
OPEN, 29 of 31 spec items met, the two event rows open, all three faults caught; 114 tests passed.

Run H6: the start-up bench at the four crossings again, ``signoff sim signoff/extra/crossings.toml
startup --corner ss_hot,ff_cold,ss_bcs,ff_wcs --samples 0``, 2026-12-26, on run K6's code;
extracted. Every run gave a value and every start-up row is met, with run H4's figures: error 1.40%
ramped and 2.27% held at worst (ss_bcs, 2.2 V), peak 1.313 V (ss_bcs, 1.5 V), and 4.79% held at ff,
wcs passives, 0 C, 1.5 V.

Run K5: as run K6, 2026-12-26, on run L's layout with the latch node sets of failure 81's first
attempt. Verdicts: ldo_core SIGNOFF PASS; skoldo SIGNOFF OPEN (about 19 min on 8 cores), 29 of 31
spec items met, event_peak and event_error open, all three planted faults caught; the held
start-up at tt, 2.2 V began from another state (failure 81), so its code was not kept.

Run K3: ``signoff run signoff/ldo_core.toml`` and ``signoff run signoff/skoldo.toml``, 2026-12-25,
with the divider's lower plate at 0.34 pF (failure 77) and the function bench at 0.1 us steps
(failure 78); extracted, and model for the model's rows. Verdicts: ldo_core SIGNOFF PASS (38 s);
skoldo SIGNOFF FAIL (20 min on 8 cores), only because ``signoff/pending`` still listed
startup_tt_0c and startup_held_tt_0c, which were met, and signoff fails a pending row with nothing
under it; they were taken out after the run. Of the 29 spec rows 27 were met, event_peak and
event_error open in ``signoff/pending``; all three planted faults caught. Its figures are the
README's table and the datasheet's electrical characteristics.

Run J4: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-25 (18 min 29 s on 8 cores), on
commit 19badbe, run K4's code; extracted, and model for the model's rows. Verdicts: ldo_core
SIGNOFF PASS; skoldo SIGNOFF OPEN, 29 of 31 spec items met, the two event rows open, all three
faults caught; 109 tests passed.

Run K4: ``signoff run signoff/skoldo.toml``, 2026-12-25, on run K3's circuit with the droop bench's
fourth release and its step 40 us later (failure 79); extracted, and model for the model's rows.
Verdict SIGNOFF OPEN (20 min on 8 cores): 29 of 31 spec items met, event_peak and event_error open,
all three planted faults caught. Every figure of run K3 came out the same; the new rows give 123.4
mV at worst at the corners (tt, 1.5 V) and 148.8 mV at ss, wcs passives, 70 C, 1.5 V.

Run W5: ``make curves`` again, 2026-12-25, on run K4's code; extracted, tt, 1.8 V. As run W4, and
the step 40 us after a release droops 121.6 mV.

Run J3: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-25 (21 min 40 s on 8 cores), on
commit ec1302e, run K3's code; extracted, and model for the model's rows. Verdicts: ldo_core
SIGNOFF PASS; skoldo SIGNOFF OPEN, 27 of 29 spec items met, the two event rows open, all three
faults caught; 109 tests passed.

Run H4: the start-up bench at the four crossings, ``signoff sim signoff/extra/crossings.toml startup
--corner ss_hot,ff_cold,ss_bcs,ff_wcs --samples 0``, 2026-12-25, on run K3's circuit; extracted.
Every run gave a value and every start-up row is met: error 1.40% ramped and 2.27% held at worst
(ss_bcs, 2.2 V), peak 1.313 V (ss_bcs, 1.5 V). The 0 C rows also ran each crossing at 0 C; the
worst of those is 4.79% held at ff, wcs passives, 0 C, 1.5 V.

Run H5: the droop bench at the crossing ss_hot, ``signoff sim signoff/extra/crossings.toml droop
--corner ss_hot --samples 0``, 2026-12-25, on run K3's circuit; extracted. At 1.5 V: droop 143.4
mV, overshoot 112.9 mV, dip after the release 3.5 mV, steps 10, 25 and 50 us after a release
113.4, 141.5 and 147.8 mV; at 2.2 V at most 144.4 mV. All met.

Run M3: the start-up bench with 30 mismatch samples at ss_cold, 1.5 V, at tt, 0 C, 1.5 V and at
tt, 1.5 and 2.2 V (``signoff sim`` of a scratch configuration that adds sampled start-up rows to
``signoff/skoldo.toml``), 2026-12-25, on run K3's circuit, and at tt on the divider of run K2 for
the comparison; extracted. Figures in section *Start-up under mismatch (runs M2 and M3)*.

Run X3: the supply dip sweep again, ``make sweep``, 2026-12-25, on run K3's circuit; extracted.
Its table is in section *The supply dip sweep (run X3)*: 44 of 144 runs miss.

Run R4: the model's records again, ``make records``, 2026-12-25, on run K3's circuit; model, with
the extracted transistors' curves. The datasheet's curves and its rows marked run R4 are from it;
the least extracted rejection from 1 kHz to 10 MHz is 21.7 dB (ff_hot, 1 uA, 35.5 kHz).

Run W4: the datasheet's waveforms again, ``make curves``, 2026-12-25, on run K3's circuit;
extracted, tt, 1.8 V. Droop 120.2 mV, overshoot 98.1 mV, dip after the release 1.1 mV, steps 10,
25 and 50 us after a release 108.8, 120.6 and 121.1 mV; start-up error 1.78% and peak 1.226 V;
restart after 5 us at 0 V peak 1.235 V and error 2.33%.

Run K2: ``signoff run signoff/skoldo.toml`` and ``signoff run signoff/ldo_core.toml``, 2026-12-25,
with the redrawn output limiter (failures 65 to 74); extracted, and model for the model's rows.
Verdicts: ldo_core SIGNOFF PASS (35 s); skoldo SIGNOFF OPEN (18 min on 8 cores): 25 of 27 spec
items met, event_peak and event_error open in ``signoff/pending``, all three planted faults caught.
Its figures were the README's table and the datasheet's electrical characteristics until run K3.

Run J2: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-25 (17 min 49 s on 8 cores), on
commit 0bb21af, run K2's code; extracted, and model for the model's rows. Verdicts: ldo_core SIGNOFF
PASS; skoldo SIGNOFF OPEN, 25 of 27 spec items met, the two event rows open, all three faults
caught; 109 tests passed.

Run H2: the droop bench at the crossing ss_hot, 1.5 V, ``signoff sim signoff/extra/crossings.toml
droop --corner ss_hot --at vdd=1.5 --samples 0``, 2026-12-25, on run K2's code; extracted. Droop
144.5 mV, overshoot 114.1 mV, dip after the release 4.4 mV, steps 10, 25 and 50 us after a
release 114.9, 144.0 and 149.5 mV: all met, the last by 0.5 mV.

Run H3: the start-up bench at every corner and crossing, ``signoff sim
signoff/extra/crossings.toml startup --samples 0``, 2026-12-25, on run K2's code; extracted. Every
run gave a value; the start-up peak misses 1.32 V at ss_bcs (1.358 V ramped at 2.2 V, 1.355 V held
at 1.5 V), where the code of run K gave 1.329 and 1.325 V (``signoff/pending``).

Run M2: the start-up bench with 30 mismatch samples at ss_cold, 1.5 V, and at tt, 0 C, 1.5 V (a
scratch corner), 2026-12-25, on run K2's code; extracted. Figures in section *Start-up under
mismatch (runs M2 and M3)*.

Run X2: the supply dip sweep again, ``make sweep``, 2026-12-25, on run K2's code; extracted. Its
table is in the design notes of commit b27e379; run X3's replaces it.

Run W3: the datasheet's waveforms again, ``make curves``, 2026-12-25, on run K2's code; extracted,
tt, 1.8 V. Droop 121.3 mV, overshoot 99.1 mV, dip after the release 1.5 mV, steps 10, 25 and 50 us
after a release 113.7, 122.9 and 122.1 mV; start-up error 4.43% and peak 1.265 V; restart after 5
us at 0 V peak 1.267 V and error 3.55%.

Run R3: the model's records again, ``make records``, 2026-12-25, on run K2's code; model, with the
extracted transistors' curves. The datasheet's curves and its rows marked run R3 are from it; the
least extracted rejection from 1 kHz to 10 MHz is 21.6 dB (ff_hot, 1 uA, 35.5 kHz), 22.0 dB in run
R2.

Run Y2: the amplifier's block bench (``benches/blocks/ldo_ea_tb.sp``) at tt, ss_cold and ff_hot,
2026-12-25, on run K2's code; schematic block. The limiter trips at FB 27.0, 31.4 and 29.6 mV over
VREF, pushes 0.175, 0.173 and 0.172 uA and sinks 2.64, 2.11 and 3.17 uA. Scratch copies of its
limiter section gave 34.7 mV at ss, 70 C, 1.5 V, 24.1 mV at ff, 0 C, 2.2 V and 28.6 mV at tt, 0 C,
1.5 V, and at tt with 40 mismatch samples a trip point of 27.1 mV mean, 2.2 mV sigma, at least 21.6
mV above the block's own offset.

Run K: ``signoff run signoff/skoldo.toml`` and ``signoff run signoff/ldo_core.toml``, 2026-12-24,
on commit 54a8f17 with the restart circuitry, the pending list of commit 0480686; extracted, and
model for the model's rows. Verdicts: ldo_core SIGNOFF PASS (36 s: DRC, LVS, extraction, psrr and
the layout fault); skoldo SIGNOFF OPEN (24 min, on a machine shared with another run): 21 of 23
spec items met, event_peak and event_error open in ``signoff/pending``, all three planted faults
caught. Its figures were the README's table until run K2.

Run X: the supply dip sweep, ``make sweep``, 2026-12-24, on commit 0480686; extracted. Its table is
in the design notes of commit eab00ef; run X3's table replaces it in section *The supply dip sweep
(run X3)*.

Run R2: the model's records again, ``make records``, 2026-12-24, on commit 0480686; model, with the
extracted transistors' curves. The datasheet's curves and its rows marked run R2 are from it.

Run W2: the datasheet's waveforms again, ``make curves`` (the droop, start-up and supply-event
benches at tt, 1.8 V), 2026-12-24, on commit 0480686; extracted. Droop 121.2 mV, overshoot 99.1 mV,
start-up error 3.47% and peak 1.246 V, restart after 5 us at 0 V peak 1.249 V and error 3.02%.

Run T: every bench at tt on the schematic core, ``signoff sim signoff/skoldo.toml BENCHES --corner
tt --schematic --samples 0``, 2026-12-24; schematic. It checks that the benches run on both views.

Run J: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-24 (4 min 57 s), on commit
8b2dcb1, which adds the model, its bench and the fault of failure 49; extracted, and model for the
model's rows. Verdicts: ldo_core SIGNOFF PASS; skoldo SIGNOFF PASS, 15 of 15 spec items and both
faults, with the two stretch rows printed as missed. Every transistor figure equals run I's. The
datasheet's electrical characteristics are from this run.

Run R: the model's records, ``signoff sim signoff/extra/records.toml model_records --corner C`` for
C in tt, ss_cold and ff_hot (``make records``), 2026-12-24, on the code of commit 8b2dcb1; model,
with the extracted transistors' own PSRR curve from each load's circuit bench. Its figures are
``doc/model.rst``'s and the datasheet's curves.

Run W: the datasheet's waveforms, ``make curves`` (the droop and start-up benches at tt, 1.8 V),
2026-12-24; extracted. Droop 117.4 mV, overshoot 96.4 mV, start-up error 2.01%, peak 1.228 V.

Run Q: the block benches' operating point at no load, tt, 1.8 V, with each block's current from
VIN (a scratch script on the model's block deck, 2026-12-24); schematic blocks at the extracted
circuit's operating point. Its sum, 2392.6 nA, equals run J's quiescent current.

Run N: ``.noise`` of the whole extracted circuit at tt, 60 uA, 10 Hz to 10 MHz (a scratch deck made
from the model bench's circuit deck, 2026-12-24): 660 uV rms from 10 Hz to 100 kHz.

Run I: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-23, on the commit that carries
failures 41 to 44, which runs ``signoff run signoff/ldo_core.toml`` and ``signoff run
signoff/skoldo.toml`` whole; extracted. Its figures are the README's table and the tables below.

Run H: the crossings, ``signoff sim signoff/extra/crossings.toml startup droop function loop psrr
regulation offset stress --corner ss_hot,ff_cold,ss_bcs,ff_wcs --samples 0``, 2026-12-23, outside
CI, on commit 7834c34; extracted. Without samples, the offset bench's 30 mismatch samples are left
out there, and so is function_mismatch; both are judged at tt in run I.

Run D: ``.ci/run`` on a clean clone with an empty HOME, 2026-12-23 (22 minutes), on the drawn core
before failures 41 to 44; extracted, with the shorted dummies and split fingers. Verdict SIGNOFF
OPEN: supply rejection and phase margin were not measured at 2.2 V. Kept for the comparison.

Run E: run D's ``signoff run signoff/ldo_core.toml``: DRC in the kit's KLayout deck, LVS,
extraction, the psrr bench on the extracted core at every corner and input, and the planted layout
fault. Verdict SIGNOFF OPEN: DRC, LVS, extraction and the fault passed; psrr was open.

Run F: the crossings before failures 41 to 44, ``signoff sim signoff/extra/crossings.toml BENCH
--corner C --samples 0`` for the start-up, droop and function benches, 2026-12-23, outside CI;
extracted.

Run S: ``signoff run signoff/skoldo.toml`` on the revised core before it was drawn, 2026-12-23;
schematic, with estimated wire loads on the core's long nets. Kept for the comparison with run D.

Headroom chain at 1.5 V and 60 uA (run I, regulation bench)
-----------------------------------------------------------

Read at the end of the regulation bench's 1.5 V, 60 uA plateau. The amplifier's output floor is its
tail plus 4 Ut; V2 must clear it, and the common-gate device and the follower must keep their
drain-source voltages.

=========================================  ========  ========  ========
Node or margin (extracted)                 ss_cold   tt        ff_hot
=========================================  ========  ========  ========
V1, the pass gate                          0.788 V   0.884 V   1.001 V
V2, the amplifier's output                 0.477 V   0.641 V   0.839 V
amplifier tail                             0.090 V   0.143 V   0.211 V
4 Ut                                       0.094 V   0.103 V   0.118 V
output floor (tail + 4 Ut)                 0.184 V   0.247 V   0.329 V
V2 above the floor                         0.293 V   0.394 V   0.509 V
x, the common-gate device's source         0.201 V   0.240 V   0.313 V
common-gate drain-source (V2 - x)          0.276 V   0.401 V   0.526 V
follower drain-source                      0.119 V   0.144 V   0.174 V
regulation over the bench                  0.85 mV   0.74 mV   1.16 mV
=========================================  ========  ========  ========

The first circuit's V2 cleared its floor by 49 mV here (run A); the HV pair without cascodes gives
0.29 V at ss_cold. The follower keeps 0.12 V at ss_cold, inside the rule of 0.1 to 1.2 V. The chain
is the same as in run D within 1 mV: failures 41 to 44 changed no DC level.

Start-up (run I)
----------------

10 us input ramp, 1 uA load, bias core from zero; the error 50 us after the ramp, the output's peak,
and when the branch's two large gates last enter 10 mV of their final level.

=====================  ======  ========  ===============  ===============
corner, input          error   peak      sink gate        source gate
=====================  ======  ========  ===============  ===============
tt, 1.5 V              2.62%   1.234 V   42.6 us          54.6 us
tt, 2.2 V              2.03%   1.227 V   42.5 us          54.5 us
ss_cold, 1.5 V         3.02%   1.253 V   55.7 us          68.4 us
ss_cold, 2.2 V         4.19%   1.239 V   54.0 us          67.0 us
ff_hot, 1.5 V          0.15%   1.228 V   27.6 us          38.4 us
ff_hot, 2.2 V          0.29%   1.209 V   31.0 us          42.0 us
=====================  ======  ========  ===============  ===============

The start-up row (at most 5%) is met; its worst is now ss_cold, 2.2 V, where VOUT is still 50 mV
low 50 us after the ramp, because the kick ends earlier (failure 42) and Cc is larger (failure
43). In run D the worst was 4.90% at tt, 1.5 V, from an overshoot. The bias current 50 us after the
ramp is 16.7 nA at worst (ss_cold, 1.5 V). At ff_hot the held case (supply already up, bias core
held at zero) started from ngspice's transient fallback, which signoff notes; its bias current,
43.8 nA, agrees with the ramp case's 43.4 nA.

Droop and release (run I)
-------------------------

=====================  ========  ==========
corner, input          droop     overshoot
=====================  ========  ==========
tt, 1.5 V              117.8 mV  96.7 mV
tt, 2.2 V              117.0 mV  96.1 mV
ss_cold, 1.5 V         120.8 mV  97.5 mV
ss_cold, 2.2 V         120.0 mV  96.8 mV
ff_hot, 1.5 V          114.2 mV  94.8 mV
ff_hot, 2.2 V          113.6 mV  94.2 mV
=====================  ========  ==========

Run D, with Cc of 2.4 pF: 122.3 to 130.4 mV and 99.4 to 103.8 mV.

Loop and supply rejection (run I)
---------------------------------

Phase margin at 1, 3, 10, 30 and 60 uA (deg). Every operating point came at the benches' first
attempt (op_attempt 1).

=====================  =====  =====  =====  =====  =====
corner, input          1 uA   3 uA   10 uA  30 uA  60 uA
=====================  =====  =====  =====  =====  =====
tt, 1.5 V              63.8   78.2   79.4   68.2   57.1
tt, 2.2 V              63.7   78.1   79.4   68.2   57.1
ss_cold, 1.5 V         70.2   80.2   76.9   62.7   51.0
ss_cold, 2.2 V         70.1   80.1   77.0   62.9   51.0
ff_hot, 1.5 V          54.4   72.1   81.1   74.6   65.6
ff_hot, 2.2 V          54.3   71.9   81.0   74.5   65.4
=====================  =====  =====  =====  =====  =====

Supply rejection at 1 MHz and 60 uA, with the pass gate's error split into V2 against VIN and V1
against V2 (percent of the ripple):

=====================  ========  ========  ========
corner, input          psrr      V2 error  V1 error
=====================  ========  ========  ========
tt, 1.5 V              29.55 dB  3.39%     1.82%
tt, 2.2 V              30.74 dB  2.85%     1.84%
ss_cold, 1.5 V         28.55 dB  3.76%     2.21%
ss_cold, 2.2 V         29.53 dB  3.16%     2.33%
ff_hot, 1.5 V          30.76 dB  3.27%     1.32%
ff_hot, 2.2 V          32.39 dB  2.78%     1.33%
=====================  ========  ========  ========

ldo_core's configuration in run I gives the same psrr figures, and its verdict is SIGNOFF PASS. The
extracted core keeps 3.5 dB over 25 dB; the schematic (run S) gave 26.45 dB at worst, so the drawn
wiring did not cost rejection. Cc of 2.6 pF took the worst margin from 54.2 deg (run D, ss_cold, 60
uA) to 51.0 deg.

Mismatch (run I)
----------------

function_mismatch: every one of 30 samples at tt within 1.1837 to 1.2183 V (met). offset_sigma
(stretch, 8 mV): 8.93 mV, missed; run D gave 6.21 mV. See failure 45: the 30-sample estimate moves
with the netlist's devices.


Crossings (run H)
-----------------

The rows' benches at the crossings that the specification's ranges allow: ss_hot (ss, 70 C, wcs),
ff_cold (ff, 0 C, bcs), ss_bcs (ss, 0 C, res and cap bcs) and ff_wcs (ff, 70 C, res and cap wcs),
each at 1.5 and 2.2 V, without mismatch samples, on the extracted core. Every bench ran: start-up,
droop, function, loop, psrr, regulation and stress; the offset bench's 30 mismatch samples were not
run at the crossings (its row is a stretch row, judged at tt in run I). Every row is met at every
crossing; the AC benches' operating points all came at the first attempt.

===============  =======  =======  ========  ========  ==================  =======  ========
crossing, input  start-   start-   droop     release   function            pm       psrr
                 up       up peak                                          (worst)  1 MHz
                 error
===============  =======  =======  ========  ========  ==================  =======  ========
ss_hot, 1.5 V    1.13%    1.231 V  140.4 mV  111.3 mV  1.2001 to 1.2009 V  57.1     30.85 dB
ss_hot, 2.2 V    0.19%    1.223 V  139.7 mV  110.8 mV  1.2000 to 1.2009 V  57.0     32.14 dB
ff_cold, 1.5 V   1.83%    1.235 V  97.7 mV   84.3 mV   1.2002 to 1.2008 V  59.6     29.34 dB
ff_cold, 2.2 V   1.42%    1.228 V  96.9 mV   83.6 mV   1.2001 to 1.2008 V  59.7     30.56 dB
ss_bcs, 1.5 V    2.05%    1.295 V  103.0 mV  86.8 mV   1.1997 to 1.2003 V  60.5     27.78 dB
ss_bcs, 2.2 V    1.28%    1.271 V  101.7 mV  85.8 mV   1.1998 to 1.2003 V  60.3     30.42 dB
ff_wcs, 1.5 V    1.22%    1.235 V  136.6 mV  109.3 mV  1.2010 to 1.2021 V  56.7     30.74 dB
ff_wcs, 2.2 V    1.35%    1.231 V  136.0 mV  108.9 mV  1.2010 to 1.2022 V  56.6     31.92 dB
===============  =======  =======  ========  ========  ==================  =======  ========

Regulation over the bench (1.5 to 2.2 V, 1 to 60 uA): 0.92 mV at ss_hot, 0.67 mV at ff_cold, 0.59
mV at ss_bcs, 1.26 mV at ff_wcs. Largest LV terminal voltage at 2.2 V (stress bench): 0.66 V at
ss_bcs. Before failures 41 to 44 (run F, start-up, droop and function only), the crossings missed
the start-up error at ss_hot, 1.5 V (5.18%), the start-up peak at ss_bcs, 1.5 V (1.331 V), droop at
ss_hot (151.5 mV), and the start-up operating point failed at ff_wcs, 1.5 V; failures 42 to 44 mend
them.


Design failures of the revised core
-----------------------------------

Numbering goes on from the first circuit's failures (1 to 17, below).

18. The pair's drain-induced threshold shift.
    Cause: at 40u/1u the HV pair's output conductance gave about 3 nS at V2, and V2's 1.3 V swing
    over the corners and loads became a regulation error of several mV.
    Fix: the pair at 40u/5u (four 10u/5u units a side); its lower threshold still holds the tail
    near 90 mV at ss_cold.

19. The mirror's pole near the main crossover.
    Cause: a 1u/40u mirror matched better, but its gate put the pole close to the loop's crossover.
    Fix: 1u/20u (two 1u/10u in series, inside the kit's fitted lengths); the pole sits near 190 kHz.

20. False operating points in the AC benches.
    Cause: the operating point has more than one solution: one with the branch's start-up latch
    unlatched and V2 held at VIN, one with VOUT far from 1.2 V.
    Fix: the psrr and loop benches set the latch's nodes to their running state, pin VOUT through
    1 ohm first and then let it go to at least 1 Tohm; a run whose VOUT is not near 1.2 V fails.
    On the extracted core this was not enough at 2.2 V (failure 32).

21. x moved with NBIAS (K2).
    Cause: the first circuit's gate stack for the common-gate device moved x, and V2 through Cc,
    with NBIAS.
    Fix: the gate from a long diode over a replica of the sink in triode, whose drain sits at a
    quarter of the sink's saturation voltage; the diode, at 45 times the device's density, adds the
    rest and 50 mV, so x follows the sink's saturation voltage. 2 pF from that gate to the sink's
    gate (XCGC) keeps it quiet at 1 MHz and lifts it at start-up, where it had stayed low.

22. The triode replica's size.
    Fix: 0.6 of a sink string's W/L at 50 nA, eight 6u/10u units in series (XKN1 to XKN8), which
    sets x's level over the corners (0.20 V at ss_cold, 0.31 V at ff_hot, run D).

23. The common-gate device's width.
    The plan's 20u/2u (N5) became 28u/2u in the branch's first cut, to keep it in weak inversion at
    the full branch current; two fingers on one drain keep V2's junction at 13 fF.

24. The branch's mismatch against the pair's tail (L1, K1).
    Cause: the first cut's unit areas missed the plan's matching budget.
    Fix: source 20 units of 8u/10u, sink 40 units of 12.5u/10u, replica 10 units at a quarter,
    areas 1.55 times the first cut, drawn common-centroid with dummies. 30 samples at tt: every
    sample within 1.191 to 1.218 V, sigma 6.2 mV (run D).

25. The sink ahead of the source at start-up.
    Cause: at start-up the sink's gate could run ahead of the source's, which pulls x and V2 down
    before the source carries the branch.
    Fix: the sink's gate follows ngate through a 0.3 Mohm rhigh (XRS), whose time constant is near
    the P diode's; a moving ngate then opens no source-sink difference.

26. pgate overshot while its start-up charge ran.
    Cause: the charge stopped on a stack of four long copies of the P diode, which took 2 us to
    pass its current, and the pull-down (XSPL 60u/1u, about 0.8 uA) ran on meanwhile.
    Fix: a latch: sense starts low on 30 fF; a single 0.8u/10u copy lifts it once the diode carries
    more than one N unit; two inverters give startup and run, and run gates the charges (XSSN,
    XSPS) and a hold of V2 at VIN (XHV) until the source's gate has arrived. The pull-down is
    20u/1u, about 0.3 uA, so that the copy can stop it near its level.

27. ngate's settling after the charge (N3).
    Cause: once the start-up charge stops, the sink's large gate settles only through the 25 nA
    reference.
    Fix: a 0.1 uA follower (XHLP, wide and short for a low source-gate voltage) holds ngate at the
    reference's level.

28. The bias core's start-up overshoot.
    Cause: NBIAS carries about 2 pF and lags the P side by microseconds, so a stop taken from NBIAS
    alone let the P diode reach 10 to 40 times its current.
    Fix: a private copy of the P current stops the start-up device (XPSENSE, XNSD, XNFAST) as soon
    as the P side carries about the leak, and sixteen P units charge NBIAS while it lags the P side
    by more than four to one (XPLAG, XNLAG, XPBOOST, XNBOOST); 0.05 pF from VIN to the start-up gate.

29. The detector's kick ended with NBIAS, not with FB.
    Cause: with a single device on FB against a unit from NBIAS, which is highest at ss_cold, the
    pull-down ran until VOUT was near 1.2 V and the output overshot; six units on x were needed for
    the larger Cc.
    Fix: the kick ends on a small pair against VREF (Xkick_det, Xkick_ref, their own tail Xkick_tail
    from the filtered bias, a cascode Xkick_cas over the VREF side); the FB device has 13 times the
    VREF device's W/L, so the kick ends with FB about 0.1 V under VREF, and VOUT coasts from there.
    XKT mirrors the detector's diode 18 times onto x.

30. 'timestep too small' in the start-up transient at ff_cold.
    Cause: the latch's first inverter at 1u/1u flipped too fast for the simulator.
    Fix: both inverters at 1u/4u.

31. A false output error from the node shunts.
    Cause: 100 Gohm from every node (rshunt) leaked about 1 nA from the branch's long series
    strings, a false source-sink difference that moved VOUT by about 4 mV.
    Fix: 10 Tohm.

32. The extracted core's operating points at 2.2 V.
    Cause: with the core extracted, Newton's method failed at 2.2 V (NaN on the amplifier's mirror
    node), or a large jump of the pin (1 kohm to 1 Mohm) landed in a state with VOUT near -0.4 V
    and Mf's gate below ground. Each operating point starts from the last one.
    Fix: the AC benches tighten abstol to 1e-14 A and vntol to 1e-7 V (the branches are nA-level),
    and let the pin go from 1 ohm straight to 1 Tohm, trying larger pins from the pinned state
    where VOUT is not near 1.2 V.

33. Mf's bias resistor loaded V1.
    Cause: an rhigh at any value that puts the coupling corner under 50 kHz loads V1 with 55 to 60
    fF through its capacitance to the substrate.
    Fix: an LV PMOS pseudo-resistor of about 40 Mohm with under 1 fF (XR), its gate a fixed
    source-gate voltage below local (XRP, XRS), and XK, which stops the gate 0.5 V below local and
    keeps XR within its rating. This departs from the plan's rhigh.

34. The follower's clamp after the hold-off (ldo_buf).
    Cause: a larger coupling capacitor on the clamp's gate delayed the stack's settling after PBIAS
    arrived, past the hold-off's release; with the follower off, nothing set its drain.
    Fix: XCB of 0.1 pF, XL (a tenth of XS) to set the drain while the follower is off, and the
    follower at 110u/0.3u in 5 um fingers, source-gate 0.32 V at ss_cold.

Failures in drawing the core (``layout/ldo_core.py``)
-----------------------------------------------------

35. DRC: a tap's nBuLay outside its n-well's. Fix: the n-well grows around each tap.
36. DRC: a gap beside a tap below the rule. Fix: the full gap beside every tap.
37. DRC: Metal4 ending at its Via3. Fix: Metal4 runs past the via.
38. DRC: capacitor tabs off the 5 nm grid. Fix: tab positions rounded to the grid.
39. Supply rejection on the extracted core below the schematic's. Cause: V2's tracks ran over
    other nets and V1's coupled nets beside nets held to GND. Fix: V2 gets its own lane over its own
    drains; V2BUF, V1's coupled nets and V1 get lanes beside V1's capacitors; nets that follow VIN
    are grouped away from nets held to GND.
40. LVS after the start-up change. Cause: the layout kept the four-device copy and lacked run, the
    second inverter, XHV and the kick's pair. Fix: the device tables follow the schematic.

41. The extracted core's operating points, again: psrr and pm not measured at 2.2 V.
    Cause: the extraction holds 68 shorted dummy transistors, drain, gate, source and body on VIN
    or GND at the ends of the matched rows. With them, Newton's method, gmin stepping and source
    stepping all failed at tt and ff_hot, 2.2 V, and ngspice fell back to its transient operating
    point, 10 us of transient whose end is no operating point: at ff_hot, 2.2 V and 60 uA it left
    VOUT at -0.95 V. Every state far from 1.2 V that failure 32's procedure met came from that
    fallback, with FB 60 mV off half of VOUT; every point that Newton's method reached was the
    regulating one. Without the dummies, gmin stepping found 1.2014 V there from scratch, the
    schematic's 1.2014 V. The dummies carry no current and join a rail to itself, so dropping them
    changes no DC or AC figure, only the mismatch draws (failure 45); signoff's LVS drops them
    before it matches.
    Fix: the benches simulate signoff's extraction less its shorted dummies (``make extract``,
    ``layout/sim_netlist.py``, the configurations' ``extracted`` key). The AC benches drop the
    1 ohm pin and its let-go steps: each AC analysis finds its own operating point with VOUT and FB
    as nodesets, a 100 Mohm pin to 1.2 V, gmin steps of 3 and longer iteration limits, and a guard
    in that point's plot (keepopinfo) refuses VOUT more than 0.1 V from 1.2 V or FB more than 1 mV
    off half of VOUT. Without the pin or with 10 Mohm, or with gmin steps of 2 or 1.2, some corner
    and load still fell back (scratch decks, loop bench at tt and ff_hot, 2.2 V); failure 44 goes
    on from here. The psrr bench now takes 15 s a run, not minutes.
    Attempts before the cause was found, each on the extracted core with its dummies: the first
    circuit's procedure with the pin let go in steps of 1 kohm to 1e15 ohm (tt and ff_hot, 2.2 V
    failed); abstol 1e-14 A, vntol 1e-7 V and the pin from 1 ohm straight to 1 Tohm (failure 32; tt
    and ff_hot, 2.2 V failed); VIN stepped from 1.5 V to 2.2 V before the pin was let go (every op
    converged, the AC analysis's own failed); ngspice's transient operating point of 300 us (not
    settled, VOUT 1.16 to 1.27 V); a 1 GH inductor as the pin; a load that cannot pull below
    ground; the AC analysis started from the pinned state, as the let-go operating point had: 30.77
    dB at tt, 2.2 V, the final bench's figure, but ff_hot, 2.2 V still failed.

Failures found at the crossings
-------------------------------

42. Start-up error at ss_hot and ff_wcs, 1.5 V (5.18% in run F, 5.43% once ff_wcs ran), and 4.90%
    at tt, 1.5 V (run D), against 5%.
    Cause: the kick ended with FB about 0.12 V under VREF and held x, and with it V2, down while
    VOUT rose at 0.1 V/us. When VOUT reached 1.2 V, V1 still sat 0.1 V under its final level, and
    the amplifier's 33 nA lifted V2 at about 4 mV/us: VOUT overshot to 1.27 V and fell back through
    the 1 uA load at 5 mV/us (scratch deck at ff_wcs, 1.5 V, extracted: V1 1.12 V at 40 us and
    1.21 V at 60 us, VOUT 1.268 V at 60 us).
    Fix: Xkick_ref of 0.5u/0.5u instead of 2.4u/0.5u in two fingers, 64 times less W/L than the FB
    device rather than 13: the kick ends about 0.18 V under VREF, and the Miller current lifts V2
    while VOUT rises. Start-up error at ff_wcs, 1.5 V 2.58%, at ss_hot, 1.5 V 2.55%, at tt, 1.5 V
    3.40%; start-up peak 1.315 V at ss_bcs, 1.5 V, where it was 1.331 V (extracted, ``signoff sim``
    of the start-up bench, 2026-12-23).

43. Droop at ss_hot: 151.5 mV at 1.5 V and 150.8 mV at 2.2 V (run F), against 150 mV.
    Cause: the pass device's gate swing from 1 to 60 uA grows with temperature (n Ut ln 60), and
    the Miller capacitor moves V2 by Cc against C2 plus V2's own capacitance.
    Fix: Cc of 2.6 pF instead of 2.4 pF (41.65 um plate). Droop at ss_hot, 1.5 V 140.4 mV and release
    overshoot 111.3 mV (118.1 mV before); the cost, at ss_cold: phase margin 50.9 deg at worst
    instead of 54.2 deg, and supply rejection at 1.5 V 28.42 dB instead of 28.68 dB (extracted,
    ``signoff sim`` of the droop, loop and psrr benches, 2026-12-23).

44. Operating points lost again after failures 42 and 43 (extracted, loop bench at tt and ff_hot,
    2.2 V; psrr bench at ff_hot, 2.2 V; the crossings' AC benches at ss_hot, ss_bcs and ff_wcs).
    Cause: gmin stepping on the extracted netlist is chaotic: the same circuit at DC, with only Cc's
    plate and the kick's small device redrawn, converged at other corners and loads than before.
    Gmin steps of 2, 1.5, 1.2 and 1.1, pins of 10 Mohm and 1 Tohm, KLU and a pivot tolerance of
    1e-24 each mended one case and lost another (scratch decks at tt and ff_hot, 2.2 V, ss_bcs and
    ff_wcs). The extraction gives each finger as a device of its own, 293 where the schematic has
    120; with them merged, gmin stepping converged at ff_hot, 2.2 V, 60 uA with or without the pin,
    where the split netlist failed, and VOUT moved by 26 uV at tt, 1.5 V, where both converged.
    Fix: ``layout/sim_netlist.py`` also merges parallel fingers, one device for a set of nets,
    model and length, with width, fingers, junction areas and perimeters summed, as signoff's LVS
    merges them. The AC benches try five operating points in turn (gmin steps of 3, 2 and 1.5 with
    the 100 Mohm pin, 3 with 10 Mohm, 1.2 with 100 Mohm) until the guard accepts one, and print
    which (op_attempt); a fallback that ends in an ngspice error still voids the run.

45. The offset estimate moved from 6.21 mV (run D) to 8.93 mV (run I) against the 8 mV stretch.
    Cause: each device instance draws its own mismatch, with fixed seeds, so a netlist with other
    devices draws other numbers. The kit's threshold mismatch scales with each device's whole
    area, so a merged device draws the same spread as its fingers together; but the 30 samples'
    sigma is itself uncertain by about 13%, and the netlists differ: with the dummies (run D) 6.21
    mV, without them and with split fingers 11.18 mV, merged 8.93 mV (``signoff sim ... offset
    --corner tt``, 2026-12-23, scratch runs of the same circuit). Every sample of function_mismatch
    stays within 1.164 to 1.236 V in each.
    Analysis (the same offset bench with the kit's mismatch switched off, mm_ok=0, on all but one
    group of the core's devices, 30 samples at tt, extracted, scratch netlists): the bias core and
    the divider alone give 1.4 mV, the amplifier 2.7 mV with them, the current buffer 9.2 mV, of
    which its source and P diode 7.4 mV and its sink, replica, reference and knee 6.8 mV. The
    branch's source-sink difference is what the stretch row reads; in strong inversion its current
    mismatch falls with the units' length, not their width.
    Attempts, each on the schematic in a scratch copy (``signoff sim signoff/skoldo.toml offset
    startup --corner tt,ss_cold --schematic``, 2026-12-23; the unchanged schematic gives 8.51 mV at
    tt and a start-up error of 7.7% at ss_cold, without the drawn wiring):

    1. source and P diode strings of ten 10 um units in series instead of five: 7.89 mV at tt, 8.79
       mV at ss_cold; the start-up fails (VOUT runs to VIN, 25 to 80%).
    2. sink, replica, reference and knee strings twice as long: 7.53 mV at tt, 8.37 mV at ss_cold;
       the start-up fails (17 to 106%).
    3. both: 5.75 mV at tt and 6.40 mV at ss_cold, the stretch met; the start-up fails (11 to 109%):
       the branch's large gates take twice the charge, and their start-up charge would have to be
       redesigned, with the layout's two arrays twice as long.

    Not mended: the stretch row gates nothing, and what meets it breaks the start-up row. It stands
    in ``signoff/pending`` with its best figure on the design as built, 8.93 mV (run I).

46. The model's first cut read 29.1 dB against the transistors' 30.8 dB (tt, 60 uA, the schematic's
    psrr bench) with PBIAS held to VIN. Cause: PBIAS follows VIN to only 99.3% at 1 MHz, because the
    bias core drives it through a 0.53 uS diode against 3.6 pF of bypass and gates, and its lag
    raises the follower's source current with VIN, which lifts V1 towards VIN. The follower's source
    alone moves 16 uS of current per volt of PBIAS into V1, against its 22 uS follower. Joining the
    block benches' own admittances (scratch, 2026-12-24) gave 29.10 dB with PBIAS on VIN, 30.78 dB
    with PBIAS as a node, and 30.84 dB with NBIAS, KICK and VREF as nodes too, which is the
    transistors' figure. Fix: PBIAS and NBIAS are nodes of the model, loaded by every block's bench
    (``BiasLines``); KICK and VREF stay quiet, which costs 0.01 dB.
47. The drawn core's wiring in the model moved it away from the transistors. The schematic blocks
    joined with the extracted wiring capacitors, each to a net inside a block stamped as that net
    moves in its own block bench, gave 27.7 dB at tt (the exact join, leaving out the wiring of x
    and of Mf's gate) and 25.8 dB with the model's first figures (scratch, 2026-12-24), against
    30.4 dB on the extracted transistors and 30.8 dB on the schematic ones. Extraction costs the
    transistors 0.45 dB; the wiring added to the schematic blocks cost 3.1 dB. The cause was not
    found. It is consistent with the schematic devices' junction estimates standing in for part of
    the wiring, but that was not measured. Fix: the model leaves the wiring out. Its blocks are the
    core's schematic blocks at the extracted circuit's own operating point, and the row model_psrr
    compares that with the extracted transistors.
48. The model's figures alone miss its rejection below 100 kHz: 54.9 dB at 1 kHz and 37.1 dB at 10
    kHz, against 70.7 and 33.9 dB for the exact join of the same benches (tt, 60 uA). Cause: the
    current buffer's source and sink gates (tens of pF on nA-level diodes) and the bias core follow
    VIN with lags between a few kHz and a few hundred kHz, which a conductance read at 10 Hz and a
    capacitance read at 1 MHz do not describe. Fix: what each block's bench measured beyond its
    figures is kept as residual paths of the model, interpolated between the bench's points, so the
    whole model joins the benches exactly at them. The figures alone still give the 1 MHz rejection
    within 0.05 dB at tt, and the model prints both (psrr_db and psrr_figures_db).
49. The planted fault (C2's bottom plate on ground) did not run as a patch of the schematic alone:
    signoff refuses an extracted netlist that does not match the patched schematic ("port GND lacks
    1 cap_cmim bottom plate"), and gives the row no value, which is no catch. Fix: the patch moves
    the plate in ``layout/ldo_core.py`` too and rebuilds the extraction (``make extract``), so the
    transistors see the fault as the model does (1.1 and 1.06 dB at tt, scratch, 2026-12-24).

Failures of the restarts
------------------------

The restarts (``doc/modes_plan.rst``) were found on the schematic with the supply-event bench and
then checked on the drawn core. Each figure below is from a ``signoff sim`` of the named bench on
2026-12-24, schematic unless it says extracted, on the code of that step.

50. The held start-up ran VOUT to VIN: 1.50 V and 2.20 V at tt, 1.50 V at ss_cold (startup bench,
    held case, printed for the first time). Cause: with VIN up and the bias core at zero, the
    operating point leaves the branch's latch in its running state, so no start-up charge runs and
    the holds let go with the sink's gate at zero. Fix: REARM, the bias core's start-up gate,
    re-arms the latch and the holds whenever the core starts.

51. A cycle to 0 V for 5 us overshot to 1.42 to 1.62 V. Cause: the bias core restarts at once, the
    latch re-opens, and ngate's 4 uA charge runs until the latch closes on the source's gate; the
    helper XHLP clamps ngate at its 4 uA level, 0.3 V high (1.05 to 1.19 V against 0.74 to 0.77 V),
    and the sink leads the source by 0.1 to 0.2 uA for 20 to 50 us, more than the pair's 33 nA.
    Attempts: a 1 uA charge (held start-up 13% at ss_cold); a comparator on a copy of the sink that
    opened the charge at 85% of its current, which oscillated while dref settled (5 toggles, the
    extracted ramp start-up 26 to 45% at ss_cold); a source follower onto ngate from a copy of its
    level, which had no headroom at ss_cold, 1.5 V (held start-up 54%). Fix: XHLP2, twenty times
    XHLP, joins it while the latch is open, so the charge and the helper's current flow at XHLP's
    density and ngate stops at its final level (case 2 peaks 1.20 to 1.29 V).

52. A dip to 1.0 V for 30 us overshot to 1.94 V at ff_hot, 2.2 V, with VOUT following VIN back up.
    Cause: in dropout the pair pulls V2 down onto x, the common-gate device leaves saturation and the
    Miller current no longer reaches V2. Fix: XFLOOR keeps V2 above x (1.42 V), and XAW keeps V1
    within about one threshold of VOUT in dropout (1.33 V).

53. The output limiter's first cut lifted V1: the follower holds V1, within 70 to 90 mV a decade of
    current, and the peaks stayed at 1.46 to 1.51 V. Fix: it lifts V2.

54. The limiter's trip device shared the kick detector's tail, and with FB far above VREF it fed the
    tail; the kick's FB device conducted in reverse into KICK and latched the kick on, with VOUT
    stuck at VIN (2.19 V at ff_hot, 2.2 V). Fix: a pair of its own on half of the kick's tail, so the
    two draw what the kick alone drew.

55. The trip point was 33 to 38 mV above VREF at FB (VOUT 1.27 V), beyond the 5% window, with
    devices of other widths and lengths than their sources. Fix: unit devices of one size, four on
    FB against five, then, for the function bench's sample 19, which regulated at VOUT 1.221 V and
    collapsed to 0.98 V once the limiter tripped in regulation, four against six units of 2u/4u:
    22.6 to 23.8 mV over the corners (VOUT 1.245 to 1.248 V), 1.6 mV sigma.

56. A doubled kick, for the start-up at ss_cold, raised VOUT's rise to 0.2 to 0.26 V/us at tt; the
    kick's node lagged by about 1 us at its end and VOUT overshot to 1.44 to 1.48 V. Fix: the kick
    current as before, with XKT at its diode's length.

57. V2 held through a diode below VIN, to shorten its descent: XPV, with its source on the diode, let
    go before XPU as alive rose, V2 slid to 0.62 V with V1 still held, and VOUT jumped by 1.2 V in 1
    us once V1 went. Fix: XPV's source on VIN, the diode XDH below it.

58. After a short cycle the source lagged the sink (pgate 85 mV short at ff_hot, 1.5 V), and VOUT
    overshot as the sink led. Cause: the latch stopped pgate's pull with the diode at a quarter of
    its current. Fix: the copy XSC1 at three eighths of the diode's W/L and the pull XSPL 45u/1u.

59. With the holds let go only after the latch, alive's 0.2 pF took 25 us at ss_cold. Fix: 0.1 pF.

60. 'Timestep too small' in the start-up at ss_cold and in the regulation bench at tt, and an
    operating point that failed in the held case at tt, 2.2 V. Fix: the re-arm switches, XCEN and the
    limiter's switch at 1 or 2 um, and node sets that guide the held case's operating point to the
    output off.

61. Extracted, the held start-up at ss_cold, 1.5 V missed by 47 to 73%: the bias core started from
    the leak only after 19 us. Cause: REARM was the start-up gate itself, and its lanes and switches
    in the core took its capacitance to about 175 fF, which the leak's 8 nA charges at 46 mV/us.
    Fix: REARM through two inverters in the bias core (held start-up 0.2 to 4.9%, extracted).

62. A detector of VIN's collapse powered from VOUT, for the dips to 0.5 V, never fired: VOUT
    discharges into VIN through the pass device during the dip (0.6 V within 5 us). Dropped.

63. 2 pF from pgate to VIN, to keep the source's gate through a dip: peaks rose to 1.35 to 1.40 V and
    the start-up at ss_cold, 2.2 V missed (26%, extracted). Dropped.

64. Under mismatch the AC benches lost their operating point in 4 of 30 samples (review D6). Fix:
    each takes its node sets from a start-up transient of the same sample, holds FB to the divider's
    share that the transient settled to, and damps Newton's steps; the loop bench steps the load
    through one transient rather than starting up once for each load, which takes a third of the time.
    The divider's own mismatch moves FB up to 1.9 mV off half of VOUT, which the old guard refused in
    the four samples. This supersedes the procedures of failures 20, 32, 41 and 44, which stay
    recorded as they were.

Failures of the output limiter
------------------------------

Found with the droop bench's release and the steps that follow it, then checked with every bench.
Each figure is from a ``signoff sim`` of the named bench on 2026-12-24 or 25, schematic unless it
says extracted, on the code of that step.

65. The limiter turned the pass device off on every full load release. It tripped at VOUT 1.234 to
    1.245 V, below the 1.30 V that each 60 to 1 uA release reaches, and its fixed 0.4 uA lifted V2
    and V1 to VIN; once VOUT fell back, the pair's 33 nA took tens of us to bring V2 down to the
    pass device's threshold while VOUT coasted on the load. Extracted, at ss_cold, 1.5 V, VOUT fell
    268 mV under its set point 90 us after the release, and a step 25 us after a release drooped
    806 mV (the droop bench's first run with the release rows). Attempts: (1) the push made a copy
    of the pass device's current (1/300 to 1/75): the dip fell to 16 to 26 mV, but a step 10 to 25 us
    after a release still drooped 138 to 168 mV, because the limiter stayed on while the step pulled
    VOUT down and its push grew with the pass device's current; (2) a sink from VOUT on the trip node
    itself: the 25 us step improved to 111 to 118 mV and the 10 us step worsened to 127 to 141 mV,
    since the sink's gate slowed the trip node; (3) the trip node buffered by two stages, the push
    and the sink on their outputs: every step after a release drooped at most 1.1 mV more than the
    step from a settled load, at tt, ss_cold and ss_hot, 1.5 V. Fix: attempt 3, with the fixes of
    failures 66 to 74.

66. With the push switched by an NMOS on tripn, the supply events at 2.2 V came back 20 to 50 mV
    higher (1.324 V at tt, dip to 1.0 V). Cause: V2 sits near 1.43 V there, and the NMOS, its body on
    GND, was off, so the push never flowed. Fix: a PMOS switch on tripb.

67. The push as the lesser of the former 0.31 uA source and a copy of 1/30 of the pass device
    (10u/0.4u), so that at a 10 uA load it still outweighs the current buffer's source-sink
    difference after a dip: a step 10 us after a release drooped 132 mV at ss_cold, 1.5 V and 152 mV
    at ss_hot, 1.5 V. Fix: a copy of 1/60 (5u/0.4u), 119 and 136 mV.

68. 'Timestep too small' as VIN came back after a cycle to 0 V at ff_hot, and at the function
    bench's release at ff_hot, 1.5 V, with the stages' devices at 1 um and less. Fix: their devices
    at 2 to 8 um (failure 72).

69. Extracted, a step 10 us after a release drooped up to 264 mV (ss_cold, 2.2 V). Cause: the
    limiter's nets picked up wiring (trip 25 fF, tref 43 fF, the pair's tail 46 fF). With the pair's
    P mirror and the first stage placed beside the pair (trip 15 fF, tref 23 fF) it still drooped
    177 mV: trip had to climb from near ground to about one threshold under VIN, and the limiter let
    go 3.5 us after VOUT fell back under its trip point. Fix: an NMOS clamp that holds trip about one
    threshold under VIN while the limiter is on, the first stage's sink at 0.1 uA, a weak inverter
    that switches with tripn well above mid-rail, and the push's ceiling at 0.17 uA, which fights a
    step that comes while the limiter is on less than 0.31 uA did (146 mV at ss_cold, 2.2 V,
    against 170 mV with the ceiling at 0.23 uA and the sink at 50 nA).

70. A PMOS diode as that clamp took the pair's current before the first stage switched, and moved
    the trip point to FB 36 to 39 mV over VREF (block bench). Fix: an NMOS diode from VIN, whose body
    effect keeps it off until trip is under the stage's switching point (17 to 19 mV, block bench).

71. With the limiter's devices placed in the amplifier's tail row, XAW moved 120 um from V1's lane,
    V1 and V2BUF gained 35 fF of wiring to GND and VOUT, and the transistors' rejection at tt, 60 uA
    fell to 26.9 dB (model bench). Fix: XAW and the copy of the pass device under V1's lane, 28.3 dB.
    The VOUT well's tap also sat 27 um from the sink's active, against the 20 um of rule LU.a, until
    VOUT's track moved down the channel.

72. 'Timestep too small' in 1 to 5 of 30 mismatch samples of the function bench, in the regulation
    bench at tt and in one supply event (extracted), with eight N units added to the pair's tail
    while the limiter was on, for a faster release. The extra tail closed a loop through the first
    stage that switched faster than the simulator could follow, and each sample that stopped ran
    through with any change of the limiter. Fix: no such loop, two N units in the pair's tail at
    all times; with the first stage at 2u/2u one sample of 30 still stopped, at 2u/4u none did.

73. With the first stage at 1u/4u and its sink at 0.1 uA, the clamp at 0.5u/4u held trip above the
    stage's switching point at ss_cold, 1.5 V, and the limiter never switched (block bench, FB up
    to 60 mV above VREF). Fix: the clamp at 0.5u/10u and the stage at 2u/4u, trip at FB 16 to 21 mV
    over VREF (block bench).

74. 'Timestep too small' in the regulation bench at tt (at 62 us) and in sample 11 of the offset,
    PSRR and loop benches at tt (extracted, full run of 2026-12-24 on the code of failure 73).
    Cause: sample 11 regulates with FB 13.2 mV over VREF, the loop's own error under mismatch
    (VOUT 1.227 V), within a few mV of its limiter's trip point; at 0.1 us steps the limiter
    tripped in regulation, VOUT fell to 1.163 V and came back, and the cycle repeated every 60 us.
    At tt without mismatch the start-up overshoot (1.254 V at 1.5 V) tripped the limiter, and the
    regulation bench's 0.5 us steps stopped the simulator there; at 0.2 us it ran through. The
    trip point's own spread is small (2.0 mV sigma at FB, block bench, 40 samples) but the loop's
    error at FB is about 5 mV sigma (VOUT error 10.2 mV sigma, offset bench, 30 samples). Fix: the
    FB device at half the VREF device's width, trip point 24 to 35 mV over VREF at FB (VOUT 1.248 to
    1.269 V, run Y2), 5 sigma of the loop's error above it at tt; the regulation bench at 0.2 us
    steps, as the datasheet asks of a user's transient. Sample 11 then settles at 1.2272 V with the
    limiter off (offset bench, extracted).

75. The held start-up's operating point failed at tt, 2.2 V (full run of 2026-12-25 before run K2),
    and at the crossings at 2.2 V it failed or stopped the simulator about 2 us in, as REARM rose
    (ss_hot, ff_cold, ss_bcs). Cause: with the bias core at zero the limiter's nodes carry no
    current and float, and Newton's steps found no point. Fix: node sets for trip, tripn, tripb,
    tref, the pair's tail, limtop and limit at the values of a converged run, and steps of at most
    0.05 us in the start-up bench; at 0.1 us the held case at ss_bcs, 2.2 V still stopped (run H3
    then ran all fourteen).

76. With the trip point of failure 74 the start-up lands higher: the limiter no longer catches the
    landing at 1.26 to 1.29 V, and VOUT comes down only as fast as the loop returns. At the corners
    the start-up error rose from 3.56% to 4.46% at worst (tt, 2.2 V, run K2 against run K), and the
    peak from 1.267 to 1.285 V; every row still holds there. At tt, 0 C, 1.5 V (a scratch corner,
    run M2) the start-up misses 5%, 5.92% ramped and 5.83% held, where the code of run K gave 4.73%
    and 4.51% (the same bench at 0.1 us steps), and at the crossing ss_bcs the peak rose from 1.329 to 1.358 V (run H3). Not mended:
    a trip point low enough to catch the landing is inside the loop's error under mismatch
    (failure 74). Listed in ``signoff/pending`` until failure 77 found the landing's cause in the
    divider and mended it there.

Before the limiter was redrawn, its revised plan was given with the specification alone to a
reviewer who had no part in it, to break with concrete cases; the reviewer worked by hand and with
single-device runs in the kit. Its cases, and what became of each:

- Q1. The trip point falls with temperature and spreads with mismatch, so the limiter could act in
  regulation, and a first stage that hovers would draw shoot-through current. The first stage is
  starved to 0.1 uA; failure 74 then showed the mismatch case at tt, and the trip point moved up.
  The trip point against the regulated output under mismatch at 0 and 70 C was not run.
- Q2. A comparator on tens of nA is slow to let go once overdriven. The clamp on trip and the
  short wiring of failure 69 answer it; a tail that grew while the limiter was on was dropped
  (failure 72).
- Q3. A step that comes while the limiter is on fights the loop. The rows droop_after_release_10us,
  _25us and _50us hold it to 150 mV.
- Q4. At a 1 uA load, VOUT creeps up in dropout and the limiter then meets the return of VIN. A
  scratch run of the supply events at 1 uA on the schematic of attempt 3 gave peaks of 1.344 V at
  most (1.373 V before) and errors of 5.12% at most (7.54% before); this case has no row.
- Q5. The push was smaller than the plan stated; the figures in the netlist's comments are the
  block bench's.
- Q6. The switch on V2 sees up to VIN across it, so it must be sg13_hv_pmos; it is, and lv_stress
  covers the thin-oxide devices.

Found sound in that review: the start-up with the bias core at zero, the legal step of VIN, the
inverter's levels, the sink being off in regulation, and the devices' ratings.

The divider's ratio: the start-up at 0 C and the step after a release
---------------------------------------------------------------------

Found with the rows startup_tt_0c and startup_held_tt_0c (the start-up bench at tt, 0 C, both
inputs) and, for failure 79, droop_after_release_40us_ss_70c, then checked with every bench. Figures are extracted, from ``signoff sim`` of the named
bench on 2026-12-25 unless a run is named.

77. The start-up at tt, 0 C missed 5%: 5.92% at 1.5 V and 6.39% at 2.2 V ramped, 5.83% and 5.81%
    held. Cause: above the strings' corner the divider's ratio fell to 0.39 (lower plate 0.5 pF,
    with the amplifier's 0.28 pF and the strings' own capacitance also on FB), so FB trailed half of
    VOUT by several us. On the landing FB read 10 mV under VREF with VOUT already at 1.256 V; the
    loop went on charging VOUT to 1.275 V, and FB peaked 29 mV over VREF 6 us after VOUT did, under
    the output limiter's trip point, so only the 1 uA load and the divider brought VOUT down
    (failure 76). Attempts: (1) the lower plate at 0.2 pF, ratio 0.49 at 1 MHz: 0.98% and 1.12% at
    tt, 0 C and a peak of 1.217 V at worst, but with FB no longer late the detector's kick let go
    earlier, and the held start-up at ss_cold, 1.5 V reached only 1.131 V at 60 us, 5.79%; (2)
    scratch runs with the lower plate 13, 14, 15 and 16 um square gave 4.97, 4.36, 3.75 and 3.13%
    for that held start-up against 1.95, 2.63, 3.38 and 4.20% ramped at tt, 0 C, 2.2 V; (3) 15 um,
    0.34 pF, ratio 0.435 at 1 MHz at tt (run K3's model bench). Fix: attempt 3. In run K3 the
    start-up at tt, 0 C gives 3.11 and 3.38% ramped, 2.99 and 2.95% held; at the corners 1.82% and
    1.246 V at worst (4.46% and 1.285 V in run K2); at the crossings every start-up row is met and
    the peak at ss_bcs is 1.313 V (run H4; 1.358 V in run H3). The loop lost nothing: phase margin
    51.22 deg and rejection 26.85 dB at worst (run K3), and the droop fell to 123.4 mV (124.1 mV).

78. 'Timestep too small' in sample 16 of the function bench at tt (run of 2026-12-25 before run K3,
    on the code of failure 77), at 610 us, as the output limiter switched on the release. The same
    sample at steps of at most 0.25, 0.1 and 0.05 us ran through, with VOUT the same within 0.01
    mV at each reading. Fix: the function bench at steps of at most 0.1 us; its 30 samples at each of
    tt, ss_cold and ff_hot then ran through (270 values).

79. A 1 to 60 uA step that starts 35 to 45 us after a release drooped up to 151.0 mV at ss, 70 C,
    1.5 V, where the rows at 10, 25 and 50 us held (149.5 mV at 50 us, run H2). Cause: the limiter
    lets go about 18 us after the release begins, but the loop brings V2 back slowly; 40 us after
    the release V2 still sat 8.8 mV above its regulated value at 1 uA, so the pass device began the
    step further off than from a settled load, and the droop grew by about 6.5 mV over the 144.5 mV
    from a settled load. The rows droop_after_release_40us (every corner, both inputs) and
    droop_after_release_40us_ss_70c (ss, wcs passives, 70 C, 1.5 V) give 150.97 mV there on the
    divider of run K2. Fix: the divider of failure 77, whose FB follows VOUT more closely, takes the
    droop from a settled load there to 143.4 mV and the step 40 us after a release to 148.8 mV;
    scratch runs of gaps from 30 to 50 us on it give 145.7 to 148.8 mV, the worst at 40 to 42 us.
    V2 is still 8.7 mV high at 40 us: no change aimed at V2's return itself was made, and the row
    holds by 1.2 mV.

80. Parts of six N actives in the amplifier's tail row (Xinv_n, Xstage_n, Xtrip_det, Xtrip_ref,
    Xkick_n, Xkick_det) lay up to 23.61 um from a substrate tie, against the 20 um of latch-up rule
    LU.b (run L on the former layout). The kit's deck, which signoff's drc runs, flags an active
    only where none of it comes within 20 um of a tie, so drc passed. Cause: XCG's 14 um fingers
    set the row's channel, where its GND taps sit, about 19 um above the active of the short N
    devices, which left about 6.5 um of room beside a tap, and the taps stood 20 to 30 um apart.
    Fix: a GND tap beside each N device of that row, seven more; 19.83 um at worst, at Xtrip_clamp
    (run L). The wiring's capacitance moved by 0.23 fF at most on any pair of nets (GND to the
    limiter's tail), and ``make layout`` now measures every part of every active
    (``layout/tie_reach.py``).

81. With those taps the planted fault rearm_to_ground went uncaught (full run of 2026-12-26 before
    run K5): with the core's REARM pin on ground, the held start-up's operating point at tt, 1.5 V
    failed in gmin stepping, source stepping and ngspice's transient fallback, so
    startup_held_peak gave no value there, and signoff counts that row as an error, not as a
    fail, though the faulted held start-up peaked at 1.50 to 2.19 V in four of the other five
    runs. Cause: even on the regulator as built, the held case's operating point is found only by
    the transient fallback, and 0.2 fF more wiring on a few nets tipped the faulted copy over.
    Attempts: (1) node sets holding the branch's latch (sense and run) at VIN: the faulted copy
    converged, but at tt, 2.2 V the held case then started with the branch's gates charged
    instead of at zero, 0.45% at 60 us instead of 1.50%, an easier case (run K5), so it was not
    kept; (2) the transient fallback at 50 ns steps instead of its default 100 ns, as the bench's
    own transient runs. Fix: attempt 2. The faulted copy then runs at tt, 1.5 V, and every held
    start-up figure is as before, but at tt and ff_hot, 1.5 V, where the error at 60 us moved
    from 0.046 to 0.044% and from 0.062 to 0.063% (scratch runs of the start-up bench at every
    corner and at 0 C with either setting); run K6 caught all three faults.

Start-up under mismatch (runs M2 and M3)
----------------------------------------

The start-up bench, 10 us ramp and held start, 1 uA load, 30 mismatch samples, extracted. Run M3
is on run K3's circuit; run M2, on run K2's, is kept for the comparison. A peak is counted once per
sample, ramped or held.

::

    run  corner              ramp error > 5%   held error > 5%   peak > 1.32 V   VOUT < 0.6 V at 60 us
    M3   ss_cold, 1.5 V      20 of 30          18 of 30          6 (to 1.43 V)   6 ramped, 7 held
    M3   tt, 0 C, 1.5 V      6 of 30           8 of 30           3 (to 1.42 V)   0 ramped, 2 held
    M3   tt, 1.5 and 2.2 V   7 of 60           10 of 60          6 (to 1.38 V)   none
    M2   ss_cold, 1.5 V      26 of 30          25 of 30          12 (to 1.49 V)  6 ramped, 7 held
    M2   tt, 0 C, 1.5 V      15 of 30          16 of 30          10 (to 1.49 V)  0 ramped, 2 held

Without mismatch every one of these cases meets 5% and 1.32 V (run K3). At tt, 27 C the same
samples on the divider of run K2 gave 14 and 13 of 58 and 16 peaks (to 1.46 V), and two samples at
2.2 V found no operating point; the start-up under mismatch at tt, 27 C had not been run before run
M3. Why some samples stay low and others peak was not established. CI samples mismatch for the
function, phase margin and rejection rows, at tt, 27 C; the start-up rows run without mismatch.
Listed in ``signoff/pending`` (startup_mismatch); not mended.

The supply dip sweep (run X3)
-----------------------------

VIN from each corner's input end down to each level for each hold time, 5 us edges, 10 uA load
(``make sweep``, run X3, extracted, on run K3's circuit). Each cell gives VOUT's peak once VIN is
back and its error 50 us later; a star marks a miss of 1.32 V or 5%. Every run gave a value. Run
X2, on run K2's code, missed in 49 of the 144 runs: the 2 us cycles to 0 V at ff_hot, 2.2 V and at
tt, 1.5 V and the 30 and 100 us cycles to 0 V at ss_cold no longer miss, and no run misses that
passed in run X2.

::

    ff_hot, 1.5 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.210 /  0.02     1.212 /  0.03     1.209 /  0.03     1.207 /  0.03
      1.2 V     1.213 /  0.03     1.217 /  0.04     1.214 /  0.04     1.213 /  0.04
      1.1 V     1.235 /  0.04     1.253 /  0.05     1.269 /  0.05     1.273 /  0.05
        1 V     1.308 /  0.05     1.343 /  0.06*    1.355 /  0.08*    1.353 /  0.09*
      0.5 V     1.489 /  0.39*    1.487 /  0.71*    1.470 /  5.38*    1.487 / 17.91*
        0 V     1.367 /  3.44*    1.332 /  2.72*    1.223 /  0.29     1.202 /  0.17

    ff_hot, 2.2 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.231 /  0.08     1.239 /  0.10     1.230 /  0.09     1.225 /  0.08
      1.2 V     1.233 /  0.09     1.242 /  0.11     1.231 /  0.10     1.226 /  0.08
      1.1 V     1.242 /  0.10     1.260 /  0.12     1.276 /  0.10     1.286 /  0.09
        1 V     1.283 /  0.11     1.327 /  0.14*    1.357 /  0.15*    1.361 /  0.15*
      0.5 V     1.888 /  0.09*    1.905 /  0.19*    1.960 /  1.74*    1.880 / 20.73*
        0 V     1.319 /  1.11     1.261 /  0.59     1.203 /  0.16     1.203 /  0.27

    ss_cold, 1.5 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.202 /  0.04     1.204 /  0.12     1.215 /  0.31     1.217 /  0.08
      1.2 V     1.210 /  0.65     1.216 /  1.09     1.247 /  3.76     1.292 /  1.36
      1.1 V     1.208 /  0.68     1.205 /  0.26     1.284 /  6.88*    1.336 /  6.32*
        1 V     1.209 /  0.71     1.207 /  0.39     1.287 /  6.74*    1.338 / 13.51*
      0.5 V     1.476 /  0.02*    1.474 /  5.97*    1.435 / 13.57*    1.460 / 71.77*
        0 V     1.338 /  9.89*    1.310 /  9.02*    1.254 /  4.21     1.229 /  1.75

    ss_cold, 2.2 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.208 /  0.49     1.209 /  0.60     1.218 /  1.13     1.209 /  1.40
      1.2 V     1.202 /  0.22     1.205 /  0.03     1.237 /  1.81     1.281 /  0.95
      1.1 V     1.200 /  0.18     1.200 /  0.20     1.281 /  0.22     1.337 /  6.30*
        1 V     1.200 /  0.19     1.200 /  0.33     1.284 /  2.23     1.369 /  1.71*
      0.5 V     1.568 /  2.76*    1.623 /  8.97*    1.525 / 22.60*    1.780 / 30.05*
        0 V     1.289 /  7.42*    1.263 /  5.25*    1.230 /  2.41     1.221 /  1.26

    tt, 1.5 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.204 /  0.08     1.206 /  0.11     1.206 /  0.16     1.203 /  0.13
      1.2 V     1.201 /  0.11     1.201 /  0.13     1.200 /  0.22     1.200 /  0.23
      1.1 V     1.206 /  0.06     1.213 /  0.19     1.249 /  0.55     1.258 /  0.38
        1 V     1.221 /  0.51     1.235 /  1.06     1.298 /  1.68     1.334 /  4.08*
      0.5 V     1.483 /  1.73*    1.481 /  1.61*    1.471 / 11.24*    1.466 / 22.12*
        0 V     1.319 /  1.41     1.274 /  4.57     1.209 /  0.58     1.205 /  0.78

    tt, 2.2 V: peak V / error % 50 us after VIN is back
    level                   2 us               5 us              30 us             100 us
      1.3 V     1.215 /  0.35     1.220 /  0.44     1.232 /  0.58     1.221 /  0.41
      1.2 V     1.212 /  0.38     1.214 /  0.48     1.210 /  0.66     1.201 /  0.55
      1.1 V     1.201 /  0.32     1.205 /  0.34     1.236 /  0.55     1.243 /  0.80
        1 V     1.207 /  0.14     1.220 /  0.12     1.303 /  0.64     1.339 /  1.80*
      0.5 V     1.679 /  1.05*    1.773 /  3.13*    1.636 / 13.60*    1.611 / 34.18*
        0 V     1.249 /  2.78     1.225 /  1.55     1.207 /  0.13     1.205 /  0.47

    highest peak: 1.960 V at ('ff_hot', 2.2, 0.5, '30u')
    largest error: 71.77 % at ('ss_cold', 1.5, 0.5, '100u')
    44 of 144 runs miss 1.32 V or 5 % (marked *)

Every dip to 1.3 and 1.2 V passes, and so do the dips to 1.0 and 1.1 V of 2 us, and of 5 us except
at ff_hot to 1.0 V. The families that miss, and why:

- **Dips to 0.5 V**, every one. At 0.5 V the bias core keeps NBIAS on its capacitor and does not
  restart when VIN returns, so REARM never rises, while V1 and V2 fall with VIN. As VIN returns, the
  pass device is on and VOUT follows VIN (1.960 V at ff_hot, 2.2 V, 30 us; 2.177 V in run X). A
  detector of the collapse powered from VOUT (failure 62) did not fire, because VOUT falls with VIN
  through the pass device. Listed, not mended.
- **Dips to 1.0 and 1.1 V of 30 and 100 us**, as event case 1: the peaks at ff_hot and the errors at
  ss_cold of the rows still open below, the 100 us peaks at ss_cold, 2.2 V (1.337 and 1.369 V), and
  the 100 us dips to 1.0 V at tt. The CI case is the 1.0
  V, 30 us dip. The redrawn limiter took tt's 30 us dip from 12.2% to 1.4%.
- **Cycles to 0 V of 2 and 5 us**, by the source gate's slow recovery, as event case 2, which is
  the CI case: at ff_hot, 1.5 V and at ss_cold. The longer cycles to 0 V, full restarts, all pass
  since the divider follows VOUT on the landing (failure 77).


Rows still open after the restarts
----------------------------------

**event_peak** (1.32 V). Worst 1.357 V at ff_hot, 2.2 V, dip to 1.0 V for 30 us (run K3; 1.368 V in run K2, 1.371 V in run K). Attempts, each in full at every corner and both
inputs: (1) re-arm from the bias core with the V2 floor and the gate drive limit, 1.42 V on the
schematic at ff_hot, 2.2 V, dip to 1.0 V; (2) with the output limiter on V2 and ngate's clamp,
1.325 V on the schematic and 1.361 V extracted; (3) floor and limit twice as wide (16u/2u, 20u/1u),
1.357 V extracted, and 2 pF from pgate to VIN, 1.397 V. Cause: out of dropout VOUT follows VIN at up
to 0.24 V/us until the pass device's gate catches up, and the only path that acts on VOUT's level
within a microsecond is the Miller current; the limiter's comparator runs on nA and needs about a
microsecond to switch.

**event_error** (5%). Worst 9.0% at ss_cold, 1.5 V, cycle to 0 V for 5 us (run K3; 12.0% in run K2); run K gave 17.6% at ff_hot, 1.5 V, and 12.1% at tt, 1.5 V, which the redrawn limiter brought to 2.6% and 1.4%. Attempts: (1) the latch trip at half the diode's
current, 3.4 to 6.7% on the schematic; (2) ngate clamped by XHLP2, up to 7.2% on the schematic and
17% extracted; (3) the limiter's current halved to 0.2 uA, 16% extracted, and the pgate capacitor,
15%. Cause: the branch's source gate loses 50 to 90 mV of its level in a dip and recovers over about
30 us, so the sink leads and VOUT creeps high. Before the limiter was redrawn, its slow release
then took VOUT down to 0.95 to 1.1 V; now the three misses left, all at ss_cold, stay high (1.26 to
1.31 V at the judging time in run K3; 1.29 to 1.34 V in run K2), where the limiter's push of at most 0.17 uA does not outweigh the
sink's lead.

Open points
-----------

**Mid-frequency rejection of the drawn core.** Between about 7 and 32 kHz the extracted circuit
rejects 20.6 to 28.7 dB over the loads and corners (run R; 20.6 dB at ff_hot, 1 uA, 31.6 kHz), where
the schematic blocks, joined exactly by the model, give about 28 dB, and at 1 kHz 47 to 53 dB
against about 70 dB. At 1 MHz the two agree within 0.7 dB. The specification holds rejection at 1
MHz only, so no row is missed, and the datasheet gives the extracted curve. The cause was not
established; a wiring capacitance of tens of fF is too small to matter at 1 kHz on any net of the
loop itself, so the nA-level bias gates of the current buffer, whose lanes run beside nets that
follow VIN, are the first place to look.

**The divider's ratio above its corner.** The model reads 0.435 at 1 MHz at tt (0.456 at ss_cold,
0.410 at ff_hot; run K3's model bench, which prints divider_ratio) rather than one half: the
amplifier's input, 0.28 pF from FB, and the strings' own capacitance outweigh what the lower
plate's smaller size makes up for, and the main loop loses about 1.2 dB from about 100 kHz up at tt. A
ratio of 0.49 (lower plate 0.2 pF) was tried and cost the held start-up at ss_cold (failure 77);
0.39 (0.5 pF) cost the start-up at tt, 0 C. Every phase margin is met with 0.435.

Rows still open
---------------

**Droop, stretch row** (100 mV). V2 must fall about 0.14 V at 60 uA, and the Miller path moves it
by Cc against C2 plus its own capacitance. Attempts: the first circuit, 187 to 217 mV (run A); Cc of
2 pF on the first circuit, 152 to 165 mV, with the inner loop at 44 deg; the revised core with Cc
2.4 pF and C2 2 pF, 115.8 to 124.7 mV on the schematic (run S) and 122.3 to 130.4 mV extracted (run
D); Cc of 2.6 pF (failure 43), 113.6 to 120.8 mV extracted (run I) and 140.4 mV at the crossing
ss_hot, 1.5 V (run H), with the worst phase margin down from 54.2 to 51.0 deg. A larger Cc over C2
costs the inner loop's margin at 60 uA (K4) and slows the start-up at ss_cold (4.19% at 2.2 V in
run I, against 1.17% with 2.4 pF), so the stretch row stays missed; it gates nothing.


History of the first circuit
----------------------------

The first circuit (cascoded LV pair, weak-inversion branch, large follower and pass device) was
recorded by these runs, all schematic, before the revised core replaced it.

Runs of the first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~

Run A: ``signoff run signoff/skoldo.toml``, whole, 2026-12-23, on the first circuit. Verdict SIGNOFF OPEN (all failures listed in ``signoff/pending``). Its figures are the
README's table.

Run B: ``signoff sim signoff/skoldo.toml regulation --corner ss_cold``, 2026-12-23, the headroom case
of R7: 1.5 V, 60 uA, read at the end of the regulation bench's last plateau.

======================================  ===========
Operating point (schematic)             ss_cold
======================================  ===========
V1, the pass gate                       0.819 V
V2, the amplifier's output              0.562 V
output cascode's source                 0.418 V
4 Ut at 0 C                             0.094 V
amplifier's output floor                0.513 V
V2 above the floor                      49 mV (rule: 50 mV)
follower drain-source voltage           0.208 V (rule: 0.1 to 1.2 V)
regulation over the bench               3.8 mV
======================================  ===========

V2 clears the floor by 1 mV less than the plan's 50 mV rule. The regulation row is met at every
corner (worst 8.4 mV at ff_hot), so the case stands as ``headroom_r7`` in ``signoff/pending``.

Run C: ``signoff sim signoff/skoldo.toml loop --corner tt --at vdd=1.8``, 2026-12-23, R1: the loop
broken at V2 by double injection, all three loops inside. At 60 uA and tt, 1.8 V the phase margin is
62.1 deg (crossover 486 kHz); at 1, 3, 10 and 30 uA it is 59.1, 71.6, 78.0 and 72.2 deg. Run A has
66.1 deg at 1.5 V and 62.2 deg at 2.2 V for 60 uA at tt.

Loop margins of run A (deg, schematic), loads 1, 3, 10, 30, 60 uA:

=====================  =====  =====  =====  =====  =====
corner, input          1 uA   3 uA   10 uA  30 uA  60 uA
=====================  =====  =====  =====  =====  =====
tt, 1.5 V              59.2   71.5   78.4   74.3   66.1
tt, 2.2 V              58.9   71.4   78.0   72.2   62.2
ss_cold, 1.5 V         61.0   73.8   78.5   72.0   64.3
ss_cold, 2.2 V         63.0   74.6   77.6   68.2   56.0
ff_hot, 1.5 V          55.3   66.9   77.5   76.5   69.7
ff_hot, 2.2 V          54.9   66.4   77.2   76.3   69.5
=====================  =====  =====  =====  =====  =====

Start-up in run A (10 us ramp, 1 uA, bias core from zero; error 50 us after the ramp, and the
output's peak):

=====================  ===========  ========
corner, input          error        peak
=====================  ===========  ========
tt, 1.5 V              2.93%        1.289 V
tt, 2.2 V              0.98%        1.279 V
ss_cold, 1.5 V         3.38%        1.306 V
ss_cold, 2.2 V         1.19%        1.297 V
ff_hot, 1.5 V          0.02%        1.338 V
ff_hot, 2.2 V          0.17%        1.321 V
=====================  ===========  ========

Design failures of the first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Feed-forward signal on the shared NBIAS.
   Cause: Mf's coupling capacitor from V1 pushed V1's signal through its 3 Mohm bias resistor into
   NBIAS, which reached the buffer branch's sink and came back into V2.
   Fix: ``ldo_ff`` makes a private copy of NBIAS (one N unit, a P mirror from VOUT, a local diode),
   and the resistor hangs from it.

2. Follower signal on the shared PBIAS.
   Cause: the follower's 40-unit source couples V1 onto PBIAS through its gate-drain capacitance, and
   the buffer branch's source turned that into current into V2.
   Fix, first: a 3 Mohm, 1 pF filter on the branch source's gate, and a 2 pF bypass from PBIAS to
   VIN in the core. The filter was replaced later (failure 5).

3. The common-gate device's gate stack dragged by the supply.
   Cause: the stack's P source from VIN moved the gate, and x with it, by about 8% of the ripple;
   the Miller capacitor then injected that into V2.
   Fix: a MIM from the gate to GND (1 pF first, 0.25 pF now, failure 7).

4. A load current at time zero drove the unpowered output to -0.6 V in the benches.
   Cause: a bench artifact, a current source pulling 1 uA before any supply.
   Fix: every transient bench ramps the load in with the supply, over the same 10 us.

5. Supply rejection near 8 dB from 10 kHz up (first whole-circuit run).
   Cause: the rhigh filter of failure 2 has capacitance to the substrate, which held the branch
   source's gate back from VIN; 16 units made that 6 nA per volt at 1 kHz and 200 nA per volt
   above 30 kHz into V2, found by holding V2 on VIN and reading each block's current into it.
   Fix: the source's gate is a local P diode on VIN, fed from the filtered sink bias; the source's
   own gate capacitance ties it to VIN at 1 MHz. Rejection at 2.2 V, tt went from 7.8 to 17.7 dB.

6. Uncontrolled output before the bias core starts.
   Cause: nothing drives V1 until the bias runs, so V1 lagged the input ramp on its capacitances
   (1.22 V against 1.8 V), the pass device conducted and VOUT reached 1.1 V by 15 us.
   Fix: ``ldo_buf`` holds V1 at VIN through a small PMOS whose gate node, alive, starts at GND on a
   MIM and is lifted by two P units from PBIAS once the bias core runs.

7. V2 held at VIN for 40 us after the bias started.
   Cause: the gate stack's 1 pF charged at 25 nA, so the branch source ran while the common-gate
   device was still off.
   Fix: 0.25 pF and 50 nA (two units, the upper diode widened to keep x's level).

8. V2 pulled to ground, then VOUT run up to VIN, at start-up.
   Cause: the branch source's gate started at VIN and its one-unit diode took 24 us to pull it down
   across the source's 2 pF of gate, while the sink already ran.
   Fix: eight units in the local diode (mirror 1:3 now).

9. VOUT 94 mV low at tt (1.111 V) after failure 5's fix.
   Cause: the local diode's N sink had its drain at pgate (1.2 V) and the branch sink at x
   (0.4 V); 3.8% per volt of channel-length modulation made the source 3% stronger than the sink,
   and the amplifier's 20 nA tail took the 12 nA excess with a 47 mV input imbalance.
   Fix: the diode's sink sits under a copy of the common-gate device at the same current density,
   so its drain is at x too. VOUT is now 1.200 V at 1 uA, tt.

10. Slewing at start-up (second review, case 3).
    Cause: the tail alone moves VOUT at 20 nA over Cc.
    Fix: a start-up detector in ``ldo_ea``: one P unit into a one-unit diode, less what a device on
    FB sinks; the buffer branch mirrors the diode onto x, its low-impedance node, so that the Miller
    current offsets the pull-down and VOUT rises at about the pull-down over Cc (0.1 uA now,
    failure 17). The pull-down
    fades over about 0.1 V of FB and is off in regulation. Earlier cuts: a switch onto V2 directly,
    where V2 fell before the common-gate device could carry the Miller current and VOUT ran to VIN;
    a switched 0.2 uA on x, whose node swung rail to rail and turned off about 1 us late, so VOUT
    overshot by 0.1 to 0.3 V.

11. Bias core overshoot at start-up.
    Cause: the beta multiplier overshoots as it starts (NBIAS 0.71 V against 0.53 V at tt for
    about 2 us); through the unfiltered tail the amplifier pulled V2 down before the branch could
    carry the Miller current, and the cascode replica lifted vcasc to 1.9 V, which put 1.22 V on an
    input device at ff_hot (lv_stress missed).
    Fix: the tail's gate, and the start-up detector's reference, have the branch sink's filter
    (3 Mohm and 1 pF first, 750 kohm now, failure 17), and V2 is held at VIN until the bias runs
    (failure 13); lv_stress is now 1.02 V at worst. A 0.25 pF capacitor on vcasc also held the
    spike, but slowed the replica at 1.5 V and was removed once V2 was held. A start-up device with 3 Mohm of source degeneration removed the
    overshoot but delayed the start at ss_cold to 65 us, so it was not kept.

12. V2 dip from the Miller capacitor's far plate.
    Cause: at start-up VOUT is at 0 V, so x starts at 0 V and is charged through the common-gate
    device from V2; with C2 at 0.6 pF V2 dipped 0.9 V and the pass device turned on.
    Fix: C2 of 2 pF, and failure 13's hold on V2.

13. The hold-off of V1 overpowered at ff_hot.
    Cause: during the far plate's charge V2 dipped 0.55 V below VIN; the follower (W/L 2700) and its
    clamp then drew more than the hold-off PMOS could give, V1 sat 0.5 V under VIN and VOUT ran to
    1.49 V. Releasing the hold only once the branch source's gate had settled cured it, but at 1.5 V
    that gate settles 30 us after the bias, and start-up missed by far at tt and ss_cold.
    Fix: a second small PMOS holds V2 at VIN on the same alive node, so the follower is off and the
    far plate charges from VIN; alive's MIM is 0.2 pF, which releases about 7 us after the bias
    starts. Peak output at start-up was then 1.26 V at worst (1.34 V after failure 17).

14. Phase margin of 38.9 deg at 1 uA, ff_hot.
    Cause: with C2 at 2 pF and Cc at 1 pF the light-load output pole, gm2 Cc / (2 pi C2 CL), sat
    too close to the main crossover.
    Fix: Cc of 1.5 pF; the buffer branch to 0.6 uA (24 units) to keep the inner loop over 45 deg at
    60 uA (Cc of 2 pF with 0.6 uA left 44 deg at 60 uA, ss_cold). Worst margin now 54.9 deg. To stay
    within 2.5 uA the follower went to 0.9 uA and the local diode to 0.2 uA; iq is 2.424 uA.

15. Operating points lost in the AC and DC benches.
    Cause: in the nA-level, high-gain loop Newton's method failed, or found a second solution with
    the pass device off and Mf feeding the load from below ground, which the real start-up never
    reaches; reltol 1e-4, which the transients need, made it worse.
    Fix: 100 Gohm from every node (rshunt), ngspice's reltol of 1e-3 in the AC benches, and each
    operating point found with VOUT pinned through 1 ohm and released in steps, with a guard that
    fails the run if VOUT is not near 1.2 V. The regulation bench reads settled plateaus of one
    transient instead of a DC sweep, whose points fell into the second solution.

16. V2's clearance of the output floor (R7).
    Cause: the replica's lift of one cascode VGS plus 0.13 V left V2 14 mV above the floor at
    ss_cold, 1.5 V, 60 uA.
    Fix, partial: the replica follower at W/L 0.1 (lift about 0.1 V): 49 mV, and the pair keeps
    about 0.09 V across its stacked devices. W/L 0.2 gave 77 mV but left the pair 0.06 V, near
    triode, and regulation at ff_hot rose to 8 mV. Open: ``headroom_r7``.

17. Start-up too slow at 1.5 V (53% error at ss_cold, 13% at tt after failure 13).
    Cause: the bias core started 20 to 23 us into the ramp, when its leak had charged the start-up
    gate; and weak-inversion currents derived through the 3 Mohm, 1 pF filters arrive only when the
    filtered gate is within a few n Ut of its final value, so the tail, the detector's reference
    and the branch's source bias came tens of us late. With the detector on NBIAS, which is highest
    at ss_cold, the pull-down also ran until VOUT was near 1.2 V and the output overshot to 1.4 V.
    Fix: 0.2 pF from VIN to the start-up gate, so the core starts during the ramp; the tail's and
    the branch sink's filters cut to one 750 kohm segment each; the detector at W/L of 32 units, so
    it takes its unit 0.1 V under NBIAS; the pull-down halved to 0.1 uA. Start-up now meets 5% at
    every corner and input (3.4% at worst, peak 1.34 V).
    Attempts before this one, recorded: a kick switched onto V2 (49.5% at ss_cold, 1.5 V, peaks to
    1.8 V); a kick switched onto x with the hold-off released by the branch source's gate (54.7% at
    ss_cold, 1.5 V, 6.6% at tt, 2.2 V); the current-mode detector with V2 held (53.2% and 13.2% at
    1.5 V). Scratch variants that drove the output to VIN at 2.2 V through the bias core's overshoot:
    the detector's reference from the unfiltered NBIAS, the tail filter alone shortened, and the
    start-up device at l=1u or 2u without the ramp coupling.

Rows that the first circuit missed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Supply rejection (row psrr): 13.6 to 19.1 dB (run A). With V2 held on VIN and VOUT held (a scratch run at
tt, 1.8 V, 60 uA), the current that each block draws from V2 per volt of supply at 1 MHz is 1.9 uA
for the follower's input, 0.38 uA for the buffer branch and 5 nA for the amplifier, against about
13 uA for C2 alone, and V1 follows VIN to within 6%. The follower and the buffer branch are the main
injectors into V2, and the inner loop's return difference at 1 MHz is below 1, as the second
review's case 1 showed from the plan. At ss_cold and 1.5 V rejection is also low from 10 kHz up
(11.8 dB at 10 kHz). Attempts so far: the local P diode of failure 5 (7.8 to 17.7 dB at tt, 2.2 V),
and, in scratch runs, C2 and Cc both doubled (4 pF and 3 pF), which gained 2.0 to 2.6 dB (16.1 dB
at ss_cold, 1.5 V), cost the inner loop 9 deg at 60 uA and made start-up miss by 37 to 64% at
1.5 V and at ss_cold, 2.2 V; it was not kept. The budget is to be derived again with both
inner-loop poles, with the follower's injection into V2 counted.

Droop (row droop): 187 to 217 mV (run A). V2 must fall about 0.15 V; the Miller path moves it by Cc against
C2 plus V2's own capacitance. A Cc of 2 pF gave 152 to 165 mV but took the inner loop to 44 deg at
60 uA.

Output error under mismatch (row offset_sigma, stretch): 256 mV sigma (run A). The 0.6 uA buffer branch's
source and sink mismatch lands in V2 against a 20 nA tail (R4); its units are 4u/4u, far from the
area that 0.3% matching needs, and several samples saturate the pair.

Open points of the first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The bias core's start-up leak stack uses sg13_hv_pmos of l=100u, beyond the 10 um that the rest
  of the design keeps to (``bias_leak_length``).
- Deviations from the plan's ports: ``ldo_core`` brings V2 out as V2 and V2BUF for the loop
  bench; ``ldo_ea`` has an output KICK and ``ldo_cbuf`` an input KICK, for the start-up detector.
- Scratch probing runs (block currents into V2, start-up waveforms, variants) used ngspice's
  default reltol of 1e-3 and are not committed; every figure in the tables above is from runs A to C.
