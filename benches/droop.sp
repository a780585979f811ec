skoldo load step bench
.include ../circuits/skoldo.spice

VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p

* 1 to 60 uA at 300 us, back to 1 uA at 500 us, 5 us edges
ILOAD vout 0 pwl(0 0 10u 1u 300u 1u 305u 60u 500u 60u 505u 1u)

XDUT vin vout vref 0 skoldo

.control
* A source's current is kept over time only when saved by name, and all keeps every node as before.
save all @iload[current]
tran 0.05u 700u
meas tran vbefore find v(vout) at=300u
meas tran vlow min v(vout) from=300u to=500u
meas tran vloaded find v(vout) at=500u
meas tran vhigh max v(vout) from=500u to=700u
let droop_mv = (vbefore - vlow)*1000
let overshoot_mv = (vhigh - vloaded)*1000
print droop_mv overshoot_mv

* waveform for the datasheet's curves, in the run folder
set wr_singlescale wr_vecnames
wrdata load_step.txt v(vout) @iload[current]
.endc
.end
