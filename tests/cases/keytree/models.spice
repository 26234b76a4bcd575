* Diode and resistor cards of the deck key tests
.include corner/values.spice
.model dtest d is=1e-14 n=1.05 cjo=2e-15
.model rtest r rsh=100
