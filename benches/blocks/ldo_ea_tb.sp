ldo_ea testbench

* Select the corner
* Change these five lines for another corner: ss_cold is mos_ss, res_wcs, cap_wcs, 0 C and 1.5 V,
* ff_hot is mos_ff, res_bcs, cap_bcs, 70 C and 2.2 V. For mismatch use mos_tt_mismatch and a fixed
* .option seed.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vin=1.8

.include ../../circuits/ldo_ea.spice

* supply and bias
* The PWL only drives the start-up ramp, every other analysis uses the DC value. The bias source is
* ideal and outside Vmeasure, so iq is the block's own current.
Vvin vin 0 DC {vin} PWL(0 0 10u 2.2)
Vmeasure vin vin_block 0
Ibias vin nbias 25n
Xbias nbias nbias 0 0 sg13_hv_nmos w=2u l=4u

* reference, through its source impedance
Vref ref 0 0.6
Rref ref inn 100k
Cref inn 0 1p

* feedback input, the divider's Thevenin resistance
Vfb fb 0 0.6
Rfb fb inp 3Meg

* output loads: the follower's gate on a node that follows VIN, and the common-gate drain
Efollower follower 0 vin 0 1
Cfollower out follower 0.2p
Ccommon_gate out 0 20f

* output hold
* Vsense carries only the block's own OUT current. Rhold is raised to 1e15 ohm to leave OUT open.
Vsense out out_block 0
Rhold out hold 1
Vhold hold 0 DC 0.9

* the buffer branch's four-unit mirror of KICK, drain on x
Vx x 0 0.25
Xkick_mirror x kick 0 0 sg13_hv_nmos w=8u l=4u ng=4

* the pass device's gate, well on, so the limiter's push reaches its ceiling; VOUT at 1.24 V, just
* under the trip point, where the sink is taken
Vgate gate 0 DC {vin - 0.9}
Vvout vout 0 1.24

Xea vin_block 0 inp inn out_block nbias kick gate vout ldo_ea

.option method=gear noinit

.control
save all @n.xea.xtail.nsg13_hv_nmos[ids] @n.xea.xinn1.nsg13_hv_nmos[vdss]
+ @n.xea.xkick_dio.nsg13_hv_nmos[ids]

* Find the operating point with OUT held at 0.9 V
echo "ldo_ea: operating point, OUT held at 0.9 V"
op
let supply_v = v(vin)
let iq_na = i(Vmeasure)*1e9
let itail_na = @n.xea.xtail.nsg13_hv_nmos[ids]*1e9
let tail_v = v(xea.tail)
let nbias_v = v(nbias)
print supply_v iq_na itail_na tail_v nbias_v
set vtop = "$&supply_v"

* Measure the short-circuit transconductance at 10 Hz and its phase at the main crossover
* The pair's gates are driven through the 3 Mohm, so gm1 is taken against v(inp).
echo "ldo_ea: transconductance and output conductance"
alter Vfb ac = 1
ac lin 1 10 10
let gm1_us = -real(i(Vsense)/v(inp))*1e6
set gm1_here = "$&gm1_us"
ac lin 1 17k 17k
let gm1_phase_deg = 180/pi*cph(-i(Vsense)/v(inp))
set phase_here = "$&gm1_phase_deg"
alter Vfb ac = 0
alter Vhold ac = 1
ac lin 1 10 10
let gout_ns = real(i(Vsense)/v(out))*1e9
let gm1_us = $gm1_here
let gm1_phase_deg = $phase_here
let gain_db = db(gm1_us*1e3/gout_ns)
print gm1_us gm1_phase_deg gout_ns gain_db
set gain_reference = "$&gain_db"

* Split OUT's capacitance at 1 MHz between the VIN pin and ground-referenced nodes
* Current from OUT that does not return through the VIN pin goes to GND, INP, INN or NBIAS.
echo "ldo_ea: OUT capacitance at 1 MHz"
ac lin 1 1meg 1meg
let cout_ff = imag((i(Vsense) + i(Vmeasure))/v(out))/(2*pi*1e6)*1e15
let cout_vin_ff = imag(-i(Vmeasure)/v(out))/(2*pi*1e6)*1e15
print cout_ff cout_vin_ff
alter Vhold ac = 0

