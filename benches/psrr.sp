wurfold psrr: differential supply rejection in the amplify phase
* ============================================================================
* psrr.sp: supply to differential output at 1 MHz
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

alter @vsupply[acmag] = 1
ac dec 10 1k 10meg
let h = (v(voutp) - v(voutn))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt h
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
