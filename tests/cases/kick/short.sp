kick_short: a transient that stops at 150 ns, before the tail window ends
* ============================================================================
* short.sp: truncated run
* ============================================================================

bvcmi  vcmi  0  v = 0.8 - (time > 100.2n ? 0.1 * exp(-(time - 100.2n) / 20n) : 0)
rload  vcmi  0  1k

.control
set num_threads=1
tran 0.1n 150n 0 0.1n
.endc

.include kick.spice

.end
