* Stand-in storage pair without feedback, for decks whose levels come from elsewhere
.subckt synthetic q qb vss
rq q vss 1meg
rqb qb vss 1meg
.ends synthetic
