* stand-in corner file, reaching its card as the kit's corners do
.include "../../../libs.ref/sky130_fd_pr/spice/stand_in_card__tt.spice"
