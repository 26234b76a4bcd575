* PLAYBACK AT 0.95 Q AND 1.05 Q
let q_found = @Q_FOUND@

let q_try = 0.95 * q_found
@TRIAL@
let epcrit_low_verdict = verdict
let epcrit_low_margin = node_end - hold_level
if comp_end - hold_level < epcrit_low_margin
  let epcrit_low_margin = comp_end - hold_level
end

let q_try = 1.05 * q_found
@TRIAL@
let epcrit_high_verdict = verdict
let epcrit_high_margin = flip_level - node_end
if flip_level - comp_end < epcrit_high_margin
  let epcrit_high_margin = flip_level - comp_end
end

print epcrit_low_verdict
print epcrit_low_margin
print epcrit_high_verdict
print epcrit_high_margin
echo "epcrit_done = 1"
quit
