* ldo_cbuf: common-gate current buffer with the Miller capacitor

.subckt ldo_cbuf VIN GND VOUT OUT NBIAS PBIAS KICK REARM OPEN

* Pass the Miller current
XCC x VOUT cap_cmim w=41.65u l=41.65u                      $ 2.6 pF
XCG OUT cggate x GND sg13_hv_nmos w=28u l=2u ng=2          $ weak inversion, two fingers on one drain keep V2 at 13 fF

* Sink the branch, 40 units of 12.5u/10u, four in parallel and ten in series
XSNK1 x sgate sink1 GND sg13_hv_nmos w=50u l=10u ng=4      $ 1 of 10
XSNK2 sink1 sgate sink2 GND sg13_hv_nmos w=50u l=10u ng=4  $ 2 of 10
XSNK3 sink2 sgate sink3 GND sg13_hv_nmos w=50u l=10u ng=4  $ 3 of 10
XSNK4 sink3 sgate sink4 GND sg13_hv_nmos w=50u l=10u ng=4  $ 4 of 10
XSNK5 sink4 sgate sink5 GND sg13_hv_nmos w=50u l=10u ng=4  $ 5 of 10
XSNK6 sink5 sgate sink6 GND sg13_hv_nmos w=50u l=10u ng=4  $ 6 of 10
XSNK7 sink6 sgate sink7 GND sg13_hv_nmos w=50u l=10u ng=4  $ 7 of 10
XSNK8 sink7 sgate sink8 GND sg13_hv_nmos w=50u l=10u ng=4  $ 8 of 10
XSNK9 sink8 sgate sink9 GND sg13_hv_nmos w=50u l=10u ng=4  $ 9 of 10
XSNK10 sink9 sgate GND GND sg13_hv_nmos w=50u l=10u ng=4   $ 10 of 10

* Lag the sink gate
* The sink follows ngate through this resistor and its own gate, as the source follows the replica
* through the P diode and its gate. A moving ngate then opens no source-sink difference.
XRS ngate sgate GND rhigh w=0.5u l=100u                    $ 0.3 Mohm, R C near the P diode's time constant

* Copy the sink at a quarter, one string of ten units
XCGR pgate cggate xrep GND sg13_hv_nmos w=7u l=2u          $ quarter of XCG at a quarter of its current, so xrep sits at x
XREP1 xrep ngate rep1 GND sg13_hv_nmos w=12.5u l=10u       $ 1 of 10
XREP2 rep1 ngate rep2 GND sg13_hv_nmos w=12.5u l=10u       $ 2 of 10
XREP3 rep2 ngate rep3 GND sg13_hv_nmos w=12.5u l=10u       $ 3 of 10
XREP4 rep3 ngate rep4 GND sg13_hv_nmos w=12.5u l=10u       $ 4 of 10
XREP5 rep4 ngate rep5 GND sg13_hv_nmos w=12.5u l=10u       $ 5 of 10
XREP6 rep5 ngate rep6 GND sg13_hv_nmos w=12.5u l=10u       $ 6 of 10
XREP7 rep6 ngate rep7 GND sg13_hv_nmos w=12.5u l=10u       $ 7 of 10
XREP8 rep7 ngate rep8 GND sg13_hv_nmos w=12.5u l=10u       $ 8 of 10
XREP9 rep8 ngate rep9 GND sg13_hv_nmos w=12.5u l=10u       $ 9 of 10
XREP10 rep9 ngate GND GND sg13_hv_nmos w=12.5u l=10u       $ 10 of 10

* Source the branch, 20 units of 8u/10u, four in parallel and five in series
XSRC1 OUT pgate src1 VIN sg13_hv_pmos w=32u l=10u ng=4     $ 1 of 5
XSRC2 src1 pgate src2 VIN sg13_hv_pmos w=32u l=10u ng=4    $ 2 of 5
XSRC3 src2 pgate src3 VIN sg13_hv_pmos w=32u l=10u ng=4    $ 3 of 5
XSRC4 src3 pgate src4 VIN sg13_hv_pmos w=32u l=10u ng=4    $ 4 of 5
XSRC5 src4 pgate VIN VIN sg13_hv_pmos w=32u l=10u ng=4     $ 5 of 5

