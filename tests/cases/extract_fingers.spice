* Kit-style device cards with fingers, multipliers and layout parameters
.subckt hold_fingers a b c d vgnd
XI58 a d c vgnd sky130_fd_pr__nfet_05v0_nvt m=4 w=1.0 l=0.9 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
XI59 b d c vgnd sky130_fd_pr__nfet_05v0_nvt m=4 w=1.0 l=0.9 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ends hold_fingers

.subckt multiplied a b
XI1 a b 0 0 sky130_fd_pr__nfet_05v0_nvt m=1 w=1.0 l=0.9 mult=1
XI2 b a 0 0 sky130_fd_pr__nfet_05v0_nvt m=1 w=1.0 l=0.9 mult=2
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ends multiplied

.subckt split_fingers a b
XI1 a b 0 0 sky130_fd_pr__nfet_05v0_nvt m=0.5 w=1.0 l=0.9 mult=1
.ends split_fingers

.subckt folded a b
XI1 a b 0 0 sky130_fd_pr__nfet_05v0_nvt m=1 w=1.0 l=0.9 mult=1
XI2 b a 0 0 sky130_fd_pr__nfet_05v0_nvt m=1 nf=2 w=1.0 l=0.9 mult=1
.ends folded
