wurfold gain: open-loop differential gain in the amplify phase
* ============================================================================
* gain.sp: differential DC gain at mid-scale output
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

alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 10 1 1g
let a = (v(voutp) - v(voutn))/(v(gaten) - v(gatep))
set wr_singlescale
set wr_vecnames
wrdata gain.txt a
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
