wurfold gain: open-loop differential gain in the amplify phase
* ============================================================================
* gain.sp: differential DC gain at mid-scale and full-swing output
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ac_fixture.spice
.include gain_sweep.spice

.end
