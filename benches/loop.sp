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

* the output regulating and the start-up latches in their running state: the operating point has a
* second solution with the branch's start-up detector unlatched and V2 held at VIN, which the real
* start-up leaves behind
.nodeset v(vout)=1.2 v(fb)=0.6 v(xcore.xcb.sense)={vdd} v(xcore.open)=0 v(xcore.xcb.run)={vdd}

XCORE vin vout vref fb 0 nbias pbias v2 v2buf rearm ldo_core
XBIAS vin 0 nbias pbias rearm ldo_bias
XDIV vout fb 0 ldo_divider
XCOUT vout 0 ldo_cout
VZ v2buf v2 dc 0 ac 1
IZ 0 v2 dc 0 ac 0

* A pin of 100 Mohm to 1.2 V guides gmin stepping to the regulating state: without it, or with
* 10 Mohm, gmin stepping failed at some corner and load. Its 10 nS is a 3000th of the output's
* admittance at the lowest unity-gain crossing (250 pF at 20 kHz, 31 uS), and it carries under
* 30 pA at the operating point, against a load of 1 uA or more; the fourth attempt's 10 Mohm is
* still a 300th of that admittance.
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
* the corner, the load and any change of the drawn core (design notes, failure 44), so the bench
* does not rely on one. Each attempt is the pair of AC analyses itself, and the guard reads each
* one's own operating point. It refuses an operating point that is not the regulating one rather
* than measure around it: the divider's DC ratio is one half within microvolts, and the transient
* fallback's ends that were seen left FB 60 mV off it.
define at_regulation(vo, fbv) abs(vo - 1.2) < 0.1 and abs(fbv - vo/2) < 1m
set gminfactors = ( 3 2 1.5 3 1.2 )
set pins = ( 100meg 100meg 100meg 10meg 100meg )

foreach load 1u 3u 10u 30u 60u
  alter ILOAD dc = $load
  set accepted = 0
  foreach attempt 1 2 3 4 5
    option gminfactor=$gminfactors[$attempt]
    alter RPIN resistance = $pins[$attempt]

    * voltage injection
    alter VZ acmag = 1
    alter IZ acmag = 0
    ac dec 40 10 100meg
    set vplot = $curplot
    setplot previous
    set vok = 0
    if at_regulation(v(vout), v(fb))
      set vok = 1
    end
    setplot $vplot

    * current injection, at the same operating point
    if $vok = 1
      alter VZ acmag = 0
      alter IZ acmag = 1
      ac dec 40 10 100meg
      set iplot = $curplot
      setplot previous
      if at_regulation(v(vout), v(fb))
        set accepted = 1
      end
      setplot $iplot
    end
    if $accepted = 1
      break
    end
  end
  if $accepted = 0
    echo "operating point lost at $load"
    quit 1
  end
  echo "load $load, operating point attempt $attempt"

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
