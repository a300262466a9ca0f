wurfold static: long amplify phase, static residue of each code and slew
* ============================================================================
* static.sp: static residue and full-scale steps, long amplify phase
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ../cells/sampler.spice

.param clock_start = 0
.param amplify     = 195n
.param period      = {amplify+55n}
.param cm          = {vdd/2}
.param vref        = 0.8

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------
* Conversion 0 is a warm-up at zero input. Then code 0 at the largest input
* the stage testbench gives it, and three full-scale residues of alternating
* sign, each with the load left a full scale away as in the stage
* testbench. The last two are reversals, as most full-scale conversions of
* the stage testbench are.

.param vin0 = 0      vin1 = 0.19   vin2 = 0.8    vin3 = -0.8   vin4 = 0.8
.param lvl0 = 0.8    lvl1 = -0.8   lvl2 = -0.8   lvl3 = 0.8    lvl4 = -0.8

vsupply  vdd  0  dc {vdd}

vsinp  sinp  0  pwl(
+ 0 {cm+0.5*vin0}  {period-5n} {cm+0.5*vin0}  {period-4n} {cm+0.5*vin1}
+ {2*period-5n} {cm+0.5*vin1}  {2*period-4n} {cm+0.5*vin2}
+ {3*period-5n} {cm+0.5*vin2}  {3*period-4n} {cm+0.5*vin3}
+ {4*period-5n} {cm+0.5*vin3}  {4*period-4n} {cm+0.5*vin4} )
vsinn  sinn  0  pwl(
+ 0 {cm-0.5*vin0}  {period-5n} {cm-0.5*vin0}  {period-4n} {cm-0.5*vin1}
+ {2*period-5n} {cm-0.5*vin1}  {2*period-4n} {cm-0.5*vin2}
+ {3*period-5n} {cm-0.5*vin2}  {3*period-4n} {cm-0.5*vin3}
+ {4*period-5n} {cm-0.5*vin3}  {4*period-4n} {cm-0.5*vin4} )

vslp  slp  0  pwl(
+ 0 {cm+0.5*lvl0}  {period+5n} {cm+0.5*lvl0}  {period+6n} {cm+0.5*lvl1}
+ {2*period+5n} {cm+0.5*lvl1}  {2*period+6n} {cm+0.5*lvl2}
+ {3*period+5n} {cm+0.5*lvl2}  {3*period+6n} {cm+0.5*lvl3}
+ {4*period+5n} {cm+0.5*lvl3}  {4*period+6n} {cm+0.5*lvl4} )
vsln  sln  0  pwl(
+ 0 {cm-0.5*lvl0}  {period+5n} {cm-0.5*lvl0}  {period+6n} {cm-0.5*lvl1}
+ {2*period+5n} {cm-0.5*lvl1}  {2*period+6n} {cm-0.5*lvl2}
+ {3*period+5n} {cm-0.5*lvl2}  {3*period+6n} {cm-0.5*lvl3}
+ {4*period+5n} {cm-0.5*lvl3}  {4*period+6n} {cm-0.5*lvl4} )

.include stage_fixture.spice

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start levels
* ----------------------------------------------------------------------------
* As in the stage testbench, 40 ns of phi1 set the CMFB node, and the
* outputs start from it. The long amplify phases settle the rest.

tran 0.02n 40n 0 0.1n
meas tran start_t4    find v(xdut.xcore.t4)          at=0
meas tran start_vbcm  find v(xdut.xcore.xota.vbcmf)  at=0
meas tran start_cmfb  find v(xdut.cmfb)              at=40n
let start_out = start_cmfb + start_t4 - start_vbcm
alterparam outp_start = $&start_out
alterparam outn_start = $&start_out
alterparam cmfb_start = $&start_cmfb
reset

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

save vdd sinp sinn srefp srefn voutp voutn d1 d0
+ xloadp.sample ltopp xloadn.sample ltopn xdut.xcore.t4
tran 0.02n 1250n 0 0.1n

let held  = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
let cmout = (v(voutp) + v(voutn))/2
set wr_singlescale
set wr_vecnames
wrdata static_wave.txt v(voutp) v(voutn) held v(xdut.xcore.t4)

* ----------------------------------------------------------------------------
* Samples per conversion
* ----------------------------------------------------------------------------
* The residue is held 5.75 ns before the end of each conversion, after the
* load's phi1e has fallen. The same load voltage 100 ns earlier shows that
* it is static, and the one 44.75 ns into phi2 is where the stage testbench
* holds it.

meas tran s_vdd find v(vdd) at=1n
echo "supply $&s_vdd" > static_samples.txt
echo "conversion vin d1 d0 held held_edge held_before held_amplify cm t4 vref_source" >> static_samples.txt
* conversion length, amplify + 55 ns
let length = 250n
let k = 0
while k < 5
  let t_in     = k*length + 46.9n
  let t_code   = k*length + 90n
  let t_stage  = k*length + 94.25n
  let t_hold   = k*length + length - 5.75n
  * the load's bottom-plate switch opens over the 0.25 ns before the hold;
  * its charge moves held by some 25 uV, so the drift is judged before it
  let t_edge   = t_hold - 0.25n
  let t_before = t_edge - 100n
  meas tran s_inp  find v(sinp)  at=$&t_in
  meas tran s_inn  find v(sinn)  at=$&t_in
  meas tran s_d1   find v(d1)    at=$&t_code
  meas tran s_d0   find v(d0)    at=$&t_code
  meas tran s_held find held     at=$&t_hold
  meas tran s_edge find held     at=$&t_edge
  meas tran s_pre  find held     at=$&t_before
  meas tran s_amp  find held     at=$&t_stage
  meas tran s_op   find v(voutp) at=$&t_hold
  meas tran s_on   find v(voutn) at=$&t_hold
  meas tran s_t4   find v(xdut.xcore.t4) at=$&t_hold
  meas tran s_sp   find v(srefp) at=$&t_hold
  meas tran s_sn   find v(srefn) at=$&t_hold
  let s_vin = s_inp - s_inn
  let s_cm  = (s_op + s_on)/2
  let s_src = s_sp - s_sn
  echo "$&k $&s_vin $&s_d1 $&s_d0 $&s_held $&s_edge $&s_pre $&s_amp $&s_cm $&s_t4 $&s_src" >> static_samples.txt
  let k = k + 1
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
