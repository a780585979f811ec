skoldo line and load regulation bench
.include ../circuits/skoldo.spice

* DC regulation from settled plateaus of one transient. The input steps from 1.5 to 2.2 V in 0.1 V
* steps at 1 uA, the load steps to 60 uA, and the input steps back down. Each step has a 10 us edge
* and 140 us to settle; VOUT is read at the end of every plateau. Operating points found one by one
* sometimes settled with the pass device off and Mf feeding the load from below ground, a state that
* the real start-up never reaches, and slow ramps left a few mV of supply feed-through in the figure.
* {vdd} is not used: the input range is the row's.
VSUP sup 0 pwl(0 0 10u 1.5
+ 300u 1.5 310u 1.6 450u 1.6 460u 1.7 600u 1.7 610u 1.8 750u 1.8 760u 1.9 900u 1.9
+ 910u 2.0 1050u 2.0 1060u 2.1 1200u 2.1 1210u 2.2 1500u 2.2
+ 1510u 2.1 1650u 2.1 1660u 2.0 1800u 2.0 1810u 1.9 1950u 1.9 1960u 1.8 2100u 1.8
+ 2110u 1.7 2250u 1.7 2260u 1.6 2400u 1.6 2410u 1.5 2550u 1.5)
RSUP sup vin 1
VREFS refs 0 dc 0.6
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 pwl(0 0 10u 1u 1350u 1u 1355u 60u)

XDUT vin vout vref 0 skoldo

* 4 Ut at the bench's temperature, for the amplifier's output floor below
BUT4 ut4 0 V = 4*1.380649e-23*(temper + 273.15)/1.602177e-19

.control
* steps of at most 0.2 us: at 0.5 us the limiter switching on the start-up overshoot stopped the simulator
tran 0.2u 2550u
* plateau ends: 1.5 to 2.2 V at 1 uA, then 2.2 back to 1.5 V at 60 uA
let vmax = 0
let vmin = 10
foreach t 300u 450u 600u 750u 900u 1050u 1200u 1350u 1500u 1650u 1800u 1950u 2100u 2250u 2400u 2550u
  meas tran vnow find v(vout) at=$t
  if vnow > vmax
    let vmax = vnow
  end
  if vnow < vmin
    let vmin = vnow
  end
end
let reg_mv = (vmax - vmin)*1000
print vmax vmin reg_mv

* The core's inner nets are named as on its schematic in both views (make extract writes the
* extracted core's block nets so).
* headroom chain at 1.5 V and 60 uA, where V2 is lowest: the amplifier's output floor (its tail
* plus 4 Ut), the common-gate device above x, and the follower's drain-source voltage
meas tran v1_v find v(xdut.xcore.v1) at=2550u
meas tran v2_v find v(xdut.v2) at=2550u
meas tran tail_v find v(xdut.xcore.xea.tail) at=2550u
meas tran ut4_v find v(ut4) at=2550u
meas tran x_v find v(xdut.xcore.xcb.x) at=2550u
meas tran follower_drain_v find v(xdut.xcore.xbuf.drain) at=2550u
let floor_v = tail_v + ut4_v
let v2_margin_v = v2_v - floor_v
let cg_vds_v = v2_v - x_v
let follower_vds_v = v1_v - follower_drain_v
print floor_v v2_margin_v cg_vds_v follower_vds_v
.endc
.end
