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
* Mid-scale, then each output 0.4 V above and below it
* ----------------------------------------------------------------------------
* A DC offset at the OTA inputs moves the outputs. The DC feedback factor
* of the fixture is 1/2, so 0.2 V a side gives 0.4 V an output.

foreach level 0 -0.2 0.2
  set case = mid
  if $level > 0
    set case = minus
  end
  if $level < 0
    set case = plus
  end
  let negative = 0 - $level
  alter vinjp dc = $level
  alter vinjn dc = $&negative
  op
  let vod = v(voutp) - v(voutn)
  let cm  = (v(voutp) + v(voutn))/2
  let t4  = v(xdut.t4)
  let out_p = v(voutp)
  let out_n = v(voutn)
  let supply = v(vdd)
  echo "vod $&vod" > op_{$case}.txt
  echo "cm $&cm" >> op_{$case}.txt
  echo "t4 $&t4" >> op_{$case}.txt
  echo "voutp $&out_p" >> op_{$case}.txt
  echo "voutn $&out_n" >> op_{$case}.txt
  echo "vdd $&supply" >> op_{$case}.txt
  foreach net tail fold1 fold2 a1 a2 d3a d3b d3c d4a d4b d4c b1 b2 d9a d9b d9 d10a d10b d10
    let level = v(xdut.xota.$net)
    echo "$net $&level" >> op_{$case}.txt
  end
  ac dec 10 1 1g
  let a = (v(voutp) - v(voutn))/(v(gaten) - v(gatep))
  wrdata gain_{$case}.txt a
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

