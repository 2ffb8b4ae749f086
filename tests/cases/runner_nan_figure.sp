* runner: a figure that is nan
V1 a 0 1
R1 a 0 1k
.control
op
echo "i_r1 = nan"
.endc
.end