* Step OUT from 0.2 V to 0.1 V below VIN and take gm1, the output conductance and the gain
* The limits hold from 0.45 V to 0.4 V below VIN. The output range is where the gain is within
* 6 dB of its value at 0.9 V.
echo "ldo_ea: held-output steps"
let steps = floor(($vtop - 0.3)/0.025 + 1e-6)
let judged = floor(($vtop - 0.6)/0.025 + 1e-6)
set last = "$&steps"
set last_judged = "$&judged"
set gout_worst = 0
set gain_low = 1e9
set gain_peak = 0
set floor_found = 0
set step = 0
while $step le $last
  let outv = 0.2 + 0.025*$step
  set out_here = "$&outv"
  alter Vhold dc = $out_here
  op
  let vds_now = v(out) - v(xea.tail)
  let vdss_now = @n.xea.xinn1.nsg13_hv_nmos[vdss]
  set vds_here = "$&vds_now"
  set vdss_here = "$&vdss_now"
  alter Vfb ac = 1
  ac lin 1 10 10
  let gm_now = -real(i(Vsense)/v(inp))*1e6
  set gm_here = "$&gm_now"
  alter Vfb ac = 0
  alter Vhold ac = 1
  ac lin 1 10 10
  let gout_now = real(i(Vsense)/v(out))*1e9
  set gout_here = "$&gout_now"
  alter Vhold ac = 0
  let gain_now = db($gm_here*1e3/$gout_here)
  set gain_here = "$&gain_now"
  echo "  OUT $out_here V: gm1 $gm_here uS, gout $gout_here nS, gain $gain_here dB, output device vds $vds_here V, vdss $vdss_here V"
  if $step eq 0
    set gain_020 = "$gain_here"
    set vds_020 = "$vds_here"
    set vdss_020 = "$vdss_here"
  end
  if $step eq 10
    set gain_045 = "$gain_here"
  end
  if gain_now gt $gain_peak
    set gain_peak = "$gain_here"
  end
  if gain_now ge $gain_reference - 6
    if $floor_found eq 0
      set floor_here = "$out_here"
      set floor_found = 1
    end
    set ceiling_here = "$out_here"
  end
  if $step ge 10
    if $step le $last_judged
      if gout_now gt $gout_worst
        set gout_worst = "$gout_here"
      end
      if gain_now lt $gain_low
        set gain_low = "$gain_here"
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end
let gout_max_ns = $gout_worst
let gain_min_db = $gain_low
let gain_peak_db = $gain_peak
let gain_045_db = $gain_045
let gain_020_db = $gain_020
let out_device_vds_020_v = $vds_020
let out_device_vdss_020_v = $vdss_020
let floor_v = $floor_here
let ceiling_v = $ceiling_here
print gout_max_ns gain_min_db gain_peak_db gain_045_db gain_020_db
print out_device_vds_020_v out_device_vdss_020_v floor_v ceiling_v

* Null OUT's current at 0.9 V by moving FB, for the input offset
* Three Newton steps on gm1 settle FB to well under a microvolt.
echo "ldo_ea: input offset, OUT held at 0.9 V"
alter Vhold dc = 0.9
set fb_here = 0.6
foreach pass 1 2 3
  alter Vfb dc = $fb_here
  op
  let fb_next = $fb_here + i(Vsense)/($gm1_here*1e-6)
  set fb_here = "$&fb_next"
end
alter Vfb dc = $fb_here
op
let offset_mv = (v(inp) - v(inn))*1e3
let residual_pa = i(Vsense)*1e12
print offset_mv residual_pa
alter Vfb dc = 0.6

