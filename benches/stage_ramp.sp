wurfold stage_ramp: whole stage from a supply ramp with clocks running
* ============================================================================
* stage_ramp.sp: stage start-up with clocks running
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ../cells/sampler.spice

.param clock_start = 0
.param amplify     = 45n
.param cm          = {vdd/2}
.param vref        = 0.8

* ----------------------------------------------------------------------------
* Supply, input and load levels
* ----------------------------------------------------------------------------
* The supply ramps in 1 us with the clocks running from the start, and the
* CMFB starts from whatever the ramp leaves on its capacitors.

vsupply  vdd   0  pwl(0 0 1u {vdd})
vsinp    sinp  0  dc {cm}
vsinn    sinn  0  dc {cm}
vslp     slp   0  dc {cm-0.2}
vsln     sln   0  dc {cm+0.2}

.include stage_fixture.spice

.control
set num_threads=1
save voutp voutn xdut.xcore.t4
tran 0.05n 2.6u 0 0.2n
let k = 5
while k < 26
  let t_hold = k*100n + 94.25n
  meas tran ramp_op find v(voutp) at=$&t_hold
  meas tran ramp_on find v(voutn) at=$&t_hold
  meas tran ramp_t4 find v(xdut.xcore.t4) at=$&t_hold
  let ramp_cm = 1e3*((ramp_op + ramp_on)/2 - ramp_t4)
  echo "stage ramp, conversion $&k: output common mode $&ramp_cm mV from t4"
  let k = k + 5
end
let cm_offset_mv = abs(ramp_cm)
print cm_offset_mv
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
