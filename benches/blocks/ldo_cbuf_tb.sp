ldo_cbuf testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vin=1.8 v2=1.0

.include ../../circuits/ldo_cbuf.spice

* Keep rshunt at 1e14 rather than 1e11. At 1e11 the shunts on the internal gate nodes of the devices
* on pgate draw 0.15 nA from it, which appears as a 0.6 nA source-sink difference.
.option rshunt=1e14

* Drive the supply through its meter
* The PWL only drives the start-up transient. Every DC and AC analysis uses the DC value.
Vvin supply 0 DC {vin} PWL(0 0 10u {vin})
Vmeter supply vin 0

* Drive the bias diodes as the bias core does
* The bias core starts at 8 us. Its start-up pull is modelled by a pull of 1 to 2 uA that stops 20 mV
* short of the level of a lightly loaded unit diode, so the bias arrives near the ramp's end without
* overshoot. The pull is enabled only in the transient. The 2 pF bypass is the core's.
Ibn supply nbias DC 25n PWL(0 0 8u 0 8.1u 25n)
XNB nbias nbias 0 0 sg13_hv_nmos w=2u l=4u
Ibp pbias 0 DC 25n PWL(0 0 8u 0 8.1u 25n)
XPB pbias pbias supply supply sg13_hv_pmos w=4u l=4u
CPB pbias supply 2p
Inlevel supply nlevel DC 25n PWL(0 0 8u 0 8.1u 25n)
XNL nlevel nlevel 0 0 sg13_hv_nmos w=2u l=4u
Iplevel plevel 0 DC 25n PWL(0 0 8u 0 8.1u 25n)
XPL plevel plevel supply supply sg13_hv_pmos w=4u l=4u
Venable enable 0 DC 0 PWL(0 0 8u 0 8.1u 1 20u 1 20.1u 0)
Bnpull supply nbias I = 1u*v(enable)*0.5*(1 + tanh((v(nlevel) - v(nbias) - 0.02)/0.005))
Bppull pbias 0 I = 2u*v(enable)*0.5*(1 + tanh((v(pbias) - v(plevel) - 0.02)/0.005))

* Idle the start-up detector diode unless altered
Ikick supply kick 0
XKD kick kick 0 0 sg13_hv_nmos w=2u l=4u

* Hold V2, so that its current is the source-sink difference
* In the ramp V2 follows the input up to its level.
Vv2 v2 0 DC {v2} AC 0 PWL(0 0 {10u*v2/vin} {v2})

* Hold the output at its level for DC and AC, and at 0 V through the start-up
Vout vout 0 DC 1.2 AC 0 PWL(0 0)

XDUT vin 0 vout v2 nbias pbias kick ldo_cbuf

* Copy one sink string and one source string to read their saturation and gm/Id
Vcopyg copyg 0 0
Vcopyd copyd 0 0
XCP1 copyd copyg copy1 0 sg13_hv_nmos w=12.5u l=10u
XCP2 copy1 copyg copy2 0 sg13_hv_nmos w=12.5u l=10u
XCP3 copy2 copyg copy3 0 sg13_hv_nmos w=12.5u l=10u
XCP4 copy3 copyg copy4 0 sg13_hv_nmos w=12.5u l=10u
XCP5 copy4 copyg copy5 0 sg13_hv_nmos w=12.5u l=10u
XCP6 copy5 copyg copy6 0 sg13_hv_nmos w=12.5u l=10u
XCP7 copy6 copyg copy7 0 sg13_hv_nmos w=12.5u l=10u
XCP8 copy7 copyg copy8 0 sg13_hv_nmos w=12.5u l=10u
XCP9 copy8 copyg copy9 0 sg13_hv_nmos w=12.5u l=10u
XCP10 copy9 copyg 0 0 sg13_hv_nmos w=12.5u l=10u
XSAT copyd copyg 0 0 sg13_hv_nmos w=1.25u l=10u
Vpcopyg pcopyg 0 0
Vpcopyd pcopyd 0 0
XPC1 pcopyd pcopyg pcopy1 supply sg13_hv_pmos w=8u l=10u
XPC2 pcopy1 pcopyg pcopy2 supply sg13_hv_pmos w=8u l=10u
XPC3 pcopy2 pcopyg pcopy3 supply sg13_hv_pmos w=8u l=10u
XPC4 pcopy3 pcopyg pcopy4 supply sg13_hv_pmos w=8u l=10u
XPC5 pcopy4 pcopyg supply supply sg13_hv_pmos w=8u l=10u

