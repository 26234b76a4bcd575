* SYNTHETIC RUN AT q_try
* Stands in for a transient of v(@NODE@) and v(@COMPLEMENT@); both placeholders are
* named here because the trial fill wants every one of its values used. The circuit
* gives q_threshold, the hold and flip shares and the stored value by .csparam.
let verdict = 0
let node_share = hold_node
let comp_share = hold_comp
if q_try >= q_threshold
  let verdict = 1
  let node_share = flip_node
  let comp_share = flip_comp
end

* node voltages that give these shares of the way to the stored rail
if stored = 1
  let v_node_start = hold_node * vsupply
  let v_comp_start = (1 - hold_comp) * vsupply
  let v_node_end = node_share * vsupply
  let v_comp_end = (1 - comp_share) * vsupply
else
  let v_node_start = (1 - hold_node) * vsupply
  let v_comp_start = hold_comp * vsupply
  let v_node_end = (1 - node_share) * vsupply
  let v_comp_end = comp_share * vsupply
end
let node_start = @NODE_SHARE_START@
let comp_start = @COMP_SHARE_START@
let node_end = @NODE_SHARE_END@
let comp_end = @COMP_SHARE_END@

* charge leaves a node at 1 and enters a node at 0
let q_del = (1 - 2 * stored) * q_try
