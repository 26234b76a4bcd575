* A trial passes where the output settles at its new rail with its delay pushed out by
* no more than push_out over d_far, or where d_far is not known yet
let verdict = 0
if settled = 1
  if d_far = sentinel
    let verdict = 1
  else
    if delay <= (1 + push_out) * d_far
      let verdict = 1
    end
  end
end
