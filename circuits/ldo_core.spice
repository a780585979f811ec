* ldo_core: the regulator core that is drawn: error amplifier, current buffer, follower buffer,
* feed-forward transconductance and pass device.
* V2 leaves the core as two pins, the amplifier side (V2) and the buffer's input (V2BUF), which the
* level above joins; the loop bench breaks the loop between them, where all three loops pass.
* kick is the amplifier's start-up detector output, which sets the buffer branch's pull-down.
* REARM is high while the bias core starts; it and open (the branch's start-up latch open) re-arm
* the buffer's holds.
.include ldo_ea.spice
.include ldo_cbuf.spice
.include ldo_buf.spice
.include ldo_ff.spice
.include ldo_pass.spice

.subckt ldo_core VIN VOUT VREF FB GND NBIAS PBIAS V2 V2BUF REARM
XEA VIN GND FB VREF V2 NBIAS kick v1 VOUT ldo_ea
XCB VIN GND VOUT V2 NBIAS PBIAS kick REARM open ldo_cbuf
XBUF VIN GND V2BUF v1 PBIAS REARM open VOUT ldo_buf
XFF VOUT GND v1 NBIAS ldo_ff
XPASS VIN v1 VOUT ldo_pass

XCPB PBIAS VIN cap_cmim w=36.5u l=36.5u   $ 2 pF bypass, so every supply-side source rides on VIN at 1 MHz

.ends ldo_core
