* run reading, an alter of a device that does not exist
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
alter r3 resistance = 2k
op
let epcrit_vout = v(out)
print epcrit_vout
echo "epcrit_done = 1"
quit
.endc
.end
