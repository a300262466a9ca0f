wurfold thresholds: interleaved binary search of both sub-ADC thresholds
* ============================================================================
* thresholds.sp: sub-ADC thresholds on the closed stage, one transient
* ============================================================================

.include ../cells/wurfold_stage.spice

.param clock_start = 0
.param amplify     = 45n
.param cm    = {vdd/2}
.param vref  = 0.8

* ----------------------------------------------------------------------------
* Supply, input and load levels
* ----------------------------------------------------------------------------
* The input is stepped by alter while its switches are open, 60 ns into
* each conversion. The search starts both thresholds at the middle of a
* 200 mV window around the nominal threshold.

vsupply  vdd   0  dc {vdd}
vsinp    sinp  0  dc {cm+0.1}
vsinn    sinn  0  dc {cm-0.1}
vslp     slp   0  dc {cm-0.2}
vsln     sln   0  dc {cm+0.2}

.include stage_fixture.spice

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Even conversions search the upper threshold on comparator H, odd ones the
* lower threshold on comparator L. Eight decisions each narrow the 200 mV
* window to 0.8 mV.

.tran 0.02n 1600n 0 0.2n

.control
set num_threads=1
save xdut.xcore.h xdut.xcore.l vdd
let window  = 0.2
let hi_low  = 0.1
let lo_low  = -0.3
let hi_size = window
let lo_size = window
let vin     = hi_low + hi_size/2
let step    = 0
stop when time > 60n
run
let n = length(time)
let supply = v(vdd)[n-1]
echo "supply $&supply" > threshold_steps.txt
echo "step search vin level" >> threshold_steps.txt

while step < 16
  let n = length(time)
  let parity = step - 2*floor(step/2)
  if parity eq 0
    let level = v(xdut.xcore.h)[n-1]
    echo "$&step hi $&vin $&level" >> threshold_steps.txt
    let hi_size = hi_size/2
    if level lt supply/2
      let hi_low = hi_low + hi_size
    end
    let vin = lo_low + lo_size/2
  else
    let level = v(xdut.xcore.l)[n-1]
    echo "$&step lo $&vin $&level" >> threshold_steps.txt
    let lo_size = lo_size/2
    if level lt supply/2
      let lo_low = lo_low + lo_size
    end
    let vin = hi_low + hi_size/2
  end

  let step = step + 1
  if step < 16
    let positive = supply/2 + vin/2
    let negative = supply/2 - vin/2
    alter vsinp dc = $&positive
    alter vsinn dc = $&negative
    let next = step*100n + 60n
    delete all
    stop when time > $&next
    resume
  end
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
