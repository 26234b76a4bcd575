* SEARCH LIMITS
* The trial passes where the output settles at its new rail with its delay pushed out by
* no more than push_out over d_far, the delay with the searched time at t_far. A larger
* time passes. The bracket starts at estimate +- width, never below floor nor above the
* deck's span.
let t_far = @T_FAR@
let estimate = @ESTIMATE@
let width = @WIDTH@
let floor = @FLOOR@
let span_low = @SPAN_LOW@
let span_high = @SPAN_HIGH@
let resolution = @RESOLUTION@
let push_out = @PUSH_OUT@
let max_widenings = @MAX_WIDENINGS@
let max_steps = @MAX_STEPS@

* RUN STATE
* Vectors made before the first analysis live in the const plot and outlive the
* transient plots, which each run destroys, so the search's vectors are made here.
let t_try = t_far
let d_far = sentinel
let delay = sentinel
let verdict = -1
let v_from = 0
let v_to = 0
let share_from = 0
let share_to = 0
let t_mid = 0
let v_peak = 0
let settled = 0
let lo = 0
let hi = 0
let d_hi = sentinel
let widened = 0
let steps = 0
let phase = 0
let at_floor = 0

* phase -1 runs the far edge, 0 tries the bracket's passing end, 1 its failing end,
* 2 bisects, 3 is done
let phase = -1
while phase < 3
  if (t_try < span_low) | (t_try > span_high)
    echo "epcrit_error = the searched time $&t_try s leaves the deck's span from $&span_low s to $&span_high s"
    quit
  end
  @TRIAL@
  @VERDICT@
  if phase = -1
    if verdict = 0
      echo "epcrit_error = the output does not settle at its new rail with the searched time far, at $&t_far s"
      quit
    end
    let d_far = delay
    let hi = estimate + width
    if hi > span_high
      let hi = span_high
    end
    let lo = estimate - width
    if lo < floor
      let lo = floor
    end
    let phase = 0
    let t_try = hi
  else
    if phase = 0
      if verdict = 1
        let d_hi = delay
        let phase = 1
        let t_try = lo
      else
        if widened >= max_widenings
          echo "epcrit_error = the bracket's passing end $&hi s still fails after $&widened widenings"
          quit
        end
        let lo = hi
        let width = 2 * width
        let hi = estimate + width
        if hi > span_high
          let hi = span_high
        end
        let widened = widened + 1
        let t_try = hi
      end
    else
      if phase = 1
        if verdict = 0
          let phase = 2
        else
          let hi = lo
          let d_hi = delay
          if lo <= floor
            let at_floor = 1
            let phase = 3
          else
            if widened >= max_widenings
              echo "epcrit_error = the bracket's failing end $&lo s still passes after $&widened widenings"
              quit
            end
            let width = 2 * width
            let lo = estimate - width
            if lo < floor
              let lo = floor
            end
            let widened = widened + 1
            let t_try = lo
          end
        end
      else
        let steps = steps + 1
        if verdict = 1
          let hi = t_try
          let d_hi = delay
        else
          let lo = t_try
        end
      end
    end
  end
  if phase = 2
    if hi - lo <= resolution
      let phase = 3
    else
      if steps >= max_steps
        echo "epcrit_error = the bracket $&lo s to $&hi s is wider than $&resolution s after $&steps steps"
        quit
      end
      let t_try = (lo + hi) / 2
    end
  end
end

* RESULT
let epcrit_t_lo = lo
let epcrit_t_hi = hi
let epcrit_d_far = d_far
let epcrit_d_hi = d_hi
let epcrit_steps = steps
let epcrit_widenings = widened
let epcrit_at_floor = at_floor
print epcrit_t_lo
print epcrit_t_hi
print epcrit_d_far
print epcrit_d_hi
print epcrit_steps
print epcrit_widenings
print epcrit_at_floor
echo "epcrit_done = 1"
quit
