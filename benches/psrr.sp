skoldo supply rejection bench
.include ../circuits/skoldo.spice

VSUP sup 0 dc {vdd} ac 1
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 dc 60u

XDUT vin vout vref 0 skoldo

* The core runs extracted and flat, where the branch's net x is xcore.xcb_x; signoff renames
* inner nets only of a cell that the deck itself instantiates, so the core's are named so here.
* start-up latches in their running state: the operating point has a second solution with the
* branch's start-up detector unlatched and V2 held at VIN, which the real start-up leaves behind
.nodeset v(xdut.xcore.xcb_sense)={vdd} v(xdut.xcore.xcb_startup)=0 v(xdut.xcore.xcb_run)={vdd}

* a pin to 1.2 V guides the operating point (see the control section)
RPIN vout vpin 1
VPIN vpin 0 1.2

* ngspice's own reltol for the operating points: with the 1e-4 that the transients need, Newton's
* method failed at ss_cold and 1.5 V. The absolute tolerances are tightened to the nA-level
* branches: with the defaults, the extracted core's operating point at 2.2 V failed, or ended in a
* state with VOUT near -1 V.
.option reltol=1e-3 abstol=1e-14 vntol=1e-7

.control
* Each operating point starts from the last one. Found from scratch on the extracted core, it
* failed at 2.2 V or landed in a false state with VOUT far from 1.2 V, which the real start-up never
* reaches. So the output is pinned to 1.2 V through 1 ohm first, then let go to a pin of 1 Tohm or
* more, far above every impedance that the bench reads; where that lands away from 1.2 V, the next
* larger pin is tried from the pinned state again. The AC analysis starts from the last one.
foreach r 1e12 2e12 5e12
  alter RPIN resistance = 1
  op
  alter RPIN resistance = $r
  op
  let pin_ohm = $r
  if abs(v(vout) - 1.2) < 0.1
    break
  end
end
print pin_ohm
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
