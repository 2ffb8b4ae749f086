* runner: a transient far longer than any time-out
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
tran 1f 1
.endc
.end
