skoldo function bench
.include ../circuits/skoldo.spice

* supply and reference through their source impedances
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p

* load, 1 then 60 then 1 uA, 5 us edges
* The load comes up with the supply. A current source that pulls 1 uA from the start would drive the
* unpowered output 0.6 V below ground, which no real load does.
ILOAD vout 0 pwl(0 0 10u 1u 300u 1u 305u 60u 600u 60u 605u 1u)

XDUT vin vout vref 0 skoldo

.control
* steps of at most 0.1 us: at 0.2 us one mismatch sample stopped the simulator as the output
* limiter switched on the release (design notes, failure 78)
tran 0.1u 900u
meas tran vout_v find v(vout) at=300u
meas tran vout_v find v(vout) at=600u
meas tran vout_v find v(vout) at=900u
.endc
.end
