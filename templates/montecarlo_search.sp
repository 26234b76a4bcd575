* UPSET @UPSET@
alter vtarget dc = @TARGET@
alter esign gain = @DIRECTION@
@BIAS@
let q_nominal = @NOMINAL@
let lo = bracket_low * q_nominal
let hi = bracket_high * q_nominal
let bound = rel_bound * q_nominal
if bound < abs_bound
  let bound = abs_bound
end
let hi_known = 0
let widened = 0
let steps = 0
let phase = 0
let q_try = lo

* phase 0 tries the low end, 1 the high end, 2 bisects, 3 is done
while phase < 3
@TRIAL@

  * The state is checked on low-end trials only. The measure at the pulse start already
  * sees part of the pulse, in proportion to the charge, so a widened high end could
  * read as a wrong state.
  if phase = 0
    if (node_start < state_level) | (comp_start < state_level)
      echo "epcrit_error = @UPSET@ initial state $&node_start $&comp_start at $&q_try fC"
      quit
    end
    if verdict = 0
      let phase = 1
      if hi_known = 1
        let phase = 2
      end
    else
      if widened >= max_widenings
        echo "epcrit_error = @UPSET@ still flips at $&q_try fC after $&widened widenings"
        quit
      end
      let hi = lo
      let hi_known = 1
      let lo = lo / 2
      let widened = widened + 1
    end
  else
    if phase = 1
      if verdict = 1
        let phase = 2
      else
        if widened >= max_widenings
          echo "epcrit_error = @UPSET@ still holds at $&q_try fC after $&widened widenings"
          quit
        end
        let lo = hi
        let hi = 2 * hi
        let widened = widened + 1
      end
    else
      let steps = steps + 1
      if verdict = 1
        let hi = q_try
      else
        let lo = q_try
      end
    end
  end

  if phase = 0
    let q_try = lo
  end
  if phase = 1
    let q_try = hi
  end
  if phase = 2
    if hi - lo <= bound
      let phase = 3
    else
      if steps >= max_steps
        echo "epcrit_error = @UPSET@ bracket $&lo to $&hi fC after $&steps steps"
        quit
      end
      let q_try = (lo + hi) / 2
    end
  end
end

let epcrit_qlo_@UPSET@ = lo
let epcrit_qhi_@UPSET@ = hi
let epcrit_steps_@UPSET@ = steps
let epcrit_widened_@UPSET@ = widened
print epcrit_qlo_@UPSET@
print epcrit_qhi_@UPSET@
print epcrit_steps_@UPSET@
print epcrit_widened_@UPSET@
