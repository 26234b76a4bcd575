* DELIVERED CHARGE AT ONE POINT
let q_try = @Q_PULSE@
@TRIAL@
let epcrit_qdel = q_del
let epcrit_qrequest = q_try
let epcrit_verdict = verdict
print epcrit_qdel
print epcrit_qrequest
print epcrit_verdict
echo "epcrit_done = 1"
quit
