* slow run, a divider read after a two-second wait in .control
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
shell sleep 2
let epcrit_vout = v(out)
print epcrit_vout
echo "epcrit_done = 1"
quit
.endc
.end
