* SEARCH LIMITS
let q_start = @Q_START@
let max_doublings = @MAX_DOUBLINGS@
let max_steps = @MAX_STEPS@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@

* STEPS OF @INNER@
let delvto_step = @DELVTO_STEP@
let mulu0_up = @MULU0_UP@
let mulu0_down = @MULU0_DOWN@

let delvto_nominal = 0
let mulu0_nominal = -1
let epcrit_delvto_nominal = 0
let epcrit_mulu0_nominal = 0
let step = 0
let lo = 0
let hi = 0
let bound = 0
let doublings = 0
let steps = 0
let phase = 0

* NOMINAL VALUES
op
let delvto_nominal = @INNER@[delvto]
let mulu0_nominal = @INNER@[mulu0]
* A read from a missing instance leaves the vector as it was, so mulu0 starts at -1
if mulu0_nominal < 0
  echo "epcrit_error = no instance @INNER@"
  quit
end
let epcrit_delvto_nominal = delvto_nominal
let epcrit_mulu0_nominal = mulu0_nominal
print epcrit_delvto_nominal
print epcrit_mulu0_nominal

* ONE SEARCH PER STEP
* delvto is stepped about the value the kit's subcircuit set, and mulu0 is set outright.
* A deck of some of the steps passes over the others here and after each step.
let step = 1
@SKIP_STEPS@
while step <= 4
  if step = 1
    set step_name = vt_up
    alter @INNER@[delvto] = delvto_nominal + delvto_step
  end
  if step = 2
    set step_name = vt_down
    alter @INNER@[delvto] = delvto_nominal - delvto_step
  end
  if step = 3
    set step_name = beta_up
    alter @INNER@[mulu0] = mulu0_up
  end
  if step = 4
    set step_name = beta_down
    alter @INNER@[mulu0] = mulu0_down
  end

  let lo = 0
  let hi = q_start
  let bound = 0
  let doublings = 0
  let steps = 0
  let phase = 0
  let q_try = 0

  * phase 0 checks the state at zero charge, 1 doubles, 2 bisects, 3 is done
  while phase < 3
@TRIAL@

    if phase = 0
      if (node_start < state_level) | (comp_start < state_level) | (node_end < state_level) | (comp_end < state_level)
        echo "epcrit_error = $step_name: initial state $&node_start $&comp_start $&node_end $&comp_end"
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
            echo "epcrit_error = $step_name: no flip at $&hi fC after $&doublings doublings"
            quit
          end
          let lo = hi
          let hi = 2 * hi
          let doublings = doublings + 1
          let q_try = hi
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
            echo "epcrit_error = $step_name: bracket $&lo to $&hi fC is wider than $&bound fC after $&steps steps"
            quit
          end
          let q_try = (lo + hi) / 2
        end
      end
    end
  end

  let epcrit_qlo_{$step_name} = lo
  let epcrit_qhi_{$step_name} = hi
  let epcrit_steps_{$step_name} = steps
  let epcrit_doublings_{$step_name} = doublings
  print epcrit_qlo_{$step_name}
  print epcrit_qhi_{$step_name}
  print epcrit_steps_{$step_name}
  print epcrit_doublings_{$step_name}

  alter @INNER@[delvto] = delvto_nominal
  alter @INNER@[mulu0] = mulu0_nominal
  let step = step + 1
@SKIP_STEPS@
end

echo "epcrit_done = 1"
quit
