kind = "cells"
kit = "sky130"
[library]
cells = ["sky130_fd_sc_hd__dlxtp_1"]
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"
schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
