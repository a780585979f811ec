skoldo LV device stress bench
.include ../circuits/skoldo.spice

* Every sg13_lv device must see at most 1.2 V across any pair of its terminals in every state at a
* 2.2 V input. Three runs, each a 10 us input ramp to {vdd} (2.2 V by the row): the reference
* missing (VREF at 0), VOUT held at 0 V with the reference present, and the plain start-up with the
* reference present. The figure is the largest pair voltage over all three.
.param vrefv=0 rhold=1e12
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vin 1
VREFS refs 0 dc {vrefv}
RREF refs vref 100k
CREF vref 0 1p
ILOAD vout 0 pwl(0 0 10u 1u)
RHOLD vout 0 {rhold}

XDUT vin vout vref 0 skoldo

.control
let worst = 0
* case 1: reference missing; 2: VOUT held at 0 V; 3: plain start-up
foreach case 1 2 3
  if $case = 1
    alterparam vrefv = 0
    alterparam rhold = 1e12
  end
  if $case = 2
    alterparam vrefv = 0.6
    alterparam rhold = 1
  end
  if $case = 3
    alterparam vrefv = 0.6
    alterparam rhold = 1e12
  end
  reset
  tran 0.1u 200u
  * The core's inner nets are named as on its schematic in both views (make extract writes the
  * extracted core's block nets so).
  * worst = max(worst, pair), written as (a + b + |a - b|)/2
  * buffer follower, body on source
  let pair = vecmax(abs(v(xdut.xcore.xbuf.drain) - v(xdut.v2)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xdut.xcore.xbuf.drain) - v(xdut.xcore.v1)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xdut.v2) - v(xdut.xcore.v1)))
  let worst = (worst + pair + abs(worst - pair))/2
  * feed-forward pseudo-resistor and its bias, bodies on local
  let pair = vecmax(abs(v(xdut.xcore.xff.gate) - v(xdut.xcore.xff.pg)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xdut.xcore.xff.gate) - v(xdut.xcore.xff.local)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xdut.xcore.xff.pg) - v(xdut.xcore.xff.local)))
  let worst = (worst + pair + abs(worst - pair))/2
  echo "case $case run"
end
let lv_max_v = worst
print lv_max_v
.endc
.end
