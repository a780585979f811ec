* ldo_buf: pass gate follower with drain clamp and hold-off

.subckt ldo_buf VIN GND IN OUT PBIAS REARM OPEN VOUT

* bias the follower
XSRC OUT PBIAS VIN VIN sg13_hv_pmos w=124u l=4u ng=31 $ 31 P units: 0.75 uA for the follower, 25 nA for the stack
XF drain IN OUT OUT sg13_lv_pmos w=110u l=0.3u ng=22 $ source-gate 0.32 V at ss_cold; 5 um fingers, the fitted range

* clamp the follower drain
* XS hangs the clamp gate one HV diode below OUT, which leaves the follower 0.12 to 0.17 V and the
* clamp gate above ground even at V1 = 0.79 V. Its body is on OUT, so it belongs in the follower's
* n-well. XCB keeps the clamp gate on V1 at 1 MHz; a larger one delays the stack's settling after
* PBIAS arrives past the hold-off's release.
XC GND cg drain drain sg13_hv_pmos w=40u l=0.4u ng=8 $ W/L 100: gate 0.06 V above ground at ss_cold, V1 = 0.79 V
XS cg cg OUT OUT sg13_hv_pmos w=1u l=2u $ clamp source-gate plus 5 Ut at 25 nA
XCB cg OUT cap_cmim w=8.165u l=8.165u $ 0.1 pF
XL drain cg OUT OUT sg13_hv_pmos w=0.3u l=6u $ a tenth of XS; sets the drain while the follower is off
XNS cg sinkgate GND GND sg13_hv_nmos w=4u l=4u ng=2 $ two N units, 25 nA

* limit the follower's gate-source voltage
XG GND IN OUT VIN sg13_hv_pmos w=1u l=0.5u $ off in regulation; pulls V1 after V2 when the stack is still settling

* mirror PBIAS into the stack sink
XPN sinkgate PBIAS VIN VIN sg13_hv_pmos w=2u l=4u $ half a P unit, 12.5 nA, for the current budget
XND sinkgate sinkgate GND GND sg13_hv_nmos w=2u l=4u $ one N unit

* hold V1, V2 and the follower's drain until the branch runs
* alive sits on XCA to VIN, so a step of VIN carries it along and re-arms nothing. REARM (the bias
* core starting) and OPEN (the branch's start-up latch open) pull it to ground, and two P units lift
* it once both have let go. Until then XPU holds V1 at VIN, XPV and XDH hold V2 one P diode under
* VIN, from where the kick brings it to the pass device's threshold in a few us, and XHD keeps the
* follower's drain at VIN, so that the thin-oxide follower has no voltage across it.
XAP alive PBIAS VIN VIN sg13_hv_pmos w=8u l=4u ng=2 $ two P units, 50 nA
XCA alive VIN cap_cmim w=8.165u l=8.165u $ 0.1 pF: release 3 to 6 us after the latch closes, while the branch's gates settle
XPU OUT alive VIN VIN sg13_hv_pmos w=6u l=0.5u $ holds V1 within 10 mV of VIN once VIN passes 0.8 V
XPV held alive VIN VIN sg13_hv_pmos w=4u l=1u $ switch; its source on VIN, so it lets go with XPU
XDH IN IN held VIN sg13_hv_pmos w=20u l=1u $ diode, wide: V2 about 0.5 V under VIN against the sink and the kick
XHD drain alive VIN VIN sg13_hv_pmos w=1u l=0.5u $ holds the follower's drain at VIN
XRALIVE alive REARM GND GND sg13_hv_nmos w=0.5u l=2u $ long, so that its turn-off stays slow enough for the simulator
XOALIVE alive OPEN GND GND sg13_hv_nmos w=0.5u l=2u $ same as XRALIVE

* limit the pass device's drive in dropout
* XAW lifts V2 once V1 is more than about one threshold under VOUT, so that the loop is not wound up
* when VIN comes back after a dip.
XAW IN OUT VOUT VIN sg13_hv_pmos w=10u l=1u $ off in regulation: VOUT minus V1 is at most 0.41 V, against 0.7 V at ss_cold

.ends ldo_buf
