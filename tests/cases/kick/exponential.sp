kick_exponential: 100 mV drop at 100.2 ns back with a 20 ns time constant
* ============================================================================
* exponential.sp: single-pole vcmi recovery
* ============================================================================

bvcmi  vcmi  0  v = 0.8 - (time > 100.2n ? 0.1 * exp(-(time - 100.2n) / 20n) : 0)
rload  vcmi  0  1k

.control
set num_threads=1
tran 0.1n 200n 0 0.1n
.endc

.include kick.spice

.end
