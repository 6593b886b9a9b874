* Seed for the 10 MHz search after a 5 MHz search has left "best", to be followed by
* the search fragment. The 10 MHz code lies within a few codes of twice the 5 MHz code
* at every corner, so a scan of four codes each side of that seed, moved while its best
* code is at an edge, stands in for a second bisection.
.control
let seed = 2 * best
let seedspan = 4
let target = 10e6
set search_seed
.endc
