kick_ringing: fast recovery with a 3 mV ringing that passes rest at 40 ns
* ============================================================================
* ringing.sp: ringing vcmi recovery
* ============================================================================

* The 20 ns sine crosses the rest level at 140.2 ns, exactly the 40 ns
* sample, and peaks at 3 mV 5 ns later.
bvcmi  vcmi  0  v = 0.8 + (time > 100.2n ? -0.1 * exp(-(time - 100.2n) / 4n) + 0.003 * sin(6.283185307 * (time - 140.2n) / 20n) : 0)
rload  vcmi  0  1k

.control
set num_threads=1
tran 0.1n 200n 0 0.1n
.endc

.include kick.spice

.end
