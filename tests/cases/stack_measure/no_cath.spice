* stack measure case: the deck has no node cath
* expect error
Vout out 0 pwl(0 0 10n 6)
Rload out 0 1k
