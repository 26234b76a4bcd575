* BISECTION
* phase 0 tries the low end, 1 the high end, 2 bisects, 3 is done
let hi_known = 0
let widened = 0
let steps = 0
let phase = 0
let q_try = lo
while phase < 3
  @TRIAL@

  * The state is checked on low-end trials only. The measure at the pulse start already
  * sees part of the pulse, in proportion to the charge, so a widened high end could
  * read as a wrong state. The end state is checked too where the low end is zero charge.
  if phase = 0
    if (node_start < state_level) | (comp_start < state_level) | (check_end & ((node_end < state_level) | (comp_end < state_level)))
      echo "epcrit_error = $bisect_label initial state $&node_start $&comp_start $&node_end $&comp_end at $&q_try fC"
      quit
    end
    if verdict = 0
      let phase = 1
      if hi_known = 1
        let phase = 2
      end
    else
      if widened >= max_widenings
        echo "epcrit_error = $bisect_label still flips at $&q_try fC after $&widened widenings"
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
          if limits_fail = 1
            echo "epcrit_error = $bisect_label still holds at $&hi fC after $&widened widenings"
            quit
          end
          let epcrit_unflipped = hi
          print epcrit_unflipped
          let phase = 3
        else
          let lo = hi
          let hi = 2 * hi
          let widened = widened + 1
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
  end

  if phase = 0
    let q_try = lo
  end
  if phase = 1
    let q_try = hi
  end
  if phase = 2
    if bound_follows_hi = 1
      let bound = rel_bound * hi
      if bound < abs_bound
        let bound = abs_bound
      end
    end
    if hi - lo <= bound
      let phase = 3
    else
      if steps >= max_steps
        if limits_fail = 1
          echo "epcrit_error = $bisect_label bracket $&lo to $&hi fC is wider than $&bound fC after $&steps steps"
          quit
        end
        let epcrit_count_limit = steps
        print epcrit_count_limit
        let phase = 3
      else
        let q_try = (lo + hi) / 2
      end
    end
  end
end
