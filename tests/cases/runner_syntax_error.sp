* runner: a resistor line without a value (ngspice ignores it and exits 0)
V1 a 0 1
R1 a 0
.control
op
print v(a)
.endc
.end
