* Cross-coupled inverters, nfet_g5v0d10v5 and pfet_g5v0d10v5 at W/L 0.84/0.50 um
.subckt pair_5v_double q qb vdd vss
xn1 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.50
xp1 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.50
xn2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.50
xp2 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.50
.ends pair_5v_double
