* ONE RUN AT q_try
let gain = q_try * coulomb_per_fc / pulse_span
alter ginj gain = gain
let verdict = -1
let ext = 0
let win = window
while verdict < 0
  if ext > max_ext
    echo "epcrit_error = undecided at $&q_try fC"
    quit
  end
  let tstop = tdelay + win
  tran $&tstep $&tstop 0 $&tmax

  let v_node_start = sentinel
  let v_comp_start = sentinel
  let v_node_end = sentinel
  let v_comp_end = sentinel
  let q_in = sentinel
  meas tran v_node_start find v(@NODE@) at=$&tdelay
  meas tran v_comp_start find v(@COMPLEMENT@) at=$&tdelay
  meas tran v_node_end find v(@NODE@) at=$&tstop
  meas tran v_comp_end find v(@COMPLEMENT@) at=$&tstop
  meas tran q_in integ i(vprobe) from=0 to=$&tstop
  if v_node_start = sentinel
    echo "epcrit_error = measure v_node_start"
    quit
  end
  if v_comp_start = sentinel
    echo "epcrit_error = measure v_comp_start"
    quit
  end
  if v_node_end = sentinel
    echo "epcrit_error = measure v_node_end"
    quit
  end
  if v_comp_end = sentinel
    echo "epcrit_error = measure v_comp_end"
    quit
  end
  if q_in = sentinel
    echo "epcrit_error = measure q_in"
    quit
  end

  * share of the way to the stored rail, 1 at that rail and 0 at the other
  let node_start = @NODE_SHARE_START@
  let comp_start = @COMP_SHARE_START@
  let node_end = @NODE_SHARE_END@
  let comp_end = @COMP_SHARE_END@
  let q_del = q_in * fc_per_coulomb
  if (node_end > hold_level) & (comp_end > hold_level)
    let verdict = 0
  end
  if (node_end < flip_level) & (comp_end < flip_level)
    let verdict = 1
  end
  if verdict < 0
    let ext = ext + 1
    let win = 2 * win
  end
  destroy all
end
