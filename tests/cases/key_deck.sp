* deck key test
.include @MODELS@
v1 in 0 1.8
r1 in out {rload}
d1 out 0 dtest
c1 out 0 {cload}
.control
op
quit
.endc
.end
