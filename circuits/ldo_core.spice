* ldo_core: the regulator core that is drawn: error amplifier, current buffer, follower buffer,
* feed-forward transconductance and pass device.
* V2 leaves the core as two pins, the amplifier side (V2) and the buffer's input (V2BUF), which the
* level above joins; the loop bench breaks the loop between them, where all three loops pass.
* kick is the amplifier's start-up detector output, which sets the buffer branch's pull-down.
.include ldo_ea.spice
.include ldo_cbuf.spice
.include ldo_buf.spice
.include ldo_ff.spice
.include ldo_pass.spice

.subckt ldo_core VIN VOUT VREF FB GND NBIAS PBIAS V2 V2BUF
XEA VIN GND FB VREF V2 NBIAS kick ldo_ea
XCB VIN GND VOUT V2 NBIAS PBIAS kick ldo_cbuf
XBUF VIN GND V2BUF v1 PBIAS ldo_buf
XFF VOUT GND v1 NBIAS ldo_ff
XPASS VIN v1 VOUT ldo_pass

XCPB PBIAS VIN cap_cmim w=36.5u l=36.5u   $ 2 pF bypass, so every supply-side source rides on VIN at 1 MHz

* wire loads: estimates for the drawn core's long nets, to be replaced by extraction
CW2 V2 GND 10f      $ estimate: V2, between the amplifier, the branch and the follower's gate
CW1 v1 GND 45f      $ estimate: V1, 20 fF along the pass device's gate fingers and 25 fF of the follower's n-well, which the models leave out
CWOUT VOUT GND 50f  $ estimate: VOUT, from the pass device to the capacitor array's edge
CWPB PBIAS GND 20f  $ estimate: PBIAS, across the core to every P source
.ends ldo_core
