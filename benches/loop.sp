skoldo loop gain bench
.include ../circuits/skoldo.spice

* The loop is broken at V2 by double injection: a voltage in series between the amplifier side and
* the buffer's input, then a current into the amplifier side, in two AC runs at the same load.
VSUP sup 0 dc {vdd}
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 dc 1u

* start-up latches in their running state: the operating point has a second solution with the
* branch's start-up detector unlatched and V2 held at VIN, which the real start-up leaves behind
.nodeset v(xcore.xcb.sense)={vdd} v(xcore.xcb.startup)=0 v(xcore.xcb.run)={vdd}

* a pin to 1.2 V guides the operating point (see the control section)
RPIN vout vpin 1
VPIN vpin 0 1.2

XCORE vin vout vref fb 0 nbias pbias v2 v2buf ldo_core
XBIAS vin 0 nbias pbias ldo_bias
XDIV vout fb 0 ldo_divider
XCOUT vout 0 ldo_cout
VZ v2buf v2 dc 0 ac 1
IZ 0 v2 dc 0 ac 0

* ngspice's own reltol for the operating points: with the 1e-4 that the transients need, Newton's
* method failed at ss_cold and 1.5 V. The absolute tolerances are tightened to the nA-level
* branches: with the defaults, the extracted core's operating point at 2.2 V failed, or ended in a
* state with VOUT near -1 V.
.option reltol=1e-3 abstol=1e-14 vntol=1e-7

.control
* Each operating point starts from the last one. Found from scratch on the extracted core, it
* failed at 2.2 V or landed in a false state with VOUT far from 1.2 V, which the real start-up never
* reaches. So at each load the output is pinned to 1.2 V through 1 ohm first, then let go to a pin
* of 1 Tohm or more, far above every impedance that the bench reads; where that lands away from
* 1.2 V, the next larger pin is tried from the pinned state again. Both AC analyses start from it.
foreach load 1u 3u 10u 30u 60u
  alter ILOAD dc = $load
  foreach r 1e12 2e12 5e12
    alter RPIN resistance = 1
    op
    alter RPIN resistance = $r
    op
    if abs(v(vout) - 1.2) < 0.1
      break
    end
  end
  * refuse a wrong operating point rather than measure around it
  if abs(v(vout) - 1.2) > 0.1
    echo "operating point lost at $load"
    quit 1
  end

  * voltage injection
  alter VZ acmag = 1
  alter IZ acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot

  * current injection
  alter VZ acmag = 0
  alter IZ acmag = 1
  ac dec 40 10 100meg

  * return ratio from the two injections
  let tv = -{$vplot}.v(v2)/{$vplot}.v(v2buf)
  let ti = (1 + i(VZ))/(-i(VZ))
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain)*180/pi

  * margin at the first and the last unity-gain crossing
  * A failed measure keeps its old value, so each starts from a value that no crossing gives,
  * and a load without a crossing ends the run.
  let fc_first = -1
  let fc_last = -1
  meas ac fc_first when gain_db=0 fall=1
  meas ac fc_last when gain_db=0 fall=last
  if fc_first < 0 or fc_last < 0
    echo "no unity-gain crossing at $load"
    quit 1
  end
  meas ac ph_first find phase_deg at=fc_first
  meas ac ph_last find phase_deg at=fc_last
  let pm_deg = 180 + ph_first
  if ph_last < ph_first
    let pm_deg = 180 + ph_last
  end
  echo "load $load"
  print fc_first pm_deg
end
.endc
.end
