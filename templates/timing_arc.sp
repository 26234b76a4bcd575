* ONE RUN: every output edge of the deck, each between settled rails in its phase
tran $&tstep $&tstop 0 $&tmax
@EDGES@
echo "epcrit_done = 1"
quit
