* floating node, which ngspice names before its stepping fails
v1 in 0 1
r1 in out 1k
c1 float 0 1p
r2 float2 float 1k
.control
tran 1p 10p
echo "epcrit_done = 1"
quit
.endc
.end
