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

* Integrated from 10 Hz. The equal-RC resistors make no noise.
option itl1=1000
alter @vsinp[acmag] = 1
noise v(voutp,voutn) vsinp dec 20 10 10g 1
let total = onoise_total
echo "onoise_total $&total" > noise.txt

* Split by device and by band. The summary count of 1 above keeps each
* device's contribution. The devices of an extracted core are numbered
* afresh, so the expanded listing gives their nodes. ngspice truncates the
* listing's long model cards with a warning each, and the element cards
* stay whole.
print all > noise_totals.txt
listing expand > noise_devices.txt
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
