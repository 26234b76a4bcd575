* ONE RUN with the searched time at t_try: whether the output settles at its new rail
* by the end, and its delay
alterparam t_move = $&t_try
reset
tran $&tstep $&tstop 0 $&tmax
let v_from = sentinel
let v_to = sentinel
meas tran v_from find v(@OUTPUT@) at=@T_FROM@
meas tran v_to find v(@OUTPUT@) at=@T_TO@
if (v_from = sentinel) | (v_to = sentinel)
  echo "epcrit_error = no value of @OUTPUT@ at @T_FROM@ s or @T_TO@ s with the searched time at $&t_try s"
  quit
end
let share_from = @SHARE_FROM@
let share_to = @SHARE_TO@
if share_from < 1 - settle_share
  echo "epcrit_error = @OUTPUT@ is not settled at @T_FROM@ s with the searched time at $&t_try s: $&v_from V"
  quit
end
let settled = 0
let delay = sentinel
if share_to >= 1 - settle_share
  let settled = 1
  meas tran t_mid when v(@OUTPUT@)=@V_MID@ @SENSE@=1 td=@T_FROM@
  let delay = t_mid - (@T_IN@)
end
destroy all
