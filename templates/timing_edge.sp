* EDGE @NAME@: @OUTPUT@ @SENSE@s after the input's 50% point at @T_IN@ s
let v_from = sentinel
let v_to = sentinel
meas tran v_from find v(@OUTPUT@) at=@T_FROM@
meas tran v_to find v(@OUTPUT@) at=@T_TO@
if (v_from = sentinel) | (v_to = sentinel)
  echo "epcrit_error = @NAME@: no value of @OUTPUT@ at @T_FROM@ s or @T_TO@ s"
  quit
end
let share_from = @SHARE_FROM@
let share_to = @SHARE_TO@
if (share_from < 1 - settle_share) | (share_to < 1 - settle_share)
  echo "epcrit_error = @NAME@: @OUTPUT@ does not @SENSE@ between settled rails, $&v_from V at @T_FROM@ s and $&v_to V at @T_TO@ s"
  quit
end
meas tran t_mid when v(@OUTPUT@)=@V_MID@ @SENSE@=1 td=@T_FROM@
meas tran t_low when v(@OUTPUT@)=@V_LOW@ @SENSE@=1 td=@T_FROM@
meas tran t_high when v(@OUTPUT@)=@V_HIGH@ @SENSE@=1 td=@T_FROM@
let epcrit_delay_@NAME@ = t_mid - @T_IN@
let epcrit_slew_@NAME@ = @SLEW@
print epcrit_delay_@NAME@
print epcrit_slew_@NAME@
