* Cross-coupled pair whose nfets are a kit device with its BSIM4 instance one subcircuit deeper
.subckt pair_deep q qb vdd vss
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 q qb vss vss sky130_fd_pr__nfet_g5v0d16v0 w=0.42 l=0.5
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 qb q vss vss sky130_fd_pr__nfet_g5v0d16v0 w=0.42 l=0.5
.ends pair_deep
