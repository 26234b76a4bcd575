* Stand-in for the combined library: one section whose corner file includes a card of libs.ref

* Typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include corners/tt.spice
.endl tt
