model test: a printed figure whose name begins with error
V1 in 0 dc 1
R1 in 0 1k
.control
op
let error_pct = 0.5
print error_pct
.endc
.end
