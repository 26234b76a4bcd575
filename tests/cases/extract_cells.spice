* Devices the geometry reader must refuse
.subckt wide_special a b
x1 a b 0 0 sky130_fd_pr__special_nfet_01v8 w=1.0 l=0.15
.ends wide_special

.subckt zero_width a b
x1 a b 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
x2 b a 0 0 sky130_fd_pr__nfet_01v8 w=0 l=0.15
.ends zero_width

.subckt other_flavour a b
x1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends other_flavour

.subckt kit_units a b
x1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1e+06u
+ l=150000u
x2 a b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kit_units
