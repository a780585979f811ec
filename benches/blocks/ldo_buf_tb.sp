ldo_buf, ldo_ff and ldo_pass testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vin=1.8

.include ../../circuits/ldo_buf.spice
.include ../../circuits/ldo_ff.spice
.include ../../circuits/ldo_pass.spice
.option rshunt=1e11

* supply and bias
* PBIAS and NBIAS come from one P unit and one N unit at an ideal 25 nA. CPB is the core's PBIAS
* bypass, and CNB stands in for the buffer branch's sink gate on NBIAS.
VVIN vin 0 dc {vin} ac 0
VIQ vin vin_buf 0
IREF pbias 0 25n
XPB pbias pbias vin vin sg13_hv_pmos w=4u l=4u
CPB pbias vin 2p
INB 0 nbias 25n
XNB nbias nbias 0 0 sg13_hv_nmos w=2u l=4u
CNB nbias 0 19p

* drive V2 and hold VOUT
VIN2 in 0 dc 1 ac 0
VOUT vout 0 1.2
VQP pass_out vout 0
VQF vout vout_ff 0

* blocks
XBUF vin_buf 0 in v1 pbias ldo_buf
XPASS vin v1 pass_out ldo_pass
XFF vout_ff 0 v1 nbias ldo_ff

* add what the models leave out
* CWELL is the follower's n-well junction to the substrate. CWIRE is the core's 20 fF wire estimate
* on V1, switched in for one AC run only.
CWELL v1 0 25f
CWIRE v1 0 1e-18
IPROBE 0 v1 dc 0 ac 0

* copy the blocks for start-up
* The input ramps in 10 us. PBIAS stays at VIN and NBIAS at ground until 15 us, then both move to
* the main copy's levels within 1 us. V2 has the core's C2 and a branch sink of 30 N units, and VOUT
* is held at 0 V, so V2 runs to ground once the hold lets go.
VSVIN svin 0 pwl(0 0 10u {vin})
BSPB spbias 0 v = v(svin) - (v(vin) - v(pbias))*min(max((time - 15u)/1u, 0), 1)
BSNB snbias 0 v = v(nbias)*min(max((time - 15u)/1u, 0), 1)
CS2 svin sin 2p
XSBR sin snbias 0 0 sg13_hv_nmos w=60u l=4u ng=30
XSBUF svin 0 sin sv1 spbias ldo_buf
XSPASS svin sv1 svout ldo_pass
XSFF svout 0 sv1 snbias ldo_ff
CSWELL sv1 0 25f
VSOUT svout 0 0

* copy the blocks for V1 steps
* V2 steps down 0.2 V at 10 us and back at 210 us, as V1 does for a load step from 1 to 60 uA and
* back, then down 0.6 V at 410 us, as V1 does when the hold lets go.
VKVIN kvin 0 {vin}
IKREF kpbias 0 25n
XKPB kpbias kpbias kvin kvin sg13_hv_pmos w=4u l=4u
CKPB kpbias kvin 2p
IKNB 0 knbias 25n
XKNB knbias knbias 0 0 sg13_hv_nmos w=2u l=4u
CKNB knbias 0 19p
VKIN2 kin kstep 1
VKSTEP kstep 0 pwl(0 0 10u 0 10.5u -0.2 210u -0.2 210.5u 0 410u 0 410.5u -0.6)
XKBUF kvin 0 kin kv1 kpbias ldo_buf
XKPASS kvin kv1 kvout ldo_pass
XKFF kvout 0 kv1 knbias ldo_ff
CKWELL kv1 0 25f
VKOUT kvout 0 1.2

.control
define upper(a, b) (a + b + abs(a - b))/2
save all @n.xkff.xmf.nsg13_hv_nmos[ids]
op
let vin_v = v(vin)
set vin = "$&vin_v"

