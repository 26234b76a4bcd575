* independent transient of pair_svt_min, plain current source, no search
.include header.spice
.include circuit.spice
vsup vdd 0 {vdd}
xdut q qb vdd 0 pair_svt_min
iinj @FROM@ @TO@ exp(0 @AMPLITUDE@ 100p 5p 100p 50p)
.ic v(q)=@Q_LEVEL@ v(qb)=@QB_LEVEL@

.control
tran 1p 2.1n 0 1p
meas tran q_end find v(q) at=2.1n
meas tran qb_end find v(qb) at=2.1n
let epcrit_q_end = q_end
let epcrit_qb_end = qb_end
print epcrit_q_end
print epcrit_qb_end
echo "epcrit_done = 1"
quit
.endc
.end
