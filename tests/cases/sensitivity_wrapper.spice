* Cross-coupled pair whose nfets sit one subcircuit deeper, at a geometry the kit bins
.subckt pair_wrapper q qb vdd vss
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 q qb vss vss sky130_fd_pr__nfet_g5v0d16v0 w=5 l=0.7
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 qb q vss vss sky130_fd_pr__nfet_g5v0d16v0 w=5 l=0.7
.ends pair_wrapper
