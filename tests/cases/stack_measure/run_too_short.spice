* stack measure case: the transient ends before the last cycle
* expect error
* stop 20n
Vcath cath 0 pwl(0 0 1.4n 0 2.4n 6.2 4.1n 6.2 4.6n 0)
Rload cath 0 1k
