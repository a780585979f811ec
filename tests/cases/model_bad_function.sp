model test: a control section that calls a function ngspice lacks
V1 in 0 dc 1
R1 in 0 1k
.control
op
let current = undefined_function(1)
print current
.endc
.end
