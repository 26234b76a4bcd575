* A stand-in for sky130_fd_sc_hd__dfxtp_2 made of known capacitors, for the hand
* calculation of pin capacitance: CLK carries 2 fF and D 1 fF to ground.
.subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q
c1 CLK VGND 2f
c2 D VGND 1f
r1 Q VGND 1k
.ends
