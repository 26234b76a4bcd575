* SEARCH LIMITS
let q_start = @Q_START@
let max_doublings = @MAX_DOUBLINGS@
let max_steps = @MAX_STEPS@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@

let lo = 0
let hi = q_start
let bound = 0
let doublings = 0
let steps = 0
let phase = 0

* phase 0 checks the state at zero charge, 1 doubles, 2 bisects, 3 is done
while phase < 3
@TRIAL@

  if phase = 0
    if (node_start < state_level) | (comp_start < state_level) | (node_end < state_level) | (comp_end < state_level)
      echo "epcrit_error = initial state $&node_start $&comp_start $&node_end $&comp_end"
      quit
    end
    let phase = 1
    let q_try = hi
  else
    if phase = 1
      if verdict = 1
        let phase = 2
      else
        if doublings >= max_doublings
          let epcrit_unflipped = hi
          print epcrit_unflipped
          let phase = 3
        else
          let lo = hi
          let hi = 2 * hi
          let doublings = doublings + 1
          let q_try = hi
        end
      end
    else
      let steps = steps + 1
      if verdict = 1
        let hi = q_try
      else
        let lo = q_try
      end
    end

    if phase = 2
      let bound = rel_bound * hi
      if bound < abs_bound
        let bound = abs_bound
      end
      if hi - lo <= bound
        let phase = 3
      else
        if steps >= max_steps
          let epcrit_count_limit = steps
          print epcrit_count_limit
          let phase = 3
        else
          let q_try = (lo + hi) / 2
        end
      end
    end
  end
end

* RESULT
let epcrit_qlo = lo
let epcrit_qhi = hi
let epcrit_steps = steps
let epcrit_doublings = doublings
let epcrit_qlast = q_try
let epcrit_qdel = q_del
print epcrit_qlo
print epcrit_qhi
print epcrit_steps
print epcrit_doublings
print epcrit_qlast
print epcrit_qdel
echo "epcrit_done = 1"
quit