* settle each load and read the operating point
foreach load 60e-6 1.35e-6
  echo "op: VIN = $vin V, pass device at $load A"
  dc VIN2 0 $vin 1m
  meas dc v2_at find v(in) when i(vqp) = $load
  set v2_point = "$&v2_at"
  alter VIN2 dc = $v2_point
  alter VKIN2 dc = $v2_point
  op
  let v1_v = v(v1)
  let v2_v = v(in)
  let follower_na = 1e9*@n.xbuf.xf.nsg13_lv_pmos[ids]
  let follower_vsg_v = v(v1) - v(in)
  let follower_vds_v = v(v1) - v(xbuf.drain)
  let follower_gm_us = 1e6*@n.xbuf.xf.nsg13_lv_pmos[gm]
  let clamp_gate_v = v(xbuf.cg)
  let stack_na = 1e9*@n.xbuf.xns.nsg13_hv_nmos[ids]
  let mf_na = 1e9*@n.xff.xmf.nsg13_hv_nmos[ids]
  let mf_gm_us = 1e6*@n.xff.xmf.nsg13_hv_nmos[gm]
  let buf_na = 1e9*i(viq)
  let ff_na = 1e9*i(vqf)
  let block_na = buf_na + ff_na
  set follower_gm = "$&follower_gm_us"
  print v1_v v2_v follower_na follower_vsg_v follower_vds_v follower_gm_us clamp_gate_v stack_na
  print mf_na mf_gm_us buf_na ff_na block_na

  echo "ac: VIN and V2 together at 1 MHz"
  alter VVIN acmag = 1
  alter VIN2 acmag = 1
  ac lin 1 1meg 1meg
  let gate_error_pct = 100*mag(v(in) - v(v1))/mag(v(vin))
  let drain_ratio = mag(v(xbuf.drain))/mag(v(v1))
  let clamp_gate_ratio = mag(v(xbuf.cg))/mag(v(v1))
  let y2 = -i(vin2)/(2*pi*1e6)
  let v2_load_ff = 1e15*mag(y2)
  let v2_load_c_ff = 1e15*imag(y2)
  let v2_load_g_ff = 1e15*real(y2)
  print gate_error_pct drain_ratio clamp_gate_ratio v2_load_ff v2_load_c_ff v2_load_g_ff
  let v1_real_part = real(v(v1))
  let v1_imag_part = imag(v(v1))
  set v1_real = "$&v1_real_part"
  set v1_imag = "$&v1_imag_part"

  * V1's load to ground follows from this run and the one above by superposition.
  echo "ac: current into V1 alone at 1 MHz"
  alter VVIN acmag = 0
  alter VIN2 acmag = 0
  alter IPROBE acmag = 1
  ac lin 1 1meg 1meg
  let y1 = 1/v(v1)
  let c1_ff = 1e15*imag(y1)/(2*pi*1e6)
  let pole_mhz = 1e-6*real(y1)/(2*pi*imag(y1)/(2*pi*1e6))
  let follower_pole_mhz = 1e3*$follower_gm/(2*pi*c1_ff)
  let y1g = (1 - $v1_real - j($v1_imag))*y1
  let c1g_ff = 1e15*imag(y1g)/(2*pi*1e6)
  let g1g_ff = 1e15*real(y1g)/(2*pi*1e6)
  let yff = @c.xff.xcf.c1[capacitance]*(1 - v(xff.gate)/v(v1))
  let ff_load_ff = 1e15*mag(yff)
  let ff_load_c_ff = 1e15*real(yff)
  let ff_load_g_ff = -1e15*imag(yff)
  print c1_ff pole_mhz follower_pole_mhz c1g_ff g1g_ff ff_load_ff ff_load_c_ff ff_load_g_ff
  alter IPROBE acmag = 0

  echo "ac: VIN and V2 together with the wire estimate"
  alter CWIRE capacitance = 20f
  alter VVIN acmag = 1
  alter VIN2 acmag = 1
  ac lin 1 1meg 1meg
  let gate_error_wire_pct = 100*mag(v(in) - v(v1))/mag(v(vin))
  print gate_error_wire_pct
  alter CWIRE capacitance = 1e-18
  alter VVIN acmag = 0
  alter VIN2 acmag = 0
end

* find Mf's coupling corner
echo "ac: V1 to Mf's gate, 100 Hz to 10 MHz"
alter IPROBE acmag = 1
ac dec 50 100 10meg
let coupling = mag(v(xff.gate)/v(v1))
meas ac coupling_1m find coupling at=1meg
let coupling_rel = coupling/coupling_1m
meas ac coupling_corner_hz when coupling_rel = 0.7071
alter IPROBE acmag = 0

