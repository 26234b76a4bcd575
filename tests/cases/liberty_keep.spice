* A stand-in for sky130_fd_sc_hd__dlxtp_1 whose output shows a known glitch when D rises
* after the latch closes: half the supply before 0.7050 ns, 50 ps after the closing edge
* of the hold search at 10 ps slews, and the share that the test puts for @GLITCH@ after it.
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
bq q VGND v = v(d) > 0.9 ? (time < 0.7050e-9 ? 0.9 : @GLITCH@ * 1.8) : 0
rq q VGND 1k
cd D VGND 1f
cg GATE VGND 1f
.ends
