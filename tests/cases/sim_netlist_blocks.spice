* a test input for layout/sim_netlist.py: nets named after the core's block instances
.subckt core VIN GND OUT G
X0 xcb_sense G VIN VIN sg13_hv_pmos w=4u l=1u
X1 xzz_b xcb_x_1 GND GND sg13_hv_nmos w=1u l=1u
Cw0 xea_tail GND 1e-15
.ends core
