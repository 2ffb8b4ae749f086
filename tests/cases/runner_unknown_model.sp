* runner: a transistor whose model is not defined
V1 a 0 1
M1 a a 0 0 nomodel w=1u l=1u
.control
op
print v(a)
.endc
.end
