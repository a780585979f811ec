model test: RC low-pass with a 1 kHz corner
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.155n
.control
set wr_singlescale
set wr_vecnames
ac dec 2 100 10k
wrdata rc.txt v(out) i(V1)
let corner_hz = 1/(2*pi*1k*159.155n)
print corner_hz
.endc
.end
