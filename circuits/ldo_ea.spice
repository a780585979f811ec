* ldo_ea: error amplifier with an HV NMOS pair and a PMOS mirror to VIN

.subckt ldo_ea VIN GND INP INN OUT NBIAS KICK

* Filter the tail bias
* The tail and the detector's reference both hang from tail_gate, so the bias core's start-up
* overshoot reaches neither of them.
Xtail_res NBIAS tail_gate GND rhigh w=0.5u l=231.6u   $ one 750 kohm divider segment; longer filters delayed start-up at 1.5 V
Xtail_cap tail_gate GND cap_cmim w=25.8u l=25.8u      $ 1 pF, corner near 200 kHz

* Sink the tail current
Xtail tail tail_gate GND GND sg13_hv_nmos w=2.65u l=4u  $ N unit length, width trimmed for 33 nA at tt with the tail near 0.14 V

* Compare FB with VREF
* The pair is 40u/5u and not 40u/1u. At 1 um its drain-induced threshold shift gave 3 nS at OUT,
* while the longer device's lower threshold still holds the tail near 82 mV at ss_cold.
Xinp1 mirror INP tail GND sg13_hv_nmos w=10u l=5u ng=2  $ quarter of the INP device; four instances for a common-centroid layout
Xinp2 mirror INP tail GND sg13_hv_nmos w=10u l=5u ng=2  $ second quarter of the INP device
Xinp3 mirror INP tail GND sg13_hv_nmos w=10u l=5u ng=2  $ third quarter of the INP device
Xinp4 mirror INP tail GND sg13_hv_nmos w=10u l=5u ng=2  $ last quarter of the INP device
Xinn1 OUT INN tail GND sg13_hv_nmos w=10u l=5u ng=2     $ same as Xinp1; two fingers around one shared drain keep OUT's junction small
Xinn2 OUT INN tail GND sg13_hv_nmos w=10u l=5u ng=2     $ second quarter of the INN device
Xinn3 OUT INN tail GND sg13_hv_nmos w=10u l=5u ng=2     $ third quarter of the INN device
Xinn4 OUT INN tail GND sg13_hv_nmos w=10u l=5u ng=2     $ last quarter of the INN device

* Mirror the INP side onto OUT
* Each side is two 1u/10u devices in series, a 1u/20u device within the kit's fitted lengths.
* The mirror's 40 um2 of gate puts its pole near 190 kHz.
Xdiode1 mirror mirror diode_1 VIN sg13_hv_pmos w=1u l=10u    $ moderate inversion at 1/20; a 1u/40u mirror matched better but moved its pole toward the main crossover
Xdiode2 diode_1 mirror VIN VIN sg13_hv_pmos w=1u l=10u       $ second segment of the diode
Xsource1 OUT mirror source_1 VIN sg13_hv_pmos w=1u l=10u     $ same as the diode; 20 um of length keeps it near 0.02 nS at OUT
Xsource2 source_1 mirror VIN VIN sg13_hv_pmos w=1u l=10u     $ second segment of the source

* Tie OUT to VIN
XC2 OUT VIN cap_cmim w=36.5u l=36.5u  $ 2 pF; the bottom plate is on VIN, so its substrate capacitance stays off OUT

* Detect start-up on FB
* KICK's node takes half a P unit less what the FB device of a small pair sinks, into the diode
* that the buffer branch mirrors onto x. The FB device has 32 times the VREF device's W/L and takes
* half of the pair's one unit, so the kick ends with FB 0.07 to 0.1 V under VREF over the corners.
* VOUT then coasts the rest of the way on the pair's tail, and the output limiter below bounds what
* the kick's lag adds (design notes, failure 42 and the restarts). In regulation the FB device
* takes nearly all of the tail and KICK rests at ground.
Xkick_n kick_p tail_gate GND GND sg13_hv_nmos w=1u l=4u    $ half an N unit from the filtered bias, so the bias core's start-up overshoot stays out of the kick
Xkick_pd kick_p kick_p VIN VIN sg13_hv_pmos w=4u l=4u      $ local P diode, so no PBIAS port is needed
Xkick_src KICK kick_p VIN VIN sg13_hv_pmos w=4u l=4u       $ half a unit into KICK's node
Xkick_tail ktail tail_gate GND GND sg13_hv_nmos w=2u l=4u  $ one N unit, twice the kick source
Xkick_det KICK INP ktail GND sg13_hv_nmos w=32u l=0.5u ng=8  $ W/L 64, wide for the pair's tail headroom at ss_cold
Xkick_ref kdrain INN ktail GND sg13_hv_nmos w=1u l=0.5u   $ W/L ratio to the FB device sets where the kick ends
Xkick_cas VIN kick_p kdrain GND sg13_hv_nmos w=2u l=1u     $ keeps the VREF device's drain a volt under VIN, which cuts its drain-induced threshold shift
Xkick_dio KICK KICK GND GND sg13_hv_nmos w=0.5u l=0.5u   $ diode at XKT's length on a small area, so KICK's node moves fast


* Limit the output
* A pair of its own on half an N unit: its FB device has four units against the VREF device's five,
* and takes more than trip's quarter unit, half its tail, once FB is 17 to 22 mV above VREF (VOUT
* 1.234 to 1.245 V over the corners). trip then switches 32 half units into OUT, which turns the
* pass device down whatever else pulls on OUT; lifting V1 instead did not work, because the
* follower holds V1. In regulation trip rests at VIN and nothing flows in limit. The kick's tail
* gave up the half unit, so the two pairs draw what the kick alone drew.
Xtrip_tail ttail tail_gate GND GND sg13_hv_nmos w=1u l=4u   $ half an N unit
Xtrip_det trip INP ttail GND sg13_hv_nmos w=8u l=4u ng=4    $ four units of 2u/4u: the offset is n Ut ln 1.5 and the rest systematic
Xtrip_ref VIN INN ttail GND sg13_hv_nmos w=12u l=4u ng=6    $ six units of the same, large for matching
Xtrip_src trip kick_p VIN VIN sg13_hv_pmos w=2u l=4u        $ a quarter P unit at the diode's length, half the tail
Xlim_src limit kick_p VIN VIN sg13_hv_pmos w=16u l=1u       $ 32 half units, 0.4 uA, over any source-sink difference of the branch
Xlim_sw OUT trip limit VIN sg13_hv_pmos w=1u l=1u           $ small gate, so trip moves fast; 1 um for the simulator

.ends ldo_ea