.control
* Find the operating point
echo "ldo_cbuf: operating point"
op
let branch_na = @n.xdut.xcg.nsg13_hv_nmos[ids]*1e9
let source_na = @n.xdut.xsrc1.nsg13_hv_pmos[ids]*1e9
let sink_na = @n.xdut.xsnk1.nsg13_hv_nmos[ids]*1e9
let replica_na = @n.xdut.xrep1.nsg13_hv_nmos[ids]*1e9
let diode_na = @n.xdut.xpd1.nsg13_hv_pmos[ids]*1e9
let sink_to_replica_pct = (sink_na/(4*replica_na) - 1)*100
let source_to_diode_pct = (source_na/(4*diode_na) - 1)*100
let helper_na = @n.xdut.xhlp.nsg13_hv_pmos[ids]*1e9
let block_na = i(Vmeter)*1e9
let diff_na = i(Vv2)*1e9
let x_v = v(xdut.x)
let v2_minus_x_v = v(v2) - v(xdut.x)
let ngate_v = v(xdut.ngate)
let pgate_vsg = v(vin) - v(xdut.pgate)
let gm_cg = @n.xdut.xcg.nsg13_hv_nmos[gm]
let gmb_cg = @n.xdut.xcg.nsg13_hv_nmos[gmb]
let gds_cg_us = @n.xdut.xcg.nsg13_hv_nmos[gds]*1e6
let cg_drain_ff = (@n.xdut.xcg.nsg13_hv_nmos[cgdol] + @n.xdut.xcg.nsg13_hv_nmos[cjd])*1e15
let gms_per_id = (gm_cg + gmb_cg)/@n.xdut.xcg.nsg13_hv_nmos[ids]
let gms = gm_cg + gmb_cg
set gmsv = "$&gms"
print branch_na source_na sink_na replica_na diode_na helper_na block_na diff_na
print sink_to_replica_pct source_to_diode_pct
print x_v v2_minus_x_v ngate_v pgate_vsg gds_cg_us cg_drain_ff gms_per_id
set diffv = "$&diff_na"

* Read saturation and gm/Id on the copy strings, biased as the sink and the source
set xv = "$&x_v"
let vd = v(v2)
set v2v = "$&vd"
let vg = v(xdut.ngate) - 1m
set ngdown = "$&vg"
let vg = v(xdut.ngate) + 1m
set ngup = "$&vg"
let vg = v(xdut.pgate) + 1m
set pgup = "$&vg"
let vg = v(xdut.pgate) - 1m
set pgdown = "$&vg"
alter Vcopyd dc = $xv
alter Vpcopyd dc = $v2v
alter Vcopyg dc = $ngdown
alter Vpcopyg dc = $pgup
op
set sinkdown = "$&@n.xcp1.nsg13_hv_nmos[ids]"
set sourcedown = "$&@n.xpc1.nsg13_hv_pmos[ids]"
alter Vcopyg dc = $ngup
alter Vpcopyg dc = $pgdown
op
let sink_gm_per_id = 2*(@n.xcp1.nsg13_hv_nmos[ids] - $sinkdown)/(@n.xcp1.nsg13_hv_nmos[ids] + $sinkdown)/2m
let source_gm_per_id = 2*(@n.xpc1.nsg13_hv_pmos[ids] - $sourcedown)/(@n.xpc1.nsg13_hv_pmos[ids] + $sourcedown)/2m
set sinkx = "$&@n.xcp1.nsg13_hv_nmos[ids]"
let vdsat_v = @n.xsat.nsg13_hv_nmos[vdss]
set vdsatv = "$&vdsat_v"
set sinkgmid = "$&sink_gm_per_id"
set sourcegmid = "$&source_gm_per_id"
alter Vcopyd dc = 0.6
op
let sink_saturation_pct = $sinkx/@n.xcp1.nsg13_hv_nmos[ids]*100
let vdsat_v = $vdsatv
let x_over_vdsat_mv = ($xv - $vdsatv)*1000
let sink_gm_per_id = $sinkgmid
let source_gm_per_id = $sourcegmid
print sink_gm_per_id source_gm_per_id vdsat_v x_over_vdsat_mv sink_saturation_pct
alter Vcopyd dc = 0
alter Vcopyg dc = 0
alter Vpcopyd dc = 0
alter Vpcopyg dc = 0

* Turn the kick on
echo "ldo_cbuf: start-up pull-down on x"
alter Ikick dc = 25n
op
let kick_na = $diffv - i(Vv2)*1e9
print kick_na
alter Ikick dc = 0

