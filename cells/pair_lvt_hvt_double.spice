* Cross-coupled inverters, nfet_01v8_lvt and pfet_01v8_hvt at W/L 0.84/0.15 um
.subckt pair_lvt_hvt_double q qb vdd vss
xn1 q qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn2 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends pair_lvt_hvt_double
