wurfold noise: output noise of the amplify phase
* ============================================================================
* noise.sp: amplify-phase noise for the input-referred estimate
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ac_fixture.spice

.control
set num_threads=1
op
let vod = v(voutp) - v(voutn)
let cm  = (v(voutp) + v(voutn))/2
let t4  = v(xdut.t4)
let out_p = v(voutp)
let out_n = v(voutn)
let supply = v(vdd)
echo "vod $&vod" > op.txt
echo "cm $&cm" >> op.txt
echo "t4 $&t4" >> op.txt
echo "voutp $&out_p" >> op.txt
echo "voutn $&out_n" >> op.txt
echo "vdd $&supply" >> op.txt
foreach net tail fold1 fold2 a1 a2 d3a d3b d3c d4a d4b d4c b1 b2 d9a d9b d9 d10a d10b d10
  let level = v(xdut.xota.$net)
  echo "$net $&level" >> op.txt
end

* Integrated from 10 Hz. The fixture resistors make no noise.
option itl1=1000
alter @vsinp[acmag] = 1
noise v(voutp,voutn) vsinp dec 20 10 10g
let total = onoise_total
echo "onoise_total $&total" > noise.txt
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
