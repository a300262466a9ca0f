* ============================================================================
* gain_sweep.spice: DC gain at mid-scale and full-swing output
* ============================================================================
* Shared by the stage's gain testbench and the drawn core's ota testbench,
* which differ only in the cells they take from the netlist.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180

* ----------------------------------------------------------------------------
* Mid-scale
* ----------------------------------------------------------------------------

* Vectors made before the first analysis carry over from one analysis to
* the next, while one made after it is lost with that analysis's plot.
let level = 0
let offset = 0
let vod_mid = 0
let target = 0
let steps = 0
let error = 0
let slope = 0
let negative = 0

alter vinjp dc = 0
alter vinjn dc = 0
alter vinjc dc = 0
op
let vod_mid = v(voutp) - v(voutn)
let t4 = v(xdut.t4)
let cm = (v(voutp) + v(voutn))/2
echo "vod $&vod_mid" > op_mid.txt
echo "cm $&cm" >> op_mid.txt
echo "t4 $&t4" >> op_mid.txt
echo "voutp $&v(voutp)" >> op_mid.txt
echo "voutn $&v(voutn)" >> op_mid.txt
echo "vdd $&v(vdd)" >> op_mid.txt
foreach net tail fold1 fold2 a1 a2 d3a d3b d3c d4a d4b d4c b1 b2 d9a d9b d9 d10a d10b d10
  let node = v(xdut.xota.$net)
  echo "$net $&node" >> op_mid.txt
end
ac dec 10 1 1g
let a = (v(voutp) - v(voutn))/(v(gaten) - v(gatep))
wrdata gain_mid.txt a

* ----------------------------------------------------------------------------
* Each output 0.4 V above and below t4
* ----------------------------------------------------------------------------
* An offset between each summing node and its OTA input drives the outputs
* apart. The offset that gives 0.8 V differential is searched for, because
* the summing nodes then sit some 0.2 V off vcmi, and at 85 C the off
* top-plate reset switches leak across the 1 Gohm fixture resistors there,
* which took the outputs to 0.48 V a side with a fixed 0.2 V. An offset in
* the common-mode loop break puts the output common mode at t4, because
* the fixture's DC path for the CMFB leaves it about 20 mV above t4 at
* 85 C, where the stage holds it within 6 mV. The secant of the
* differential step runs through the mid-scale point, so a mismatch offset
* is kept.

foreach swing 0.8 -0.8
  set case = plus
  if $swing < 0
    set case = minus
  end
  let target = $swing
  let level = -target/4
  let offset = 0
  let steps = 0
  let error = 1
  while error > 0.2e-3 and steps < 8
    alter vinjp dc = $&level
    let negative = 0 - level
    alter vinjn dc = $&negative
    alter vinjc dc = $&offset
    op
    let vod = v(voutp) - v(voutn)
    let cm = (v(voutp) + v(voutn))/2
    let t4 = v(xdut.t4)
    let error = max(abs(vod - target), abs(cm - t4))
    let slope = (vod - vod_mid)/level
    let level = (target - vod_mid)/slope
    let offset = offset + (cm - t4)
    let steps = steps + 1
  end

  * the last operating point, with the offsets that gave it
  let level = 0 - negative
  let offset = offset - (cm - t4)
  echo "vod $&vod" > op_{$case}.txt
  echo "cm $&cm" >> op_{$case}.txt
  echo "t4 $&t4" >> op_{$case}.txt
  echo "voutp $&v(voutp)" >> op_{$case}.txt
  echo "voutn $&v(voutn)" >> op_{$case}.txt
  echo "vdd $&v(vdd)" >> op_{$case}.txt
  echo "vinjp $&level" >> op_{$case}.txt
  echo "vinjc $&offset" >> op_{$case}.txt
  echo "steps $&steps" >> op_{$case}.txt
  foreach net tail fold1 fold2 a1 a2 d3a d3b d3c d4a d4b d4c b1 b2 d9a d9b d9 d10a d10b d10
    let node = v(xdut.xota.$net)
    echo "$net $&node" >> op_{$case}.txt
  end
  ac dec 10 1 1g
  let a = (v(voutp) - v(voutn))/(v(gaten) - v(gatep))
  wrdata gain_{$case}.txt a
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
