spice_run test: a divider with a known answer (v_out = 0.25)
V1 a 0 1
R1 a b 3k
R2 b 0 1k
.control
op
let v_out = v(b)
echo "v_out = $&v_out"
.endc
.end
