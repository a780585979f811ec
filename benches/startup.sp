skoldo start-up bench
.include ../circuits/skoldo.spice

* supply from 0 (held=0) or already at {vdd} (held=1); the reference is present from the start
VSUP sup 0 pwl(0 {held*vdd} 10u {vdd})
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 pwl(0 0 10u 1u)

XDUT vin vout vref 0 skoldo

* bias core in its zero-current state at time zero
* In the ramp case the whole circuit starts at 0 V anyway. In the held case the supply is already up,
* so a start-up device that never conducts can't hide behind the ramp's capacitive kick.
.param held=0
.ic v(xdut.nbias)=0 v(xdut.pbias)={held*vdd} v(xdut.xbias.cascode)={held*vdd} v(xdut.xbias.mirror)={held*vdd}
+ v(xdut.xbias.degen)=0 v(xdut.xbias.startup)=0

* the rest of the held case starts from the operating point with the bias core at zero; these node
* sets guide it there (the output off and its gate drive at VIN), where gmin stepping alone failed
* at tt and 2.2 V, and they are the ramp case's own operating point with VIN at zero. The output
* limiter's nodes are set to its off state with no bias, as a converged run found them; without
* them the held case's operating point failed at tt, 2.2 V and at some crossings at 2.2 V.
.nodeset v(vout)=0 v(xdut.xcore.v1)={held*vdd} v(xdut.v2)={held*vdd} v(xdut.xcore.xbuf.alive)=0
.nodeset v(xdut.xcore.xea.trip)={held*vdd} v(xdut.xcore.xea.tripn)=0 v(xdut.xcore.xea.tripb)={held*vdd}
.nodeset v(xdut.xcore.xea.tref)={held*(vdd-0.25)} v(xdut.xcore.xea.ttail)=0
+ v(xdut.xcore.xea.limtop)={held*vdd} v(xdut.xcore.xea.limit)={held*(vdd-0.74)}

* replica of the core resistor, to read the reference current from the voltage across it
IREP 0 rep 25n
XREP rep 0 0 rhigh w=0.5u l=39.85u b=17

.control
* ramp from zero; steps of at most 0.05 us, since at 0.1 us the held case stopped the simulator
* at a crossing (ss, 0 C, bcs passives, 2.2 V)
tran 0.05u 300u
meas tran vfinal find v(vout) at=300u
meas tran vat find v(vout) at=60u
meas tran peak_v max v(vout)
let error_pct = abs(vat - vfinal)/vfinal*100
print error_pct

* The core's inner nets are named as on its schematic in both views (make extract writes the
* extracted core's block nets so).
* time at which each large branch gate last enters 10 mV of its final value
meas tran ngate_end find v(xdut.xcore.xcb.ngate) at=300u
meas tran pgate_end find v(xdut.xcore.xcb.pgate) at=300u
let ngate_dev = abs(v(xdut.xcore.xcb.ngate) - ngate_end)
let pgate_dev = abs(v(xdut.xcore.xcb.pgate) - pgate_end)
meas tran ngate_in when ngate_dev=0.01 cross=last
meas tran pgate_in when pgate_dev=0.01 cross=last
let ngate_arrival_us = ngate_in*1e6
let pgate_arrival_us = pgate_in*1e6
print ngate_arrival_us pgate_arrival_us
meas tran vdegen find v(xdut.xbias.degen) at=60u
meas tran vrep find v(rep) at=60u
let bias_na = vdegen/vrep*25
print bias_na

* ramp waveform for the datasheet's curves, in the run folder
set wr_singlescale wr_vecnames
wrdata startup_ramp.txt v(vin) v(vout)

* supply already up, bias core held at zero
alterparam held=1
reset
* Its operating point is found only by ngspice's transient fallback; that runs here at 50 ns steps, as
* the transient itself does, since at its default of 100 ns it failed at tt, 1.5 V with the core's
* REARM pin on ground (the planted fault). On the regulator as built either step gives the same held
* start-up within 0.002 % at 60 us.
optran 1 1 1 50n 10u 0
tran 0.05u 300u
meas tran vfinal_held find v(vout) at=300u
meas tran vat_held find v(vout) at=60u
meas tran held_peak_v max v(vout)
let held_error_pct = abs(vat_held - vfinal_held)/vfinal_held*100
print held_error_pct
meas tran vdegen_held find v(xdut.xbias.degen) at=60u
meas tran vrep_held find v(rep) at=60u
let bias_na = vdegen_held/vrep_held*25
print bias_na
.endc
.end
