skoldo load step bench
.include ../circuits/skoldo.spice

VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p

* 1 to 60 uA at 300 us and back to 1 uA at 500 us, then 200 us at 1 uA for the dip after the
* release; from 705 us four more releases, each followed 10, 25, 50 or 40 us later by a step to
* 60 uA held 150 us. Every edge takes 5 us.
ILOAD vout 0 pwl(0 0 10u 1u 300u 1u 305u 60u 500u 60u 505u 1u
+ 705u 1u 710u 60u 860u 60u 865u 1u
+ 875u 1u 880u 60u 1030u 60u 1035u 1u
+ 1060u 1u 1065u 60u 1215u 60u 1220u 1u
+ 1270u 1u 1275u 60u 1425u 60u 1430u 1u
+ 1470u 1u 1475u 60u 1625u 60u)

XDUT vin vout vref 0 skoldo

.control
* A source's current is kept over time only when saved by name, and all keeps every node as before.
save all @iload[current]
tran 0.05u 1625u

* droop and release from the regulated output at 1 uA
meas tran vbefore find v(vout) at=300u
meas tran vlow min v(vout) from=300u to=500u
meas tran vloaded find v(vout) at=500u
meas tran vhigh max v(vout) from=500u to=700u
let droop_mv = (vbefore - vlow)*1000
let overshoot_mv = (vhigh - vloaded)*1000
print droop_mv overshoot_mv

* the least output after the release, against the regulated output before the step; negative
* where VOUT never comes back below it
meas tran vdip min v(vout) from=505u to=705u
let release_dip_mv = (vbefore - vdip)*1000
print release_dip_mv

* steps that start 10, 25, 50 and 40 us after a release has ended, from the regulated output
meas tran vlow_10us min v(vout) from=875u to=1030u
meas tran vlow_25us min v(vout) from=1060u to=1215u
meas tran vlow_50us min v(vout) from=1270u to=1425u
meas tran vlow_40us min v(vout) from=1470u to=1625u
let droop_10us_mv = (vbefore - vlow_10us)*1000
let droop_25us_mv = (vbefore - vlow_25us)*1000
let droop_50us_mv = (vbefore - vlow_50us)*1000
let droop_40us_mv = (vbefore - vlow_40us)*1000
print droop_10us_mv droop_25us_mv droop_50us_mv droop_40us_mv

* waveform for the datasheet's curves, in the run folder
set wr_singlescale wr_vecnames
wrdata load_step.txt v(vout) @iload[current]
.endc
.end
