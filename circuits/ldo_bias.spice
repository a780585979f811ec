* ldo_bias: beta-multiplier bias core with its own start-up; one N unit (2u/4u) and one P unit (4u/4u)
* carry 25 nA at tt, and NBIAS and PBIAS are their gate voltages.
* Junction areas and perimeters: the kit's defaults from w and ng.

.subckt ldo_bias VIN GND NBIAS PBIAS REARM

* Set the current with the degenerated N pair
XNDIODE NBIAS NBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1          $ exactly one N unit, so NBIAS is unit referred
XNREF cascode NBIAS degen GND sg13_hv_nmos w=16u l=4u ng=8       $ eight N units, K=8 gives about 60 mV across the rhigh
XRREF degen GND GND rhigh w=0.5u l=39.85u b=17                    $ about 2.4 Mohm, trimmed for 25 nA at tt and 1.8 V

* Mirror the P side with matched drain voltages
XPDIODE PBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=4u ng=1           $ exactly one P unit, so PBIAS is unit referred
XPMIRROR mirror PBIAS VIN VIN sg13_hv_pmos w=4u l=4u ng=1         $ copy of the P unit that feeds the N diode
XPDIODE_CAS cascode cascode PBIAS PBIAS sg13_hv_pmos w=20u l=1u ng=1   $ wide, so it drops little headroom at ss_cold and 1.5 V
XPMIRROR_CAS NBIAS cascode mirror mirror sg13_hv_pmos w=20u l=1u ng=1  $ same as XPDIODE_CAS, so mirror sits at PBIAS

* Pull the cascode node low while the core is off
XNSTART cascode startup GND GND sg13_hv_nmos w=1u l=4u ng=1        $ long, so the start-up pull stays near a microamp and NBIAS does not overshoot far
XNSENSE startup NBIAS GND GND sg13_hv_nmos w=8u l=4u ng=4         $ four N units, sink over twice the leak at every corner
XCST VIN startup cap_cmim w=5.75u l=5.75u                          $ 0.05 pF couples the input ramp onto the start-up gate, so the core starts during the ramp

* Stop the pull once the P diode runs
* NBIAS carries about 2 pF and lags the P side by microseconds, so a stop taken from NBIAS alone
* let the P diode reach 10 to 40 times its current. A private copy of the P current stops the
* start-up device as soon as the P side carries about the leak.
XPSENSE sensed PBIAS VIN VIN sg13_hv_pmos w=4u l=4u               $ one P unit
XNSD sensed sensed GND GND sg13_hv_nmos w=2u l=4u                 $ one N unit as a diode, a few tens of fF
XNFAST startup sensed GND GND sg13_hv_nmos w=2u l=4u              $ one N unit, mirrors the P copy onto the start-up gate

* Charge NBIAS while it lags
* lag stays high while the P side leads NBIAS by more than four to one. XNBOOST then adds sixteen
* P units into NBIAS, so the core does not sag back once the start-up device stops.
XPLAG lag PBIAS VIN VIN sg13_hv_pmos w=4u l=4u                    $ one P unit
XNLAG lag NBIAS GND GND sg13_hv_nmos w=8u l=4u ng=4               $ four N units
XPBOOST boost PBIAS VIN VIN sg13_hv_pmos w=16u l=1u ng=16          $ sixteen P unit ratios on short fingers, to keep PBIAS light
XNBOOST boost lag NBIAS GND sg13_hv_nmos w=1u l=1u                $ switch, off in regulation

* start-up leak, 40 segments of 0.3u/10u in series, 8 to 28 nA over the corners; the length stays
* within the models' fitted range
XPLEAK1 leak1 GND VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 1 of 40
XPLEAK2 leak2 GND leak1 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 2 of 40
XPLEAK3 leak3 GND leak2 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 3 of 40
XPLEAK4 leak4 GND leak3 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 4 of 40
XPLEAK5 leak5 GND leak4 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 5 of 40
XPLEAK6 leak6 GND leak5 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 6 of 40
XPLEAK7 leak7 GND leak6 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 7 of 40
XPLEAK8 leak8 GND leak7 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 8 of 40
XPLEAK9 leak9 GND leak8 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 9 of 40
XPLEAK10 leak10 GND leak9 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 10 of 40
XPLEAK11 leak11 GND leak10 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 11 of 40
XPLEAK12 leak12 GND leak11 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 12 of 40
XPLEAK13 leak13 GND leak12 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 13 of 40
XPLEAK14 leak14 GND leak13 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 14 of 40
XPLEAK15 leak15 GND leak14 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 15 of 40
XPLEAK16 leak16 GND leak15 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 16 of 40
XPLEAK17 leak17 GND leak16 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 17 of 40
XPLEAK18 leak18 GND leak17 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 18 of 40
XPLEAK19 leak19 GND leak18 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 19 of 40
XPLEAK20 leak20 GND leak19 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 20 of 40
XPLEAK21 leak21 GND leak20 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 21 of 40
XPLEAK22 leak22 GND leak21 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 22 of 40
XPLEAK23 leak23 GND leak22 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 23 of 40
XPLEAK24 leak24 GND leak23 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 24 of 40
XPLEAK25 leak25 GND leak24 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 25 of 40
XPLEAK26 leak26 GND leak25 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 26 of 40
XPLEAK27 leak27 GND leak26 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 27 of 40
XPLEAK28 leak28 GND leak27 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 28 of 40
XPLEAK29 leak29 GND leak28 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 29 of 40
XPLEAK30 leak30 GND leak29 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 30 of 40
XPLEAK31 leak31 GND leak30 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 31 of 40
XPLEAK32 leak32 GND leak31 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 32 of 40
XPLEAK33 leak33 GND leak32 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 33 of 40
XPLEAK34 leak34 GND leak33 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 34 of 40
XPLEAK35 leak35 GND leak34 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 35 of 40
XPLEAK36 leak36 GND leak35 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 36 of 40
XPLEAK37 leak37 GND leak36 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 37 of 40
XPLEAK38 leak38 GND leak37 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 38 of 40
XPLEAK39 leak39 GND leak38 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 39 of 40
XPLEAK40 startup GND leak39 VIN sg13_hv_pmos w=0.3u l=10u ng=1   $ 40 of 40

* Re-arm the core while this one starts
* REARM is the start-up gate through two inverters, high while the gate is above about half of VIN,
* that is while the core carries less than its leak. The inverters keep the core's lanes off the
* start-up gate, which the leak charges with 8 nA at ss_cold: loaded directly with them, it took
* 19 us to start the core from the leak. Both inputs rest at a rail, so they draw nothing then.
XRI1P rearm_n startup VIN VIN sg13_hv_pmos w=0.5u l=2u   $ small input, a few fF on the start-up gate
XRI1N rearm_n startup GND GND sg13_hv_nmos w=0.5u l=2u   $ same
XRI2P REARM rearm_n VIN VIN sg13_hv_pmos w=2u l=1u       $ drives REARM's lanes in the core
XRI2N REARM rearm_n GND GND sg13_hv_nmos w=1u l=1u       $ same

.ends ldo_bias
