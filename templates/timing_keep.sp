* ONE RUN with the searched time at t_try: whether the output keeps its stored value, off
* its rail by no more than push_out of the supply from @T_FROM@ s to @T_TO@ s; its delay
* is taken as 0, and so is that of the far trial
alterparam t_move = $&t_try
reset
tran $&tstep $&tstop 0 $&tmax
let v_peak = sentinel
meas tran v_peak @EXTREME@ v(@OUTPUT@) from=@T_FROM@ to=@T_TO@
if v_peak = sentinel
  echo "epcrit_error = no @EXTREME@ of @OUTPUT@ from @T_FROM@ s to @T_TO@ s with the searched time at $&t_try s"
  quit
end
let settled = 0
if @DEVIATION@ <= push_out
  let settled = 1
end
let delay = 0
destroy all
