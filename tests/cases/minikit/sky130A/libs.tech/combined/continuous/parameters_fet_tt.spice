* stand-in process parameters
.param stand_in_vth0_shift=0.0