* Bias the source from a local P diode, one string of five units
XPD1 pgate pgate diode1 VIN sg13_hv_pmos w=8u l=10u        $ 1 of 5
XPD2 diode1 pgate diode2 VIN sg13_hv_pmos w=8u l=10u       $ 2 of 5
XPD3 diode2 pgate diode3 VIN sg13_hv_pmos w=8u l=10u       $ 3 of 5
XPD4 diode3 pgate diode4 VIN sg13_hv_pmos w=8u l=10u       $ 4 of 5
XPD5 diode4 pgate VIN VIN sg13_hv_pmos w=8u l=10u          $ 5 of 5

* Set the sink gate level with 25 nA, so that dref sits one helper VSG under nref
XPR nref PBIAS VIN VIN sg13_hv_pmos w=4u l=4u              $ one P unit, 25 nA
XSH dref dref nref nref sg13_hv_pmos w=5u l=1u             $ quarter of the helper at a quarter of its current
XREF1 dref nref ref1 GND sg13_hv_nmos w=0.825u l=10u       $ a thirtieth of the sink, width trimmed for its narrow channel
XREF2 ref1 nref ref2 GND sg13_hv_nmos w=0.825u l=10u       $ 2 of 4
XREF3 ref2 nref ref3 GND sg13_hv_nmos w=0.825u l=10u       $ 3 of 4
XREF4 ref3 nref GND GND sg13_hv_nmos w=0.825u l=10u        $ 4 of 4

* Hold ngate at nref with a 0.1 uA follower
XHP1 ngate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u            $ 1 of 4
XHP2 ngate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u            $ 2 of 4
XHP3 ngate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u            $ 3 of 4
XHP4 ngate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u            $ 4 of 4
XHLP GND dref ngate ngate sg13_hv_pmos w=20u l=1u          $ wide and short for a low VSG, so the reference keeps its drain headroom

* Bias the common-gate device from a long diode over a sink replica in triode
* The replica's drain sits at a quarter of the sink's saturation voltage, and the diode, at 45 times
* XCG's density, adds the rest and 50 mV. x then follows the sink's saturation voltage.
XGP1 cggate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u           $ P unit
XGP2 cggate PBIAS VIN VIN sg13_hv_pmos w=4u l=4u           $ P unit
XGD1 cggate cggate gdiode1 GND sg13_hv_nmos w=0.5u l=4u    $ diode, six in series
XGD2 gdiode1 cggate gdiode2 GND sg13_hv_nmos w=0.5u l=4u   $ 2 of 6
XGD3 gdiode2 cggate gdiode3 GND sg13_hv_nmos w=0.5u l=4u   $ 3 of 6
XGD4 gdiode3 cggate gdiode4 GND sg13_hv_nmos w=0.5u l=4u   $ 4 of 6
XGD5 gdiode4 cggate gdiode5 GND sg13_hv_nmos w=0.5u l=4u   $ 5 of 6
XGD6 gdiode5 cggate knee GND sg13_hv_nmos w=0.5u l=4u      $ 6 of 6
XKN1 knee sgate knee1 GND sg13_hv_nmos w=6u l=10u          $ 0.6 of a sink string's W/L at 50 nA, eight in series
XKN2 knee1 sgate knee2 GND sg13_hv_nmos w=6u l=10u         $ 2 of 8
XKN3 knee2 sgate knee3 GND sg13_hv_nmos w=6u l=10u         $ 3 of 8
XKN4 knee3 sgate knee4 GND sg13_hv_nmos w=6u l=10u         $ 4 of 8
XKN5 knee4 sgate knee5 GND sg13_hv_nmos w=6u l=10u         $ 5 of 8
XKN6 knee5 sgate knee6 GND sg13_hv_nmos w=6u l=10u         $ 6 of 8
XKN7 knee6 sgate knee7 GND sg13_hv_nmos w=6u l=10u         $ 7 of 8
XKN8 knee7 sgate GND GND sg13_hv_nmos w=6u l=10u           $ 8 of 8
XCGC cggate sgate cap_cmim w=36.5u l=36.5u                 $ 2 pF on the sink gate, quiet at 1 MHz, lifts XCG's gate at start-up

