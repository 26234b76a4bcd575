* Pairs whose xn1 has no single BSIM4 instance in the kit
.subckt pair_unknown q qb vdd vss
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 q qb vss vss sky130_fd_pr__nfet_01v8_missing w=0.42 l=0.15
.ends pair_unknown

.subckt pair_resistor q qb vdd vss
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 q qb vss vss sky130_fd_pr__res_generic_po w=0.42 l=0.15
.ends pair_resistor

.subckt pair_dummy q qb vdd vss
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 q qb vss vss sky130_fd_pr__rf_nfet_01v8_bm02w1p65l0p15 w=1.65 l=0.15
.ends pair_dummy
