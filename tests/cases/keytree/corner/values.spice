* Nominal values
.param rload=10k
.param cload=2f