* Detect start-up
* sense starts low on its capacitor, and REARM or the N unit holds it there. While it is low, OPEN is
* high and run low: the large gates take their charges, V2 is held and the buffer's holds stay on.
* When the diode copy carries more than the N unit, sense rises, the first inverter cuts the N unit
* off and sense latches at VIN, so nothing flows here in regulation. The copy trips with the diode
* at about half its final current, so that pgate has nearly arrived when its pull stops; at a
* quarter, the source lagged the sink by up to 85 mV after a short cycle and VOUT overshot. It is a
* single device, because a stack of long ones took 2 us to pass its current.
XSC1 sense pgate VIN VIN sg13_hv_pmos w=0.6u l=10u         $ a quarter of the diode's W/L
XSN sense NBIAS refsw GND sg13_hv_nmos w=2u l=4u           $ one N unit
XSW refsw OPEN GND GND sg13_hv_nmos w=1u l=1u             $ switch
XSCC sense GND cap_cmim w=4.5u l=4.5u                      $ 30 fF, so sense starts low
XIP OPEN sense VIN VIN sg13_hv_pmos w=1u l=4u             $ inverter, long: at 1u/1u the latch flipped too fast for the simulator at ff_cold
XIN OPEN sense GND GND sg13_hv_nmos w=1u l=4u             $ inverter
XIP2 run OPEN VIN VIN sg13_hv_pmos w=1u l=4u              $ inverter, drives the switches once the latch has flipped
XIN2 run OPEN GND GND sg13_hv_nmos w=1u l=4u              $ inverter

* Charge the large gates from the bias, so that nothing flows before the bias core runs
XSLN feedn PBIAS VIN VIN sg13_hv_pmos w=14u l=0.5u         $ about 2 uA into ngate
XSSN ngate run feedn VIN sg13_hv_pmos w=4u l=0.5u          $ switch
XSPS pdown run pgate pgate sg13_hv_pmos w=4u l=0.5u        $ switch, own well so that it still conducts with pgate near its level
XSPL pdown NBIAS GND GND sg13_hv_nmos w=45u l=1u           $ about 0.45 uA out of pgate, which arrives about when ngate stops

* Hold V2 at VIN until the source's gate has arrived
XHV OUT run VIN VIN sg13_hv_pmos w=1u l=0.5u               $ same as the buffer's hold on V2

* Clamp ngate at its level while the charge runs
* XHLP2 joins the helper while the latch is open, twenty times its width: the charge and the helper's
* own 0.1 uA then flow at XHLP's density, so ngate stops at its final level rather than one helper
* VSG at 2 uA above it. Stopped by the latch alone, the charge over-drove ngate by up to 0.3 V after
* a short cycle, the sink led the source by 0.1 to 0.2 uA for 20 to 50 us, and VOUT rose to 1.42 to
* 1.62 V; a comparator on a copy of the sink stopped it below, but oscillated.
XHLP2 clamp dref ngate ngate sg13_hv_pmos w=400u l=1u ng=40  $ twenty XHLP in 10 um fingers
XCLS clamp OPEN GND GND sg13_hv_nmos w=4u l=1u             $ switch: off once the latch closes

* Re-arm the latch while the bias core starts
XRSENSE sense REARM GND GND sg13_hv_nmos w=0.5u l=2u       $ long, so that its turn-off stays slow enough for the simulator

* Pull x down while FB is low
XKT x KICK GND GND sg13_hv_nmos w=9u l=0.5u ng=9           $ 18 times the detector's diode at its length, 0.15 to 0.4 uA over the corners

* Keep V2 above x
* In dropout the pair pulls V2 down to x, the common-gate device leaves saturation and the Miller
* current no longer reaches V2, so VOUT followed VIN back up after the dip (1.94 V at ff_hot).
XFLOOR VIN cggate OUT GND sg13_hv_nmos w=8u l=2u           $ off in regulation, where V2 sits at least 0.27 V above x; small for V2's junction
.ends ldo_cbuf
