skoldo supply rejection bench
.include ../circuits/skoldo.spice

VSUP sup 0 dc {vdd} ac 1
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 dc 60u

XDUT vin vout vref 0 skoldo

* start-up latches in their running state: the operating point has a second solution with the
* branch's start-up detector unlatched and V2 held at VIN, which the real start-up leaves behind
.nodeset v(xdut.xcore.xcb.sense)={vdd} v(xdut.xcore.xcb.startup)=0 v(xdut.xcore.xcb.run)={vdd}

* the output is pinned near 1.2 V for the first operating point, then let go in steps
RPIN vout vpin 1
VPIN vpin 0 1.2

* ngspice's own reltol for the operating points: with the 1e-4 that the transients need, Newton's
* method failed at ss_cold and 1.5 V
.option reltol=1e-3

.control
* Each operating point starts from the last one. Found from scratch, it sometimes settled with the
* pass device off and Mf feeding the load from below ground, a state the real start-up never reaches.
op
foreach r 1k 1meg 1g 1t 1e15
  alter RPIN resistance = $r
  op
end
let vout_op = v(vout)
print vout_op

* refuse a wrong operating point rather than measure around it
if abs(vout_op - 1.2) > 0.1
  echo "psrr_db = 0"
  quit 1
end

ac dec 20 1k 10meg
let rejection = -vdb(vout)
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
