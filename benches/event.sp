skoldo supply event bench
.include ../circuits/skoldo.spice

* start-up ramp, then one dip of VIN from {vdd} to dip_level for dip_hold, 5 us edges
* case 1 is the dip to 1.0 V for 30 us, case 2 the cycle to 0 V for 5 us; case 0 takes level and
* hold as given, for the recorded sweep
.param case=1 level=1.0 hold=30u
.param dip_level={level*(case == 0) + 1.0*(case == 1)}
.param dip_hold={hold*(case == 0) + 30u*(case == 1) + 5u*(case == 2)}
.param t_dip=200u
.param t_back={t_dip + 10u + dip_hold}
VSUP sup 0 pwl(0 0 10u {vdd} {t_dip} {vdd} {t_dip + 5u} {dip_level}
+ {t_dip + 5u + dip_hold} {dip_level} {t_back} {vdd})
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p

* 10 uA at 1.2 V
RLOAD vout 0 120k

XDUT vin vout vref 0 skoldo

.control
save v(vin) v(vout) v(xdut.xcore.xbuf.alive) v(xdut.xcore.xcb.run) v(xdut.rearm)
tran 0.1u 600u

* VIN back at the end of its rising edge
meas tran vset find v(vin) at=190u
let vback = vset - 1m
meas tran t_back when v(vin)=$&vback cross=last
let t_judge = t_back + 50u
meas tran vat find v(vout) at=$&t_judge
meas tran vfinal find v(vout) at=600u
meas tran event_peak_v max v(vout) from=200u to=600u
let event_error_pct = abs(vat - vfinal)/vfinal*100
print event_error_pct

* what re-armed after the dip began: the V1 and V2 hold (alive low with VIN up), the branch's
* start-up latch (run low with VIN up) and the bias core's start-up (its start-up gate up)
let hold_low = v(vin) - v(xdut.xcore.xbuf.alive)
let branch_low = v(vin) - v(xdut.xcore.xcb.run)
meas tran hold_max max hold_low from=200u to=600u
meas tran branch_max max branch_low from=200u to=600u
meas tran bias_start_max max v(xdut.rearm) from=200u to=600u
let rearm_hold = hold_max gt 0.5
let rearm_branch = branch_max gt 0.5
let rearm_bias = bias_start_max gt 0.5
print rearm_hold rearm_branch rearm_bias

* restart waveform for the datasheet's curves, in the run folder
set wr_singlescale wr_vecnames
wrdata event.txt v(vin) v(vout)
.endc
.end
