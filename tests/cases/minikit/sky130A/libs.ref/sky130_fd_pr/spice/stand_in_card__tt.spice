* stand-in device card, reached only through corners/tt.spice
.param stand_in_card_u0=0.03
