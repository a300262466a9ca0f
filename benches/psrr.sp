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
echo "vod $&vod" > op.txt
echo "cm $&cm" >> op.txt
echo "t4 $&t4" >> op.txt

alter @vsupply[acmag] = 1
ac dec 10 1k 10meg
let h = (v(voutp) - v(voutn))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt h
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
