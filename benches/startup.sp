wurfold startup: bias start-up from zero on fast and slow supply ramps
* ============================================================================
* startup.sp: bias start-up on fast and slow supply ramps
* ============================================================================

.include ../cells/bias.spice
.include ../cells/ota_core.spice
.include ../cells/ladder.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vss      vss      0  0
vddfast  vddfast  0  pwl(0 0 1u {vdd})
vddslow  vddslow  0  pwl(0 0 1m {vdd})
vddpin   vddpin   0  {vdd}

* ----------------------------------------------------------------------------
* References under test
* ----------------------------------------------------------------------------

xfast    vddfast  vss  vbpfast  vbpcfast  vbncfast  vbcmfast  vcmifast  bias
xslow    vddslow  vss  vbpslow  vbpcslow  vbncslow  vbcmslow  vcmislow  bias
xpin     vddpin   vss  vbppin   vbpcpin   vbncpin   vbcmpin   vcmipin   bias

* ----------------------------------------------------------------------------
* Amplifiers on the ramped references
* ----------------------------------------------------------------------------
* Each ramped reference also feeds an ota_core, held in the amplify phase
* with its inputs at vcmi, so that the start-up sees the amplifier's load on
* every bias line. A ladder across the same supply gives vcmo.

xladfast  vddfast  vss  t3fast  t4fast  t5fast  vss  ladder
xotafast  vddfast  vss  vcmifast  vcmifast  opfast  onfast  t4fast
+         vbpfast  vbpcfast  vbncfast  cmfast  cmfast
+         vss  vddfast  vddfast  vss  ota_core
xclpfast  opfast  vss  sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5
xclnfast  onfast  vss  sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5

xladslow  vddslow  vss  t3slow  t4slow  t5slow  vss  ladder
xotaslow  vddslow  vss  vcmislow  vcmislow  opslow  onslow  t4slow
+         vbpslow  vbpcslow  vbncslow  cmslow  cmslow
+         vss  vddslow  vddslow  vss  ota_core
xclpslow  opslow  vss  sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5
xclnslow  onslow  vss  sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5

* ----------------------------------------------------------------------------
* Current probes
* ----------------------------------------------------------------------------

* Each probe is a cascoded vbp unit, so it reads the reference current as
* the amplifier's current sources copy it.
xprobefast   sfast  vbpfast   vddfast  vddfast  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xprobefastc  dfast  vbpcfast  sfast    vddfast  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
vmeterfast   dfast  vss  0

xprobeslow   sslow  vbpslow   vddslow  vddslow  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xprobeslowc  dslow  vbpcslow  sslow    vddslow  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
vmeterslow   dslow  vss  0

xprobepin    spin   vbppin    vddpin   vddpin   sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xprobepinc   dpin   vbpcpin   spin     vddpin   sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
vmeterpin    dpin   vss  0

* ----------------------------------------------------------------------------
* Intended state
* ----------------------------------------------------------------------------

* Only the constant-supply copy is pinned. The ramped copies start at zero.
.nodeset v(vbcmpin)=0.85     v(vbppin)=1.0  v(vbncpin)=1.1  v(vbpcpin)=0.7  v(xpin.kick)=0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* The 1 us step ceiling suits the slow ramp. The fast ramp and the start-up
* events get finer steps from the breakpoints and the error control.
.control
set num_threads=1
save vmeterfast#branch vmeterslow#branch vmeterpin#branch
op
let ipinned = abs(vmeterpin#branch) * 1e6
echo "i_pinned_ua = $&ipinned"
tran 10n 1.005m 0 1u
meas tran ifast  find vmeterfast#branch at=6u
meas tran islow  find vmeterslow#branch at=1.005m
let ifastua = abs(ifast) * 1e6
let islowua = abs(islow) * 1e6
echo "i_fast_ua = $&ifastua"
echo "i_slow_ua = $&islowua"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