* sweep V2 over the load range
echo "dc: V2 from $vin V down to 0 V"
dc VIN2 $vin 0 -1m
let vds = v(v1) - v(xbuf.drain)
let window = (i(vqp) ge 1.35e-6)*(i(vqp) le 60e-6)
let vds_min_v = vecmin(vds + 10*(1 - window))
let vds_max_v = vecmax(vds*window)
let v1_low_v = vecmin(v(v1) + 10*(1 - window))
let v1_high_v = vecmax(v(v1)*window)
print vds_min_v vds_max_v v1_low_v v1_high_v

* stress the follower
echo "op: V2 at VIN, follower off"
alter VIN2 dc = $vin
op
let vds_off_v = v(v1) - v(xbuf.drain)
let lv_off_v = upper(upper(abs(v(in) - v(v1)), abs(v(in) - v(xbuf.drain))), abs(v(v1) - v(xbuf.drain)))
print vds_off_v lv_off_v
echo "op: V2 and VOUT at 0 V"
alter VIN2 dc = 0
alter VOUT dc = 0
op
let vds_zero_v = v(v1) - v(xbuf.drain)
let v1_zero_v = v(v1)
let lv_zero_v = upper(upper(abs(v(in) - v(v1)), abs(v(in) - v(xbuf.drain))), abs(v(v1) - v(xbuf.drain)))
print vds_zero_v v1_zero_v lv_zero_v
alter VOUT dc = 1.2
alter VIN2 dc = $v2_point

* ramp the input and step V1
* Both copies run in one transient. The start-up copy is read up to 40 us.
echo "tran: input ramp with the bias at 15 us, V2 steps at 10, 210 and 410 us"
option method=gear reltol=1e-4
tran 20n 1m
let hold = (time ge 2u)*(time le 15u)
let v1_hold_v = vecmax((v(svin) - v(sv1))*hold)
let v2_hold_v = vecmax((v(svin) - v(sin))*hold)
let hold_high = (v(svin) ge 0.8)*(time le 15u)
let v1_hold_high_v = vecmax((v(svin) - v(sv1))*hold_high)
let late = time gt 15u
let v1_gap = (v(svin) - v(sv1))*late
let v2_gap = (v(svin) - v(sin))*late
meas tran v1_free when v1_gap = 0.1 rise=1
meas tran v2_free when v2_gap = 0.1 rise=1
let v1_release_us = 1e6*(v1_free - 15u)
let v2_release_us = 1e6*(v2_free - 15u)
let early = time le 40u
let pair_gate = vecmax(abs(v(sin) - v(sv1))*early)
let pair_drain = vecmax(abs(v(sin) - v(xsbuf.drain))*early)
let pair_ds = vecmax(abs(v(sv1) - v(xsbuf.drain))*early)
let pair_ff = vecmax(upper(abs(v(xsff.gate) - v(xsff.pg)), abs(v(xsff.gate) - v(xsff.local)))*early)
let lv_ramp_v = upper(upper(pair_gate, pair_drain), upper(pair_ds, pair_ff))
let lv_step_v = vecmax(upper(abs(v(xkff.gate) - v(xkff.pg)), abs(v(xkff.gate) - v(xkff.local))))
let vds_start = v(sv1) - v(xsbuf.drain)
meas tran vds_start_v find vds_start at=40u
print v1_hold_v v1_hold_high_v v2_hold_v v1_release_us v2_release_us lv_ramp_v lv_step_v vds_start_v

* read Mf through the steps
let mf_step = 1e9*@n.xkff.xmf.nsg13_hv_nmos[ids]
meas tran mf_before_na find mf_step at=9u
meas tran mf_peak_na max mf_step from=210u to=410u
let mf_back = mf_step/mf_before_na
meas tran mf_down_recovered when mf_back = 0.5 rise=1 from=10u
meas tran mf_up_recovered when mf_back = 2 fall=1 from=211u
meas tran mf_release_recovered when mf_back = 0.5 rise=1 from=410u
let mf_down_recovery_us = 1e6*(mf_down_recovered - 10u)
let mf_up_recovery_us = 1e6*(mf_up_recovered - 210u)
let mf_release_recovery_us = 1e6*(mf_release_recovered - 410u)
print mf_before_na mf_peak_na mf_down_recovery_us mf_up_recovery_us mf_release_recovery_us
.endc

.end
