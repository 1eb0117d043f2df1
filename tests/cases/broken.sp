broken: an instance of a subcircuit that no file defines
vin in 0 1
xamp in out missing_amplifier
r1 out 0 1k
.control
op
echo "gain = 1"
.endc
.end