* Sweep V2 and VIN for the systematic difference
* Points with less than 0.4 V across the source are left out, because V2 never gets that close
* to VIN in the regulator.
echo "ldo_cbuf: V2 from 0.45 to 1.8 V, VIN from 1.5 to 2.2 V"
dc Vv2 0.45 1.8 0.05 Vvin 1.5 2.2 0.1
let valid = (v(supply) - v(v2)) ge 0.399
let diff_sweep = i(Vv2)*1e9*valid
let diff_sweep_max_na = vecmax(diff_sweep)
let diff_sweep_min_na = vecmin(diff_sweep)
let diff_sweep_abs_na = vecmax(abs(diff_sweep))
print diff_sweep_max_na diff_sweep_min_na diff_sweep_abs_na

* Drive VOUT for the common-gate pole
* The current into V2 is s Cc gms / (gms + s Cx'), so its phase crosses 45 deg at the pole.
echo "ldo_cbuf: common-gate pole"
alter @Vout[acmag] = 1
ac dec 50 10k 100meg
let phase_deg = cph(i(Vv2))*180/pi
meas ac cg_pole_hz when phase_deg=45 fall=1
let cg_pole_mhz = cg_pole_hz/1e6
let cc_pf = real(abs(i(Vv2)[0])/(2*pi*frequency[0]))*1e12
let cg_pole_gm_mhz = real($gmsv/(2*pi*cc_pf*1e-12))/1e6
print cg_pole_mhz cc_pf cg_pole_gm_mhz
alter @Vout[acmag] = 0

* Drive V2 for its admittance at 1 MHz
* The part of the current that comes back through the VIN pin is VIN-referenced and helps.
echo "ldo_cbuf: V2 admittance at 1 MHz"
alter @Vv2[acmag] = 1
ac lin 1 1meg 1meg
let y_v2 = -i(Vv2)
let y_vin = -i(Vmeter)
let cv2_gnd_ff = imag(y_v2 - y_vin)/(2*pi*1e6)*1e15
let cv2_vin_ff = imag(y_vin)/(2*pi*1e6)*1e15
let g_v2_us = real(y_v2)*1e6
print cv2_gnd_ff cv2_vin_ff g_v2_us
ac lin 1 1k 1k
let g_v2_dc_us = real(-i(Vv2))*1e6
print g_v2_dc_us
alter @Vv2[acmag] = 0

* Drive VIN for the current that the supply pushes into V2
echo "ldo_cbuf: supply injection into V2 at 1 MHz"
alter @Vvin[acmag] = 1
ac lin 1 1meg 1meg
let inject_na_per_v = abs(i(Vv2))*1e9
print inject_na_per_v
alter @Vvin[acmag] = 0

* Ramp VIN from 0 V with the bias from zero, VOUT held at 0 V
echo "ldo_cbuf: start-up, 10 us ramp, bias at 8 to 10 us"
option reltol=1e-4 method=gear
tran 20n 150u uic
let sgate_t = v(xdut.sgate)
let ngate_t = v(xdut.ngate)
let pgate_t = v(xdut.pgate)
meas tran sgate_end find sgate_t at=150u
meas tran ngate_end find ngate_t at=150u
meas tran pgate_end find pgate_t at=150u
let sgate_out = abs(sgate_t - sgate_end) gt 10m
let ngate_out = abs(ngate_t - ngate_end) gt 10m
let pgate_out = abs(pgate_t - pgate_end) gt 10m
let sink_gate_arrival_us = vecmax(time*sgate_out)*1e6
let replica_gate_arrival_us = vecmax(time*ngate_out)*1e6
let source_gate_arrival_us = vecmax(time*pgate_out)*1e6
let diff_t = i(Vv2)*1e9
let after_bias = time ge 10u
* The core holds V2 at VIN until about 7 us after the bias arrives, so V2 feels only what flows
* after 17 us.
let after_hold = time ge 17u
let diff_min_na = vecmin(diff_t*after_bias)
let diff_max_na = vecmax(diff_t*after_bias)
let diff_min_after_hold_na = vecmin(diff_t*after_hold)
let diff_max_after_hold_na = vecmax(diff_t*after_hold)
let diff_out = abs(diff_t) gt 33
let diff_settle_us = vecmax(time*diff_out)*1e6
let diff_fine = abs(diff_t) gt 5
let diff_settle_5na_us = vecmax(time*diff_fine)*1e6
meas tran sense_rise when v(xdut.sense)=0.9 rise=1
let startup_stop_us = sense_rise*1e6
print source_gate_arrival_us sink_gate_arrival_us replica_gate_arrival_us startup_stop_us
print diff_min_na diff_max_na diff_min_after_hold_na diff_max_after_hold_na diff_settle_us diff_settle_5na_us
.endc

.end
