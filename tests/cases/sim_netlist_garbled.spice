* a test input for layout/sim_netlist.py: a MOS device with three nets
.subckt core VIN GND OUT
X0 OUT VIN VIN sg13_hv_pmos w=4u l=1u
.ends core
