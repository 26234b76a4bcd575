* CHECK LIMITS
* The far edge runs first, then the searched time at the high end of the range that the
* least passing time must lie in and, where that passes, at its low end. Outside is 0
* when the high end passes and the low end fails, 1 when the high end fails and -1 when
* the low end passes. A low end at the floor that passes puts the least passing time at
* the floor, inside the range.
let t_far = @T_FAR@
let t_low = @T_LOW@
let t_high = @T_HIGH@
let floor = @FLOOR@
let span_low = @SPAN_LOW@
let span_high = @SPAN_HIGH@
let push_out = @PUSH_OUT@

* RUN STATE
* made before the first analysis, as in a search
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
let d_high = sentinel
let outside = 0
let at_floor = 0
if t_high > span_high
  let t_high = span_high
end
if t_low < floor
  let t_low = floor
end

* stage 0 runs the far edge, 1 the high end, 2 the low end, 3 is done
let stage = 0
while stage < 3
  if (t_try < span_low) | (t_try > span_high)
    echo "epcrit_error = the searched time $&t_try s leaves the deck's span from $&span_low s to $&span_high s"
    quit
  end
  @TRIAL@
  @VERDICT@
  if stage = 0
    if verdict = 0
      echo "epcrit_error = the output does not settle at its new rail with the searched time far, at $&t_far s"
      quit
    end
    let d_far = delay
    let stage = 1
    let t_try = t_high
  else
    if stage = 1
      if verdict = 0
        let outside = 1
        let stage = 3
      else
        let d_high = delay
        let stage = 2
        let t_try = t_low
      end
    else
      if verdict = 1
        if t_low <= floor
          let at_floor = 1
        else
          let outside = -1
        end
      end
      let stage = 3
    end
  end
end

* RESULT
let epcrit_outside = outside
let epcrit_d_far = d_far
let epcrit_d_high = d_high
let epcrit_at_floor = at_floor
print epcrit_outside
print epcrit_d_far
print epcrit_d_high
print epcrit_at_floor
echo "epcrit_done = 1"
quit
