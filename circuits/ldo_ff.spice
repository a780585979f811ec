* ldo_ff: feed-forward transconductance on VOUT

.subckt ldo_ff VOUT GND IN NBIAS

* sink from VOUT
XMF VOUT gate GND GND sg13_hv_nmos w=2.1u l=1u ng=7 $ seven units of XND, 0.15 uA; 2.1 um2 for about 6 fF of gate
XCF gate IN cap_cmim w=11.55u l=11.55u $ 0.2 pF from V1

* rest the gate on local
* XR is a weak-inversion pseudo-resistor of about 40 Mohm with under 1 fF. rhigh cannot do this job,
* because at any value that puts the corner under 50 kHz its capacitance to the substrate loads V1
* with 55 to 60 fF. XR restores the gate within about 6 us after V1 kicks it up, but at only about
* 3 mV/us after V1 kicks it down, and Mf is off meanwhile. XK stops the gate 0.5 V below local.
XR gate pg local local sg13_lv_pmos w=0.3u l=4u $ about 40 Mohm, coupling corner 16 to 22 kHz
XRP pg pg local local sg13_lv_pmos w=1u l=1u $ XR's gate a fixed source-gate voltage below local
XRS pg local GND GND sg13_hv_nmos w=0.3u l=6u $ about 6 nA for XRP
XK local local gate GND sg13_hv_nmos w=0.3u l=1u $ off at rest; keeps XR within its rating

* copy NBIAS privately, so V1's signal stays off the shared node
XSNK pdiode NBIAS GND GND sg13_hv_nmos w=2u l=4u $ one N unit, 25 nA
XPD pdiode pdiode VOUT VOUT sg13_hv_pmos w=4u l=4u $ one P unit as the diode
XPM local pdiode VOUT VOUT sg13_hv_pmos w=4u l=4u $ one P unit into local
XND local local GND GND sg13_hv_nmos w=0.3u l=1u $ Mf's unit as the diode
.ends ldo_ff
