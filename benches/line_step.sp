skoldo line step bench
.include ../circuits/skoldo.spice

* VIN 2.2 to 1.5 to 2.2 V with 1 us edges, the legal input range's fastest step, at a fixed load
* {vdd} is not used: the step spans the whole input range
.param load=60u
VSUP sup 0 pwl(0 0 10u 2.2 200u 2.2 201u 1.5 300u 1.5 301u 2.2)
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 pwl(0 0 10u {load})

XDUT vin vout vref 0 skoldo

.control
save v(vin) v(vout) v(xdut.xcore.xcb.run) v(xdut.xcore.xbuf.alive) v(xdut.rearm)
tran 0.05u 400u
meas tran vbefore find v(vout) at=199u
meas tran vlow min v(vout) from=199u to=400u
meas tran vhigh max v(vout) from=199u to=400u
let line_step_mv = max((vhigh - vbefore), (vbefore - vlow))*1000
print line_step_mv

* nothing may re-arm: the V1 and V2 hold, the branch's start-up latch, the bias core's start-up
let hold_low = v(vin) - v(xdut.xcore.xbuf.alive)
let branch_low = v(vin) - v(xdut.xcore.xcb.run)
meas tran hold_max max hold_low from=199u to=400u
meas tran branch_max max branch_low from=199u to=400u
meas tran bias_start_max max v(xdut.rearm) from=199u to=400u
let rearmed = (hold_max gt 0.5) + (branch_max gt 0.5) + (bias_start_max gt 0.5)
print rearmed
.endc
.end
