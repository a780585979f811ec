* passive stand-ins for two blocks, for the model's block benches

.subckt ldo_divider top tap bottom
R1 top tap 4meg
C1 top tap 80f
R2 tap bottom 3.2meg
C2 tap bottom 110f
C3 top bottom 300f
.ends ldo_divider

.subckt ldo_bias vin gnd nbias pbias
R1 pbias vin 1meg
C1 pbias vin 2p
C2 pbias gnd 500f
R2 nbias gnd 10meg
.ends ldo_bias
