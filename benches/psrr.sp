skoldo supply rejection bench
.include ../circuits/skoldo.spice

VSUP sup 0 dc {vdd} ac 1
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 dc 60u

XDUT vin vout vref 0 skoldo

* node sets on the nets between blocks, from the end of the start-up transient below
.param start_vout=0 start_fb=0 start_v2=0 start_v1=0 start_kick=0 start_nbias=0 start_pbias=0
.nodeset v(vout)={start_vout} v(xdut.fb)={start_fb} v(xdut.v2)={start_v2} v(xdut.xcore.v1)={start_v1}
+ v(xdut.xcore.kick)={start_kick} v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias}

* keepopinfo keeps the AC analysis's operating point as a plot, so the guard reads the point that
* the AC is taken at
.option keepopinfo

.control
* start-up transient
* The supply and the load ramp up in 10 us, as in the start-up bench, and settle for 290 us; the end
* gives the node sets of the AC analysis's operating point. The circuit has a second DC solution,
* with the start-up detector unlatched and V2 held at VIN, and where gmin stepping lands from fixed
* guesses changed with the corner and the drawn core (design notes, failures 20 and 44). uic starts
* the transient from the node sets, still zero here; reset drops the ramps and keeps the sample's
* mismatch.
let supply = @vsup[dc]
let load = @iload[dc]
alter @vsup[pwl] = [ 0 0 10u $&supply ]
alter @iload[pwl] = [ 0 0 10u $&load ]
tran 0.1u 300u uic
let n = length(time) - 1
let end_vout = v(vout)[n]
let end_fb = v(xdut.fb)[n]
let end_v2 = v(xdut.v2)[n]
let end_v1 = v(xdut.xcore.v1)[n]
let end_kick = v(xdut.xcore.kick)[n]
let end_nbias = v(xdut.nbias)[n]
let end_pbias = v(xdut.pbias)[n]
alterparam start_vout = $&end_vout
alterparam start_fb = $&end_fb
alterparam start_v2 = $&end_v2
alterparam start_v1 = $&end_v1
alterparam start_kick = $&end_kick
alterparam start_nbias = $&end_nbias
alterparam start_pbias = $&end_pbias
let share = end_fb/end_vout
set share = $&share
reset

* operating point and AC analysis
* ngspice's own reltol for the operating point: with the 1e-4 that the transients need, Newton's
* method failed at ss_cold and 1.5 V. The absolute tolerances are tightened to the nA-level
* branches, and longer iteration limits and gmin steps of 3 rather than 10 let gmin stepping converge.
* nodedamping scales down Newton steps of over 10 V: without it, gmin stepping from these node sets
* failed at ff_hot and at tt, 2.2 V, on the schematic.
option reltol=1e-3 abstol=1e-14 vntol=1e-7 itl1=500 itl2=500 gminfactor=3 nodedamping=1
ac dec 20 1k 10meg
set acplot = $curplot

* guard: refuse a point that is not regulating
* FB is held to the divider's share of VOUT at the end of the start-up transient, not to one half:
* the divider's own mismatch moves FB up to 1.9 mV off half of VOUT in the 30 samples at tt.
setplot previous
if abs(v(vout) - 1.2) > 0.1 or abs(v(xdut.fb) - $share*v(vout)) > 1m
  echo "psrr_db = 0"
  quit 1
end
let vout_op = v(vout)
let fb_err_mv = (v(xdut.fb) - v(vout)/2)*1000
let op_attempt = 1
print vout_op fb_err_mv op_attempt

* operating point of the nets between blocks, where the model biases its block benches
let op_vin = v(vin)
let op_vref = v(vref)
let op_fb = v(xdut.fb)
let op_v2 = v(xdut.v2)
let op_v1 = v(xdut.xcore.v1)
let op_kick = v(xdut.xcore.kick)
let op_nbias = v(xdut.nbias)
let op_pbias = v(xdut.pbias)
print op_vin op_vref op_fb op_v2 op_v1 op_kick op_nbias op_pbias
setplot $acplot

let rejection = -vdb(vout)

* rejection curve for the model's records, in the run folder
set wr_singlescale wr_vecnames
wrdata psrr_curve.txt rejection

meas ac psrr_db find rejection at=1meg
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_10k_db find rejection at=10k

* pass gate's error against VIN at 1 MHz, split into V2 against VIN and V1 against V2
let err_v2 = mag(v(vin) - v(xdut.v2))/mag(v(vin))*100
let err_v1 = mag(v(xdut.v2) - v(xdut.xcore.v1))/mag(v(vin))*100
let err_gate = mag(v(vin) - v(xdut.xcore.v1))/mag(v(vin))*100
meas ac gate_err_v2_pct find err_v2 at=1meg
meas ac gate_err_v1_pct find err_v1 at=1meg
meas ac gate_err_pct find err_gate at=1meg
.endc
.end
