skoldo supply rejection bench
.include ../circuits/skoldo.spice

VSUP sup 0 dc {vdd} ac 1
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 dc 60u

XDUT vin vout vref 0 skoldo

* The core's inner nets are named as on its schematic in both views (make extract writes the
* extracted core's block nets so).
* the output regulating and the start-up latches in their running state: the operating point has a
* second solution with the branch's start-up detector unlatched and V2 held at VIN, which the real
* start-up leaves behind
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(xdut.xcore.xcb.sense)={vdd} v(xdut.xcore.open)=0 v(xdut.xcore.xcb.run)={vdd}

* A pin of 100 Mohm to 1.2 V guides gmin stepping to the regulating state: without it, or with
* 10 Mohm, gmin stepping failed at some corner and load (loop bench). Its 10 nS is a 150,000th of
* the output capacitor's admittance at 1 MHz and a 300th of it at 1 kHz, the sweep's lowest
* frequency, and it carries under 30 pA at the operating point, against the load's 60 uA; the
* fourth attempt's 10 Mohm is a 15,000th of it at 1 MHz.
RPIN vout vpin 100meg
VPIN vpin 0 1.2

* ngspice's own reltol for the operating points: with the 1e-4 that the transients need, Newton's
* method failed at ss_cold and 1.5 V. The absolute tolerances are tightened to the nA-level
* branches, and longer iteration limits and gmin steps of 3 rather than 10 let gmin stepping
* converge. Where it failed, ngspice fell back to a 10 us transient, whose end is no operating point
* (VOUT below ground with the load's current). keepopinfo keeps each AC analysis's own operating
* point as a plot, so the guard reads the point that the AC is taken at.
.option reltol=1e-3 abstol=1e-14 vntol=1e-7 itl1=500 itl2=500 gminfactor=3 keepopinfo

.control
* Operating points are tried in this order until the guard accepts one: gmin steps of 3, 2 and 1.5
* with the 100 Mohm pin, 3 with 10 Mohm, 1.2 with 100 Mohm. Which of them converges changes with
* the corner and with any change of the drawn core (design notes, failure 44), so the bench does not
* rely on one. Each attempt is the AC analysis itself, and the guard reads its own operating point.
* The guard refuses an operating point that is not the regulating one rather than measure around
* it: the divider's DC ratio is one half within microvolts, and the transient fallback's ends that
* were seen left FB 60 mV off it.
set gminfactors = ( 3 2 1.5 3 1.2 )
set pins = ( 100meg 100meg 100meg 10meg 100meg )
set accepted = 0
foreach attempt 1 2 3 4 5
  option gminfactor=$gminfactors[$attempt]
  alter RPIN resistance = $pins[$attempt]
  ac dec 20 1k 10meg
  set acplot = $curplot
  setplot previous
  if abs(v(vout) - 1.2) < 0.1 and abs(v(xdut.fb) - v(vout)/2) < 1m
    set accepted = 1
    let vout_op = v(vout)
    let fb_err_mv = (v(xdut.fb) - v(vout)/2)*1000
    let op_attempt = $attempt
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
  end
  setplot $acplot
  if $accepted = 1
    break
  end
end
if $accepted = 0
  echo "psrr_db = 0"
  quit 1
end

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
