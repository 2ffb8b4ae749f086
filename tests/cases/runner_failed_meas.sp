* runner: a measure that never triggers
V1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 20n
meas tran t_cross when v(b)=5 rise=1
print t_cross
.endc
.end
