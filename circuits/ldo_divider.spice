* ldo_divider: feedback divider, gain of 2
* Two strings of eight 750 kohm rhigh segments, 12 Mohm in all, 0.1 uA at 1.2 V; each half shunted by a MIM.
.subckt ldo_divider VOUT FB GND

* upper string, eight 750 kohm segments; w=0.5u keeps each narrow, and 231.6u sets 750 kohm at tt
XRU1 VOUT u1 GND rhigh w=0.5u l=231.6u        $ 1 of 8
XRU2 u1 u2 GND rhigh w=0.5u l=231.6u          $ 2 of 8
XRU3 u2 u3 GND rhigh w=0.5u l=231.6u          $ 3 of 8
XRU4 u3 u4 GND rhigh w=0.5u l=231.6u          $ 4 of 8
XRU5 u4 u5 GND rhigh w=0.5u l=231.6u          $ 5 of 8
XRU6 u5 u6 GND rhigh w=0.5u l=231.6u          $ 6 of 8
XRU7 u6 u7 GND rhigh w=0.5u l=231.6u          $ 7 of 8
XRU8 u7 FB GND rhigh w=0.5u l=231.6u          $ 8 of 8

* lower string, eight of the same segment
XRL1 FB l1 GND rhigh w=0.5u l=231.6u          $ 1 of 8
XRL2 l1 l2 GND rhigh w=0.5u l=231.6u          $ 2 of 8
XRL3 l2 l3 GND rhigh w=0.5u l=231.6u          $ 3 of 8
XRL4 l3 l4 GND rhigh w=0.5u l=231.6u          $ 4 of 8
XRL5 l4 l5 GND rhigh w=0.5u l=231.6u          $ 5 of 8
XRL6 l5 l6 GND rhigh w=0.5u l=231.6u          $ 6 of 8
XRL7 l6 l7 GND rhigh w=0.5u l=231.6u          $ 7 of 8
XRL8 l7 GND GND rhigh w=0.5u l=231.6u         $ 8 of 8

* shunt plates, top plate on FB
* FB also carries the strings' own capacitance to the substrate and the amplifier's 0.28 pF, so the
* lower plate is smaller than the upper one. With the lower plate at 0.5 pF the ratio fell to 0.39
* above the strings' corner, FB lagged VOUT by tens of mV on the start-up's landing and VOUT
* overshot past 5 % at the typical process at 0 C. With the ratio made flat (0.2 pF below) the
* detector's kick let go earlier and the held start-up at ss_cold came in late (design notes,
* failure 77).
XCU FB VOUT cap_cmim w=20u l=20u              $ about 0.6 pF across the upper string
XCL FB GND cap_cmim w=15u l=15u               $ about 0.34 pF: a ratio of 0.47 at 30 kHz and 0.44 from 100 kHz to 1 MHz (tt, 0.28 pF on FB)
.ends
