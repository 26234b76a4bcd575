* run reading, a figure printed with its unit
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let vout = v(out)
echo "epcrit_vout = $&vout V"
echo "epcrit_done = 1"
quit
.endc
.end
