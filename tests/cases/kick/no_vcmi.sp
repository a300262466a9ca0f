kick_no_vcmi: a run without the node vcmi
* ============================================================================
* no_vcmi.sp: missing node
* ============================================================================

bvcm   vcm   0  v = 0.8 - (time > 100.2n ? 0.1 * exp(-(time - 100.2n) / 20n) : 0)
rload  vcm   0  1k

.control
set num_threads=1
tran 0.1n 200n 0 0.1n
.endc

.include kick.spice

.end
