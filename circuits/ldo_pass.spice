* ldo_pass: PMOS pass device

.subckt ldo_pass VIN GATE VOUT
XMP VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ source-gate 0.71 V at 60 uA, ss_cold; gate-drain 50 fF
.ends ldo_pass
