kick_tail_low_first: a 1.5 mV dip at 150 ns, then a 2.5 mV rise at 170 ns
* ============================================================================
* tail_low_first.sp: unequal excursions after the 40 ns sample
* ============================================================================

vvcmi  vcmi  0  pwl(0 0.8  149n 0.8  150n 0.7985  151n 0.8  169n 0.8  170n 0.8025  171n 0.8  200n 0.8)
rload  vcmi  0  1k

.control
set num_threads=1
tran 0.1n 200n 0 0.1n
.endc

.include kick.spice

.end
