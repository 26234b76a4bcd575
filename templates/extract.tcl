# Magic extraction of @CELL@ into the run folder, capacitance only
load @LAYOUT@
select top cell
extract path .
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice rthresh 0

# NETLISTS, with capacitors for simulation and without for the match
ext2spice cthresh 0
ext2spice -o @CELL@.spice
ext2spice cthresh infinite
ext2spice -o @CELL@_lvs.spice
quit -noprompt
