* runner: a good deck, 1 V across 1 kOhm
V1 a 0 1
R1 a 0 1k
.control
op
let i_r1 = -i(v1)
print i_r1
let v_a = v(a)
echo "v_a = $&v_a"
.endc
.end