* Sweep FB from 0 V for the start-up kick
* kick_x is the pull-down that the buffer branch puts on x.
echo "ldo_ea: start-up kick against FB"
dc Vfb 0 0.8 2m
let kick_x = -i(Vx)
let kick_diode = @n.xea.xkick_dio.nsg13_hv_nmos[ids]
let kick_x_start_na = kick_x[0]*1e9
let kick_diode_start_na = kick_diode[0]*1e9
meas dc fb_kick_90_v when kick_x=0.9*kick_x[0] fall=1
meas dc fb_kick_50_v when kick_x=0.5*kick_x[0] fall=1
meas dc fb_kick_10_v when kick_x=0.1*kick_x[0] fall=1
meas dc kick_x_regulation find kick_x at=0.6
let kick_fade_v = fb_kick_10_v - fb_kick_90_v
let kick_x_regulation_na = kick_x_regulation*1e9
print kick_x_start_na kick_diode_start_na fb_kick_90_v fb_kick_50_v fb_kick_10_v kick_fade_v
print kick_x_regulation_na

* Sweep FB up and down through the limiter's trip point, then take its push and sink while tripped
* The push is OUT's current with FB well above the trip point less OUT's current with the limiter
* off, both with OUT held at 0.9 V and the pass device's gate 0.9 V under VIN.
echo "ldo_ea: output limiter"
alter Vhold dc = 0.9
dc Vfb 0.58 0.66 0.1m
meas dc fb_trip_up when v(xea.tripn)=$vtop/2 rise=1
set trip_up = "$&fb_trip_up"
dc Vfb 0.66 0.58 -0.1m
meas dc fb_trip_down when v(xea.tripn)=$vtop/2 fall=1
let trip_up_mv = ($trip_up - 0.6)*1e3
let trip_down_mv = (fb_trip_down - 0.6)*1e3
print trip_up_mv trip_down_mv
alter Vfb dc = 0.58
op
let out_now = i(Vsense)
let vout_now = i(Vvout)
set out_off = "$&out_now"
set vout_off = "$&vout_now"
alter Vfb dc = 0.66
op
let push_na = ($out_off - i(Vsense))*1e9
let sink_ua = ($vout_off - i(Vvout))*1e6
print push_na sink_ua
alter Vfb dc = 0.6

* Sweep the stress states at 2.2 V
* The block holds only HV devices. Every device has a terminal on GND or VIN, so the widest node
* spread of each state bounds every terminal pair.
echo "ldo_ea: stress states at 2.2 V"
alter Vvin dc = 2.2
set worst = 0
set nodes = ( vin_block inp inn out_block nbias kick gate vout xea.tail xea.tail_gate xea.mirror xea.diode_1 xea.source_1 xea.kick_p xea.ttail xea.trip xea.tref xea.tripn xea.tripb xea.limtop xea.limit )
foreach state 1 2 3 4 5
  if $state eq 1
    alter Rhold = 1e15
    alter Vref dc = 0
    dc Vfb 0 1.1 10m
    echo "  VREF at 0, FB 0 to 1.1 V"
  end
  if $state eq 2
    alter Vref dc = 0.6
    dc Vfb 0 1.1 10m
    echo "  VREF at 0.6 V, FB 0 to 1.1 V"
  end
  if $state eq 3
    alter Rhold = 1
    alter Vhold dc = 0
    dc Vfb 0 1.1 10m
    echo "  OUT held at 0 V, FB 0 to 1.1 V"
  end
  if $state eq 4
    alter Rhold = 1e15
    alter Vfb dc = 0
    option reltol=1e-4
    tran 10n 30u
    echo "  VIN ramp, FB at 0"
  end
  if $state eq 5
    alter Vfb dc = 1.1
    tran 10n 30u
    echo "  VIN ramp, FB at 1.1 V"
  end
  let top = 0
  let bottom = 0
  foreach node $nodes
    if vecmax(v($node)) gt top
      let top = vecmax(v($node))
    end
    if vecmin(v($node)) lt bottom
      let bottom = vecmin(v($node))
    end
  end
  let spread = top - bottom
  echo "    node spread $&spread V"
  if spread gt $worst
    set worst = "$&spread"
  end
end
let hv_max_v = $worst
print hv_max_v
.endc

.end
