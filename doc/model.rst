skoldo model of errors and noise
================================

The model predicts skoldo's supply rejection, loop gain and output noise from simulations of its
blocks, each alone, at the operating point of the whole circuit at the same corner and load. It is
the view that explains the figures of the transistor benches, and it makes the sweeps that are too
long for CI (PSRR from 10 Hz to 10 MHz, the loop gain at five loads, the noise spectrum). It lives
in ``model/`` (Python, numpy and scipy), and ``benches/model.py`` runs it as signoff's bench
``model``.

How it is built
---------------

One run of ``benches/model.py`` does the following, in signoff's run folder for the corner.

1. The psrr bench runs on the whole circuit as configured (the extracted core with the schematic
   bias core, divider and output capacitor), at 60 uA or the load asked for. It gives the
   transistors' rejection at 1 MHz and the operating point of every net between blocks.
2. Every block of ``circuits/skoldo.spice`` and ``circuits/ldo_core.spice`` is instantiated alone,
   each of its ports held by a source at that operating point, and its start-up latches and holds
   set to their running state. The re-arm lines REARM and OPEN, which rest at ground in
   regulation, are tied to ground. One AC run per driven net (VIN,
   PBIAS, NBIAS, VREF, FB, KICK, V2, V2BUF, V1, VOUT) gives the current that each block sends into
   each of its nets per volt, from 10 Hz to 100 MHz. The current buffer's node x and Mf's gate are
   probed as well.
3. One ``.noise`` run per block reads its noise current into the net where it enters the loop,
   through a noiseless 1 ohm termination (sparse solver, not KLU).
4. Each block's figures are read from its admittances (table below). Conductances are taken at
   10 Hz and capacitances at 1 MHz; the amplifier's mirror pole is fitted from 1 kHz to 1 MHz.
5. Kirchhoff's current law at V2, V2BUF, V1, x, Mf's gate, VOUT, FB, PBIAS and NBIAS is written
   from those figures (``Regulator.stamp``). What each block's bench measured beyond its figures
   is added as residual paths, interpolated between the bench's points (design notes, failure 48),
   so the model joins the benches exactly at them.

The blocks of the drawn core are simulated from their schematics. The core's wiring is not in the
model (failure 47): its figure is the schematic blocks' behaviour at the extracted circuit's own
operating point, and the row model_psrr holds it against the extracted transistors. VREF and KICK
are held quiet, which moves the 1 MHz rejection by 0.01 dB at tt.

Equations
---------

The loop gain is the return ratio at V2, taken by double injection as the loop bench does: a
voltage in series between V2 and V2BUF, then a current into V2. All three loops pass there: the
main loop through the divider and the pair, the inner loop through Cc and the common-gate device,
and the feed-forward path from V1 through Mf.

The output impedance is VOUT per ampere drawn from it with the loop closed. The supply rejection
is VIN over VOUT with the loop closed. It can be read as ``1 / |Z I|``, where Z is the output impedance
and I is the current that one volt of ripple drives into a held VOUT. Nearly all of I is the pass
device's gm times its gate error (V2 against VIN, and V1 against V2) plus its gds. The bench prints
both (zout_ohm, held_current_us) and the rejection that they give (psrr_from_zi_db), which equals
psrr_db, as well as the gate errors with the loop closed (gate_err_v2_pct, gate_err_v1_pct), the
branch's input pole, Mf's coupling and the divider's ratio at 1 MHz.

The output noise is the sum, in power, of each block's noise current times the closed loop's
transimpedance from its net to VOUT. The blocks are taken as uncorrelated, and NBIAS's own noise is
left out. The output noise figure is an estimate from ``.noise``.

Figures of the blocks
---------------------

At 60 uA, from run R (design notes, section Runs of the revised core), before the restart circuitry;
model, from schematic blocks at the extracted circuit's operating point. The table has not been read
again since; the restart devices sit on V2, V2BUF and the bias gates of the amplifier and the
current buffer, and are off in regulation.

==========================================  ===========  ===========  ===========
Figure                                      ss_cold      tt           ff_hot
==========================================  ===========  ===========  ===========
amplifier gm, FB to V2                      0.342 uS     0.476 uS     0.732 uS
amplifier mirror pole                       164 kHz      198 kHz      248 kHz
C2 and the mirror, V2 to VIN                2.20 pF      2.00 pF      1.80 pF
V2 to ground in the amplifier               21.2 fF      19.8 fF      18.1 fF
common-gate gm, x to V2                     18.0 uS      23.4 uS      33.1 uS
Cc, VOUT to x                               2.87 pF      2.61 pF      2.35 pF
x to ground                                 142 fF       124 fF       98.6 fF
branch input pole (gm + g_x)/(Cc + C_x)     0.97 MHz     1.38 MHz     2.16 MHz
follower gm, V2 to V1                       16.4 uS      21.9 uS      32.8 uS
follower gate, V2 to V1                     199 fF       204 fF       209 fF
follower source gm from PBIAS               11.9 uS      15.6 uS      22.3 uS
pass device gm                              1.09 mS      1.05 mS      0.978 mS
pass device gds                             10.8 uS      7.53 uS      6.47 uS
pass device gate, V1 to VIN                 311 fF       311 fF       311 fF
pass device gate-drain                      48.5 fF      49.9 fF      51.7 fF
Mf gm                                       3.05 uS      4.21 uS      6.19 uS
Mf coupling, V1 to its gate                 222 fF       202 fF       182 fF
divider, each string                        7.98 Mohm    6.00 Mohm    4.07 Mohm
output capacitor                            275 pF       250 pF       225 pF
==========================================  ===========  ===========  ===========

