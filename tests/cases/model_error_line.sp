model test: a control section that reports an error of its own
V1 in 0 dc 1
R1 in 0 1k
.control
op
echo Error: the supply is out of range
.endc
.end
