* ldo_ea: error amplifier with an HV NMOS pair and a PMOS mirror to VIN

.subckt ldo_ea VIN GND INP INN OUT NBIAS KICK GATE VOUT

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
* A pair of its own on two N units: its FB device has half the VREF device's width, and the VREF
* side's current, mirrored onto trip, pulls trip up against the FB device, so trip falls once FB
* is 24 to 35 mV above VREF (VOUT 1.248 to 1.269 V over the corners), clear of the loop's own error
* under mismatch (about 5 mV sigma at FB at tt). trip drives only a stage whose 0.1 uA sink bounds
* its current while trip hovers, and the NMOS clamp holds trip about one threshold under VIN while
* the limiter is on, so that trip has little way to go back. While tripb is low the limiter pushes
* into OUT the lesser of 0.17 uA and a sixtieth of the pass device's current, read by a copy of it
* on GATE, and sinks 2.1 to 3.2 uA from VOUT. The push fades as the pass device turns down toward
* the load, so the limiter turns it down but not off, and the loop is ready for the next step.
* In regulation trip rests at VIN, tripn at GND and tripb at VIN: nothing flows.
Xtrip_tail ttail tail_gate GND GND sg13_hv_nmos w=4u l=4u   $ two N units, for how fast trip moves
Xtrip_det trip INP ttail GND sg13_hv_nmos w=6u l=4u ng=2    $ half the VREF device: the trip point is n Ut ln 2 and more
Xtrip_ref tref INN ttail GND sg13_hv_nmos w=12u l=4u ng=2   $ large for matching
Xtrip_pd tref tref VIN VIN sg13_hv_pmos w=2u l=4u           $ diode of the VREF side
Xtrip_src trip tref VIN VIN sg13_hv_pmos w=2u l=4u          $ its mirror onto trip, so trip moves with the whole tail either way
Xtrip_clamp VIN VIN trip GND sg13_hv_nmos w=0.5u l=10u      $ long and off until trip is below the stage's switching point, by its body effect
Xstage_p tripn trip VIN VIN sg13_hv_pmos w=2u l=4u          $ switches once trip is about one threshold under VIN; at 2u/2u it stopped the simulator in some samples
Xstage_n tripn NBIAS GND GND sg13_hv_nmos w=8u l=4u ng=2    $ four N units, 0.1 uA
Xinv_p tripb tripn VIN VIN sg13_hv_pmos w=2u l=2u           $ inverter, switching with tripn well above mid-rail
Xinv_n tripb tripn GND GND sg13_hv_nmos w=0.5u l=8u         $ weak, so tripn has little way to fall before the limiter lets go
Xlim_src limtop kick_p VIN VIN sg13_hv_pmos w=8u l=1u       $ the push's ceiling, 16 half units: more fought a step that came while the limiter was on
Xlim_copy limit GATE limtop VIN sg13_hv_pmos w=5u l=0.4u    $ half a finger of the pass device
Xlim_sw OUT tripb limit VIN sg13_hv_pmos w=1u l=1u          $ switch; 1 um for the simulator
Xlim_dis GND tripb VOUT VOUT sg13_hv_pmos w=1u l=2u         $ sink from VOUT, its body on VOUT
.ends ldo_ea
