divider: a resistor divider that prints a figure named like an error
vin in 0 1
r1 in mid 1k
r2 mid 0 1k
.control
op
let code_error = v(mid) * 2 - 1
echo "code_error = $&code_error"
echo "half_v = $&v(mid)"
.endc
.end
