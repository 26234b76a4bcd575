* run reading, a measure past the end of the transient
v1 in 0 1
r1 in out 1k
c1 out 0 1p
.control
let sentinel = -1e30
tran 1p 100p
let v_end = sentinel
meas tran v_end find v(out) at=200p
if v_end = sentinel
  echo "epcrit_error = measure v_end"
  quit
end
let epcrit_vend = v_end
print epcrit_vend
echo "epcrit_done = 1"
quit
.endc
.end
