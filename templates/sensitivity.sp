* SEARCH LIMITS
* Each step searches as the nominal search does, from zero charge up, but a step or
* doubling limit fails the deck.
let q_start = @Q_START@
let max_widenings = @MAX_DOUBLINGS@
let max_steps = @MAX_STEPS@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@
let check_end = 1
let bound_follows_hi = 1
let limits_fail = 1

* STEPS OF @INNER@
let delvto_step = @DELVTO_STEP@
let mulu0_up = @MULU0_UP@
let mulu0_down = @MULU0_DOWN@

let delvto_nominal = 0
let mulu0_nominal = -1
let epcrit_delvto_nominal = 0
let epcrit_mulu0_nominal = 0
let step = 0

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

  set bisect_label = "$step_name:"
  let lo = 0
  let hi = q_start
  @BISECT@

  let epcrit_qlo_{$step_name} = lo
  let epcrit_qhi_{$step_name} = hi
  let epcrit_steps_{$step_name} = steps
  let epcrit_doublings_{$step_name} = widened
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
