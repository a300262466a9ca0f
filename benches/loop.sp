wurfold loop: differential and common-mode loop gain by double injection
* ============================================================================
* loop.sp: loop gains in the amplify and sampling phases
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ac_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let state = 0

* ----------------------------------------------------------------------------
* Each phase: operating point, then four injections
* ----------------------------------------------------------------------------
* The differential loop only closes in the amplify phase. In the sampling
* phase the next stage and Cf are off the outputs, so the common-mode loop
* is checked there with its light load.

while state < 2
  if state eq 0
    set name = amplify
  else
    set name = sampling
    alterparam amplify = 0
    reset
  end

  op
  let vod = v(voutp) - v(voutn)
  let cm  = (v(voutp) + v(voutn))/2
  let t4  = v(xdut.t4)
  let out_p = v(voutp)
  let out_n = v(voutn)
  let supply = v(vdd)
  echo "vod $&vod" > op_{$name}.txt
  echo "cm $&cm" >> op_{$name}.txt
  echo "t4 $&t4" >> op_{$name}.txt
  echo "voutp $&out_p" >> op_{$name}.txt
  echo "voutn $&out_n" >> op_{$name}.txt
  echo "vdd $&supply" >> op_{$name}.txt
  foreach net tail fold1 fold2 a1 a2 d3a d3b d3c d4a d4b d4c b1 b2 d9a d9b d9 d10a d10b d10
    let level = v(xdut.xota.$net)
    echo "$net $&level" >> op_{$name}.txt
  end

  * differential voltage
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 180
  ac dec 20 10 10g
  let tv_diff = -(v(topp) - v(topn))/(v(gatep) - v(gaten))
  wrdata loop_{$name}_tv_diff.txt tv_diff
  let mirror = (v(xdut.xota.a1) - v(xdut.xota.a2))/(v(gatep) - v(gaten))
  wrdata loop_{$name}_mirror.txt mirror
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0

  * differential current
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 20 10 10g
  let ti_diff = (i(vinjp) - i(vinjn))/(2 - i(vinjp) + i(vinjn))
  wrdata loop_{$name}_ti_diff.txt ti_diff
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * common-mode voltage
  alter @vinjc[acmag] = 1
  ac dec 20 10 10g
  let tv_cm = -v(cmo)/v(cmi)
  wrdata loop_{$name}_tv_cm.txt tv_cm
  alter @vinjc[acmag] = 0

  * common-mode current
  alter @iinjc[acmag] = 1
  ac dec 20 10 10g
  let ti_cm = i(vinjc)/(1 - i(vinjc))
  wrdata loop_{$name}_ti_cm.txt ti_cm
  alter @iinjc[acmag] = 0

  let state = state + 1
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
