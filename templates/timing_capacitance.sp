* ONE RUN: the charge that the pin's source delivers over its second rising and falling ramp
tran $&tstep $&tstop 0 $&tmax
let q_rise = sentinel
let q_fall = sentinel
meas tran q_rise integ i(@SOURCE@) from=@RISE_FROM@ to=@RISE_TO@
meas tran q_fall integ i(@SOURCE@) from=@FALL_FROM@ to=@FALL_TO@
if (q_rise = sentinel) | (q_fall = sentinel)
  echo "epcrit_error = no charge of @SOURCE@ over its ramps"
  quit
end
* ngspice's source current flows into its positive node, so a source that charges the pin reads negative
let epcrit_charge_rise = -q_rise
let epcrit_charge_fall = q_fall
print epcrit_charge_rise
print epcrit_charge_fall
echo "epcrit_done = 1"
quit
