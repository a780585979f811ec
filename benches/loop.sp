skoldo loop gain bench
.include ../circuits/skoldo.spice

* The loop is broken at V2 by double injection: a voltage in series between the amplifier side and
* the buffer's input, then a current into the amplifier side, in two AC runs at the same load.
VSUP sup 0 dc {vdd}
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
.param load=1u
ILOAD vout 0 dc {load}

XCORE vin vout vref fb 0 nbias pbias v2 v2buf rearm ldo_core
XBIAS vin 0 nbias pbias rearm ldo_bias
XDIV vout fb 0 ldo_divider
XCOUT vout 0 ldo_cout
VZ v2buf v2 dc 0 ac 1
IZ 0 v2 dc 0 ac 0

* node sets on the nets between blocks, from the end of the start-up transient below
.param start_vout=0 start_fb=0 start_v2=0 start_v1=0 start_kick=0 start_nbias=0 start_pbias=0
.nodeset v(vout)={start_vout} v(fb)={start_fb} v(v2)={start_v2} v(v2buf)={start_v2} v(xcore.v1)={start_v1}
+ v(xcore.kick)={start_kick} v(nbias)={start_nbias} v(pbias)={start_pbias}

* the same nets at zero when the start-up transient begins
* With uic, ngspice starts a transient from the node sets as well, which after the first load hold
* the previous load's operating point; the transient then stopped on 'timestep too small' at 1 ns.
.ic v(vout)=0 v(fb)=0 v(v2)=0 v(v2buf)=0 v(xcore.v1)=0 v(xcore.kick)=0 v(nbias)=0 v(pbias)=0

* keepopinfo keeps each AC analysis's operating point as a plot, so the guard reads the point that
* the AC is taken at
.option keepopinfo

.control
* guard: refuse a point that is not regulating
* FB is held to the divider's share of VOUT at the end of the start-up transient, not to one half:
* the divider's own mismatch moves FB up to 1.9 mV off half of VOUT in the 30 samples at tt.
define at_regulation(vo, fbv, ratio) abs(vo - 1.2) < 0.1 and abs(fbv - ratio*vo) < 1m

* start-up transient, then each load in turn
* The supply and the load ramp up in 10 us, as in the start-up bench; the load then steps through
* 3, 10, 30 and 60 uA with 5 us edges, 60 us each. The end of each plateau gives the node sets of
* that load's operating point. The circuit has a second DC solution, with the start-up detector
* unlatched and V2 held at VIN, and where gmin stepping lands from fixed guesses changed with the
* corner, the load and the drawn core (design notes, failures 20 and 44). One transient with steps
* takes a third of the time of a start-up for each load.
option reltol=1e-4 abstol=1e-12 vntol=1e-6
let supply = @vsup[dc]
alter @vsup[pwl] = [ 0 0 10u $&supply ]
alter @iload[pwl] = [ 0 0 10u 1u 150u 1u 155u 3u 215u 3u 220u 10u 280u 10u 285u 30u 345u 30u 350u 60u 410u 60u ]
tran 0.1u 410u uic
set ends = ( 150u 215u 280u 345u 409u )
set loads = ( 1u 3u 10u 30u 60u )
* each plateau's end, kept in lists: the transient's plot is gone after the first reset
set list_vout = ( )
set list_fb = ( )
set list_v2 = ( )
set list_v1 = ( )
set list_kick = ( )
set list_nbias = ( )
set list_pbias = ( )
foreach index 1 2 3 4 5
  meas tran end_vout find v(vout) at=$ends[$index]
  meas tran end_fb find v(fb) at=$ends[$index]
  meas tran end_v2 find v(v2) at=$ends[$index]
  meas tran end_v1 find v(xcore.v1) at=$ends[$index]
  meas tran end_kick find v(xcore.kick) at=$ends[$index]
  meas tran end_nbias find v(nbias) at=$ends[$index]
  meas tran end_pbias find v(pbias) at=$ends[$index]
  set list_vout = ( $list_vout $&end_vout )
  set list_fb = ( $list_fb $&end_fb )
  set list_v2 = ( $list_v2 $&end_v2 )
  set list_v1 = ( $list_v1 $&end_v1 )
  set list_kick = ( $list_kick $&end_kick )
  set list_nbias = ( $list_nbias $&end_nbias )
  set list_pbias = ( $list_pbias $&end_pbias )
end

foreach index 1 2 3 4 5
  set load = $loads[$index]
  alterparam load = $load
  alterparam start_vout = $list_vout[$index]
  alterparam start_fb = $list_fb[$index]
  alterparam start_v2 = $list_v2[$index]
  alterparam start_v1 = $list_v1[$index]
  alterparam start_kick = $list_kick[$index]
  alterparam start_nbias = $list_nbias[$index]
  alterparam start_pbias = $list_pbias[$index]
  let share = $list_fb[$index]/$list_vout[$index]
  set share = $&share
  reset

  * ngspice's own reltol for the operating point: with the 1e-4 that the transients need,
  * Newton's method failed at ss_cold and 1.5 V. The absolute tolerances are tightened to the
  * nA-level branches, and longer iteration limits and gmin steps of 3 rather than 10 let gmin
  * stepping converge. nodedamping scales down Newton steps of over 10 V: without it, gmin stepping
  * from these node sets failed at ff_hot and at tt, 2.2 V, on the schematic.
  option reltol=1e-3 abstol=1e-14 vntol=1e-7 itl1=500 itl2=500 gminfactor=3 nodedamping=1

  * voltage injection
  alter VZ acmag = 1
  alter IZ acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  setplot previous
  if at_regulation(v(vout), v(fb), $share)
    setplot $vplot
  else
    echo "operating point lost at $load"
    quit 1
  end

  * current injection, from the same node sets
  alter VZ acmag = 0
  alter IZ acmag = 1
  ac dec 40 10 100meg
  set iplot = $curplot
  setplot previous
  if at_regulation(v(vout), v(fb), $share)
    setplot $iplot
  else
    echo "operating point lost at $load"
    quit 1
  end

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
