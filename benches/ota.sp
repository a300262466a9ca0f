wurfold ota: open-loop differential gain of the drawn core with its bias
* ============================================================================
* ota.sp: DC gain of the drawn ota_core in the stage's amplify-phase network
* ============================================================================
* The netlist gives the extracted ota_core alone; the other cells of the
* stage come from their schematics, so that the core sits in the same
* network, bias and summing-node charge as in the gain testbench.

.include ../cells/bias.spice
.include ../cells/sampler.spice
.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/decode.spice
.include ../cells/wurfold_stage.spice
.include ac_fixture.spice
.include gain_sweep.spice

.end
