* a test input for layout/sim_netlist.py: two shorted dummies and two parallel fingers among kept devices
.subckt core VIN GND OUT G
X0 OUT G VIN VIN sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X1 VIN VIN VIN VIN sg13_hv_pmos ad=2p pd=8u as=0.2n ps=2m w=8u l=10u pre_layout=0
X2 GND GND GND GND sg13_hv_nmos ad=4p pd=25u
+ as=0 ps=0 w=12.5u l=10u pre_layout=0
X3 GND GND GND OUT sg13_hv_nmos w=1u l=1u
X4 OUT VIN cap_cmim l=10u w=10u
X5 G G G G rhigh l=10u w=0.5u b=0
X6 OUT G GND GND sg13_hv_nmos ad=2p pd=9u as=1p ps=4.5u w=12.5u l=10u pre_layout=0
X7 OUT G GND GND sg13_hv_nmos ad=2p pd=9u as=0 ps=0 w=12.5u l=10u pre_layout=0
X8 OUT G GND GND sg13_hv_nmos ad=2p pd=9u as=1p ps=4.5u w=12.5u l=5u pre_layout=0
Cw0 OUT GND 1e-15
.ends core
