* run reading, a figure that is not a number after an overflow
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let big = 1e308 * v(out)
let huge = big * 1e10
let epcrit_vout = huge - huge
print epcrit_vout
echo "epcrit_done = 1"
quit
.endc
.end
