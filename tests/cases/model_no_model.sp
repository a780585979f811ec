model test: a transistor whose model is not defined
V1 in 0 dc 1
M1 in in 0 0 undefined_nmos w=1u l=1u
.control
op
print v(in)
.endc
.end
