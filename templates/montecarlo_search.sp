* UPSET @UPSET@
alter vtarget dc = @TARGET@
alter esign gain = @DIRECTION@
@BIAS@
set bisect_label = "@UPSET@"
let q_nominal = @NOMINAL@
let lo = bracket_low * q_nominal
let hi = bracket_high * q_nominal
let bound = rel_bound * q_nominal
if bound < abs_bound
  let bound = abs_bound
end
@BISECT@

let epcrit_qlo_@UPSET@ = lo
let epcrit_qhi_@UPSET@ = hi
let epcrit_steps_@UPSET@ = steps
let epcrit_widened_@UPSET@ = widened
print epcrit_qlo_@UPSET@
print epcrit_qhi_@UPSET@
print epcrit_steps_@UPSET@
print epcrit_widened_@UPSET@
