* runner: a figure line whose value is not a number
V1 a 0 1
R1 a 0 1k
.control
op
echo "i_r1 = 1.0.0e-3"
.endc
.end