Agreement with the transistors
------------------------------

PSRR at 1 MHz and 60 uA, run K3, with the restart circuitry, the redrawn output limiter and the divider's lower plate at 0.34 pF. The model is judged by the row
model_psrr (at most 3 dB), and its own prediction by model_psrr_db (at least 25 dB).

=========  ==========  ===============  ==============================  ==========
Corner     Model       Figures alone    Transistors (extracted core)    Error
=========  ==========  ===============  ==============================  ==========
ss_cold    27.74 dB    27.52 dB         26.85 dB                        0.89 dB
tt         29.30 dB    29.58 dB         28.23 dB                        1.07 dB
ff_hot     31.36 dB    32.23 dB         29.98 dB                        1.38 dB
=========  ==========  ===============  ==============================  ==========

Before the restart circuitry (runs R and J) the errors were 0.32, 0.43 and 0.66 dB. The new devices
on V2 and V2BUF, the limiter's switch, the V2 floor and the hold diode, carry wiring that the model's
schematic blocks leave out (failure 47), and the transistors lost 1.4 dB more than the model. The
limiter's redrawn devices (failure 71) took another 0.2 to 0.3 dB from the transistors at ss_cold
and tt (run K against run K2).

At 1 uA the model gives 58.0, 54.4 and 49.8 dB against the transistors' 56.6, 54.4 and 50.6 dB
(ss_cold, tt, ff_hot; run R4).

Phase margin, in degrees, at 1, 3, 10, 30 and 60 uA. The model is at the corner's own input (1.5,
1.8 and 2.2 V, run R4); the loop bench is on the extracted transistors (run K3) at 1.5 V for ss_cold
and tt and at 2.2 V for ff_hot.

=========  ==================================  ==================================
Corner     Model                               Loop bench
=========  ==================================  ==================================
ss_cold    69.7, 79.2, 76.4, 62.7, 50.9        69.4, 79.7, 77.0, 63.0, 51.2
tt         63.9, 77.1, 78.6, 68.1, 57.0        63.2, 77.5, 79.3, 68.4, 57.5
ff_hot     55.3, 71.3, 79.8, 74.2, 65.4        53.8, 70.9, 80.7, 74.7, 65.8
=========  ==================================  ==================================

Output noise from 10 Hz to 100 kHz at 60 uA and tt is 644 uV rms in the model (run R4; 652 uV in
run R, before the restart circuitry), against 660 uV rms from ``.noise`` of the whole extracted
circuit before the restart circuitry (run N). The current buffer's branch gives 611 uV of it, the
bias core 177 uV, the amplifier 83 uV and the divider 60 uV; the follower, the pass device and Mf
give under 12 uV each. The model's output noise is 634, 644 and 665 uV rms at ss_cold, tt and
ff_hot (run R4).

The model also shows the divider's ratio at 1 MHz: 0.435 at tt, 0.456 at ss_cold and 0.410 at
ff_hot, rather than one half (the bench prints divider_ratio; design notes, section Open points).
The divider alone gives 0.56 at tt, and the amplifier's input (0.28 pF) on FB brings it under one
half, so the main loop loses about 1.2 dB from about 100 kHz up at tt. The lower plate is sized for
the start-up (design notes, failure 77). The phase margins above include it.

Below about 30 kHz the model, like the schematic, reads a better rejection than the extracted
transistors: at 1 kHz and 60 uA, 70.8 dB against 48.9 dB at tt, and at 30 kHz, 28.2 dB against
22.4 dB at ff_hot (run R, before the restart circuitry). The cause is not established. It appears only in the drawn core and
not in the schematic blocks, which the model reproduces exactly (failure 48), so the extracted
curve is the one to design with (datasheet).

Records
-------

``make records`` runs the model at 60, 1, 3, 10 and 30 uA at ss_cold, tt and ff_hot
(``signoff/extra/records.toml``), and writes, for each load, ``psrr.csv`` (10 Hz to 10 MHz),
``loop.csv`` (10 Hz to 100 MHz), ``noise.csv`` and the transistors' own rejection curve
(``psrr_transistors.csv``, 1 kHz to 10 MHz) into its run folders under ``build/records``. It takes
about three minutes a corner. ``make curves`` and ``make plots`` then draw the datasheet's curves
(``doc/plots.py``).

Tests
-----

``tests/test_model.py`` holds the model's own tests: known answers for a one-pole and a two-pole
loop, resistive and capacitive dividers, a resistor's noise and kT/C, round trips of every block's
fit, the residual paths, the worse of two crossings in both orders, and simulation output that is
missing or garbled, which must fail.
