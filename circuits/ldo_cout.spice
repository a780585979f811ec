* ldo_cout: output capacitor, the regulator's only storage
.subckt ldo_cout VOUT GND
* 32 plates of 72.1 um square, 7.81 pF each, 249.9 pF in all; each stays under the 5625 um2 MIM area limit
XC1 VOUT GND cap_cmim w=72.1u l=72.1u     $ 1 of 32
XC2 VOUT GND cap_cmim w=72.1u l=72.1u     $ 2 of 32
XC3 VOUT GND cap_cmim w=72.1u l=72.1u     $ 3 of 32
XC4 VOUT GND cap_cmim w=72.1u l=72.1u     $ 4 of 32
XC5 VOUT GND cap_cmim w=72.1u l=72.1u     $ 5 of 32
XC6 VOUT GND cap_cmim w=72.1u l=72.1u     $ 6 of 32
XC7 VOUT GND cap_cmim w=72.1u l=72.1u     $ 7 of 32
XC8 VOUT GND cap_cmim w=72.1u l=72.1u     $ 8 of 32
XC9 VOUT GND cap_cmim w=72.1u l=72.1u     $ 9 of 32
XC10 VOUT GND cap_cmim w=72.1u l=72.1u    $ 10 of 32
XC11 VOUT GND cap_cmim w=72.1u l=72.1u    $ 11 of 32
XC12 VOUT GND cap_cmim w=72.1u l=72.1u    $ 12 of 32
XC13 VOUT GND cap_cmim w=72.1u l=72.1u    $ 13 of 32
XC14 VOUT GND cap_cmim w=72.1u l=72.1u    $ 14 of 32
XC15 VOUT GND cap_cmim w=72.1u l=72.1u    $ 15 of 32
XC16 VOUT GND cap_cmim w=72.1u l=72.1u    $ 16 of 32
XC17 VOUT GND cap_cmim w=72.1u l=72.1u    $ 17 of 32
XC18 VOUT GND cap_cmim w=72.1u l=72.1u    $ 18 of 32
XC19 VOUT GND cap_cmim w=72.1u l=72.1u    $ 19 of 32
XC20 VOUT GND cap_cmim w=72.1u l=72.1u    $ 20 of 32
XC21 VOUT GND cap_cmim w=72.1u l=72.1u    $ 21 of 32
XC22 VOUT GND cap_cmim w=72.1u l=72.1u    $ 22 of 32
XC23 VOUT GND cap_cmim w=72.1u l=72.1u    $ 23 of 32
XC24 VOUT GND cap_cmim w=72.1u l=72.1u    $ 24 of 32
XC25 VOUT GND cap_cmim w=72.1u l=72.1u    $ 25 of 32
XC26 VOUT GND cap_cmim w=72.1u l=72.1u    $ 26 of 32
XC27 VOUT GND cap_cmim w=72.1u l=72.1u    $ 27 of 32
XC28 VOUT GND cap_cmim w=72.1u l=72.1u    $ 28 of 32
XC29 VOUT GND cap_cmim w=72.1u l=72.1u    $ 29 of 32
XC30 VOUT GND cap_cmim w=72.1u l=72.1u    $ 30 of 32
XC31 VOUT GND cap_cmim w=72.1u l=72.1u    $ 31 of 32
XC32 VOUT GND cap_cmim w=72.1u l=72.1u    $ 32 of 32
.ends
