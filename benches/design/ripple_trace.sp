ripple_trace: supply square wave on one part of the stage at a time
* ============================================================================
* ripple_trace.sp: supply ripple path through the stage's parts
* ============================================================================

.include hdr.spice
.include ../../../cells/bias.spice
.include ../../../cells/ladder.spice
.include ../../../cells/comparator.spice
.include ../../../cells/decode.spice
.include ../../../cells/sampler.spice
.include ../../../cells/ota_core.spice

* tolerance of the sign-off configuration
.option reltol=1e-4

.param ripple = 0.1
.param lead   = 3n
.param part   = 0
.param cm     = {vdd/2}
.param vref   = 0.8

* ----------------------------------------------------------------------------
* Stage core on split supplies
* ----------------------------------------------------------------------------
* The core of the stage top level with each block group on its own supply
* pin: the amplifier, the bias cell with its vcmi buffer, the two samplers
* (whose vdd only feeds the switch-well filter), and the sub-ADC with the
* decode. Instances, wire estimates and delay resistors are those of the
* stage.

.subckt split_core vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+ phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd_ota vdd_bias vdd_sampler vdd_logic
+ vss topp topn gatep gaten cmo cmi compclk

* bias and thresholds
xbias   vdd_bias vss vbp vbpc vbnc vbcm vcmi                         bias
xladder ladder_top ladder_bottom t3 t4 t5 vss                        ladder

* sub-ADC
xcomph  vdd_logic vss vinp vinn t5 t3 compclk h hb                    comparator
xcompl  vdd_logic vss vinp vinn t3 t5 compclk l lb                    comparator
xdecode vdd_logic vss h l phi2 dacp dacpb dacn dacnb dacz daczb d1 d0  decode

* capacitor network
xsamp   vdd_sampler vss vinp topp voutp vrefp vrefn zero vcmi phi1 phi1b phi1e phi1eb
+       phi2 phi2b dacp dacpb dacn dacnb dacz daczb                   sampler
xsamn   vdd_sampler vss vinn topn voutn vrefn vrefp zero vcmi phi1 phi1b phi1e phi1eb
+       phi2 phi2b dacp dacpb dacn dacnb dacz daczb                   sampler

* amplifier with the delayed short
xrshn   phi2b   phi2bs  vss  sky130_fd_pr__res_high_po  w=1  l=29.5  $ 10 kohm
xrshp   phi2    phi2s   vss  sky130_fd_pr__res_high_po  w=1  l=29.5  $ 10 kohm
xota    vdd_ota vss gaten gatep voutp voutn t4 vbp vbpc vbnc cmo cmi
+       phi1 phi1b phi2s phi2bs                                      ota_core

* wire estimates
cwoutp  voutp vss 25f
cwoutn  voutn vss 25f
cwzero  zero  vss 10f
cwt3    t3    vss 20f
cwt5    t5    vss 20f
cwt4    t4    vss 20f
cwvcmi  vcmi  vss 30f
.ends split_core

* ----------------------------------------------------------------------------
* Square wave
* ----------------------------------------------------------------------------
* Low until the edge of conversion 1, then one 1 ns edge in each of
* conversions 1 to 4 (rising, falling, rising, falling), centred lead
* before the hold at 94 ns.

.subckt square plus minus params: half=0 centre=91n
vwave  plus  minus  pwl(
+ 0                 {-half}   {centre+99.5n}    {-half}   {centre+100.5n}   {half}
+ {centre+199.5n}   {half}    {centre+200.5n}   {-half}   {centre+299.5n}   {-half}
+ {centre+300.5n}   {half}    {centre+399.5n}   {half}    {centre+400.5n}   {-half} )
.ends square

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* part selects the wave: 0 none, 1 amplifier, 2 bias, 3 samplers, 4 sub-ADC
* and decode, 5 next-stage load, 6 clock high level, 7 all of them.

.param on_ota     = {(part == 1 || part == 7) ? 1 : 0}
.param on_bias    = {(part == 2 || part == 7) ? 1 : 0}
.param on_sampler = {(part == 3 || part == 7) ? 1 : 0}
.param on_logic   = {(part == 4 || part == 7) ? 1 : 0}
.param on_load    = {(part == 5 || part == 7) ? 1 : 0}
.param on_clock   = {(part == 6 || part == 7) ? 1 : 0}

vsupply   vdd_dc       0       dc {vdd}
xwota     vdd_ota      vdd_dc  square  half={ripple/2*on_ota}      centre={94n-lead}
xwbias    vdd_bias     vdd_dc  square  half={ripple/2*on_bias}     centre={94n-lead}
xwsampler vdd_sampler  vdd_dc  square  half={ripple/2*on_sampler}  centre={94n-lead}
xwlogic   vdd_logic    vdd_dc  square  half={ripple/2*on_logic}    centre={94n-lead}
xwload    vdd_load     vdd_dc  square  half={ripple/2*on_load}     centre={94n-lead}
xwclock   vdd_clock    vdd_dc  square  half={ripple/2*on_clock}    centre={94n-lead}

* ----------------------------------------------------------------------------
* Clocks through 50 ohm
* ----------------------------------------------------------------------------
* Each clock is a 0 to 1 pulse with the stage fixture's timing and ramps,
* scaled by the clock supply.

vuphi1e    uphi1e    0  pulse(1 0  46.5n  0.25n  0.25n  53.25n  100n)
vuphi1eb   uphi1eb   0  pulse(0 1  46.5n  0.25n  0.25n  53.25n  100n)
vuphi1     uphi1     0  pulse(1 0  47n    0.25n  0.25n  52.75n  100n)
vuphi1b    uphi1b    0  pulse(0 1  47n    0.25n  0.25n  52.75n  100n)
vuphi2     uphi2     0  pulse(0 1  49.5n  0.25n  0.25n  44.75n  100n)
vuphi2b    uphi2b    0  pulse(1 0  49.5n  0.25n  0.25n  44.75n  100n)
vulphi1e   ulphi1e   0  pulse(0 1  49.5n  0.25n  0.25n  44.25n  100n)
vulphi1eb  ulphi1eb  0  pulse(1 0  49.5n  0.25n  0.25n  44.25n  100n)

bphi1e     cphi1e    0  v = v(vdd_clock)*v(uphi1e)
bphi1eb    cphi1eb   0  v = v(vdd_clock)*v(uphi1eb)
bphi1      cphi1     0  v = v(vdd_clock)*v(uphi1)
bphi1b     cphi1b    0  v = v(vdd_clock)*v(uphi1b)
bphi2      cphi2     0  v = v(vdd_clock)*v(uphi2)
bphi2b     cphi2b    0  v = v(vdd_clock)*v(uphi2b)
blphi1e    clphi1e   0  v = v(vdd_clock)*v(ulphi1e)
blphi1eb   clphi1eb  0  v = v(vdd_clock)*v(ulphi1eb)

rphi1e     cphi1e    phi1e    50
rphi1eb    cphi1eb   phi1eb   50
rphi1      cphi1     phi1     50
rphi1b     cphi1b    phi1b    50
rphi2      cphi2     phi2     50
rphi2b     cphi2b    phi2b    50
rlphi1e    clphi1e   lphi1e   50
rlphi1eb   clphi1eb  lphi1eb  50

* ----------------------------------------------------------------------------
* Input and next-stage load levels
* ----------------------------------------------------------------------------
* Conversion 0 at zero input, then +0.8 V twice and -0.8 V twice. The load
* level is left opposite to the coming residue, as in the stage testbench.

.param vin0 = 0     vin1 = 0.8   vin2 = 0.8   vin3 = -0.8  vin4 = -0.8
.param lvl0 = 0.8   lvl1 = -0.8  lvl2 = -0.8  lvl3 = 0.8   lvl4 = 0.8

vsinp  sinp  0  pwl(
+ 0 {cm+0.5*vin0}  95n {cm+0.5*vin0}  96n {cm+0.5*vin1}  195n {cm+0.5*vin1}
+ 196n {cm+0.5*vin2}  295n {cm+0.5*vin2}  296n {cm+0.5*vin3}  395n {cm+0.5*vin3}
+ 396n {cm+0.5*vin4} )
vsinn  sinn  0  pwl(
+ 0 {cm-0.5*vin0}  95n {cm-0.5*vin0}  96n {cm-0.5*vin1}  195n {cm-0.5*vin1}
+ 196n {cm-0.5*vin2}  295n {cm-0.5*vin2}  296n {cm-0.5*vin3}  395n {cm-0.5*vin3}
+ 396n {cm-0.5*vin4} )

vslp   slp   0  pwl(
+ 0 {cm+0.5*lvl0}  105n {cm+0.5*lvl0}  106n {cm+0.5*lvl1}  205n {cm+0.5*lvl1}
+ 206n {cm+0.5*lvl2}  305n {cm+0.5*lvl2}  306n {cm+0.5*lvl3}  405n {cm+0.5*lvl3}
+ 406n {cm+0.5*lvl4} )
vsln   sln   0  pwl(
+ 0 {cm-0.5*lvl0}  105n {cm-0.5*lvl0}  106n {cm-0.5*lvl1}  205n {cm-0.5*lvl1}
+ 206n {cm-0.5*lvl2}  305n {cm-0.5*lvl2}  306n {cm-0.5*lvl3}  405n {cm-0.5*lvl3}
+ 406n {cm-0.5*lvl4} )

rinp   sinp  vinp  50
rinn   sinn  vinn  50

* ----------------------------------------------------------------------------
* References and ladder
* ----------------------------------------------------------------------------

vsrefp  srefp  0  dc {cm+vref/2}
vsrefn  srefn  0  dc {cm-vref/2}
rrefp   srefp  vrefp  10
rrefn   srefn  vrefn  10

vsladt  sladt  0  dc {cm+vref/2}
vsladb  sladb  0  dc {cm-vref/2}
rladt   sladt  ladder_top     10
rladb   sladb  ladder_bottom  10

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

xdut  vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+     phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd_ota vdd_bias vdd_sampler vdd_logic 0
+     sump sumn sump sumn cmfb cmfb phi1eb  split_core

* ----------------------------------------------------------------------------
* Next-stage load
* ----------------------------------------------------------------------------
* Two sampler copies as in the stage fixture, with vcmi from their own bias
* cell on the load supply. The tied-off select gates sit on that supply too.

rlp    slp   lheldp  50
rln    sln   lheldn  50

xlbias  vdd_load 0 lvbp lvbpc lvbnc lvbcm lvcmi  bias

xloadp  vdd_load 0 voutp ltopp lheldp lheldp lheldp lheldp lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd_load 0 vdd_load  sampler
xloadn  vdd_load 0 voutn ltopn lheldn lheldn lheldn lheldn lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd_load 0 vdd_load  sampler

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------

.param out_start = {vdd/2}  cmfb_start = {vdd/2-0.15}  lvcmi_start = 0.6

.ic v(voutp)={out_start}  v(voutn)={out_start}  v(cmfb)={cmfb_start}
.ic v(ltopp)={lvcmi_start}  v(ltopn)={lvcmi_start}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start levels
* ----------------------------------------------------------------------------
* 40 ns in phi1 settle the CMFB node, as in the stage testbench. Every run
* below starts from these levels, and the figures are differences against
* the run without the wave, so the stage testbench's seven warm-up
* conversions are left out.

tran 0.02n 40n 0 0.1n
meas tran start_t4    find v(xdut.t4)         at=0
meas tran start_vbcm  find v(xdut.xota.vbcmf) at=0
meas tran start_cmfb  find v(cmfb)            at=40n
meas tran start_lvcmi find v(lvcmi)           at=40n
let start_out = start_cmfb + start_t4 - start_vbcm
alterparam out_start = $&start_out
alterparam cmfb_start = $&start_cmfb
alterparam lvcmi_start = $&start_lvcmi
reset

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Each transient opens a plot of its own, so the figures are kept in one
* plot made for them, indexed by edge lead, part and conversion. Every run
* is put on the grid of the transient step, so that its difference from
* the run without the wave is taken point by point.

setplot new
set results = $curplot
let held_uv    = vector(56)*0
let worst_uv   = vector(56)*0
let before_uv  = vector(56)*0
let cm_uv      = vector(56)*0
let sumcm_mv   = vector(56)*0
let sumdiff_uv = vector(56)*0
let plate_uvns = vector(56)*0
let cmfb_mv    = vector(56)*0
let vbp_mv     = vector(56)*0
let vbpc_mv    = vector(56)*0
let vbnc_mv    = vector(56)*0
let b1_mv      = vector(56)*0
let b2_mv      = vector(56)*0
let base_mv    = vector(4)*0
let base_uv    = vector(4)*0
let level_held_uv  = vector(16)*0
let level_worst_uv = vector(16)*0
let level_base_mv  = vector(16)*0
let level_code     = vector(16)*0

save xloadp.sample ltopp xloadn.sample ltopn voutp voutn sump sumn cmfb d1 d0
+ xdut.xsamp.sample xdut.xsamn.sample xdut.vbp xdut.vbpc xdut.vbnc
+ xdut.xota.b1 xdut.xota.b2 sinp sinn srefp srefn

* ----------------------------------------------------------------------------
* Run without the wave
* ----------------------------------------------------------------------------

tran 0.02n 495n 0 0.1n
linearize
let held      = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
let cmout     = (v(voutp) + v(voutn))/2
let sumcm     = (v(sump) + v(sumn))/2
let sumdiff   = v(sump) - v(sumn)
let plate     = v(xdut.xsamp.sample) - v(xdut.xsamn.sample)
let cmfb_node = v(cmfb)
let vbp_node  = v(xdut.vbp)
let vbpc_node = v(xdut.vbpc)
let vbnc_node = v(xdut.vbnc)
let b1_node   = v(xdut.xota.b1)
let b2_node   = v(xdut.xota.b2)
set base = $curplot

* residue error against 2 Vin - D Vref with the source values
let k = 1
while k < 5
  let t_in   = k*100n + 46.9n
  let t_hold = k*100n + 94.25n
  meas tran s_held find held at=$&t_hold
  meas tran s_inp  find v(sinp) at=$&t_in
  meas tran s_inn  find v(sinn) at=$&t_in
  meas tran s_rp   find v(srefp) at=$&t_hold
  meas tran s_rn   find v(srefn) at=$&t_hold
  let code = 1
  if s_inp lt s_inn
    let code = -1
  end
  let ideal = 2*(s_inp - s_inn) - code*(s_rp - s_rn)
  let {$results}.base_mv[k-1] = floor(s_held*1e4 + 0.5)/10
  let {$results}.base_uv[k-1] = floor((s_held - ideal)*1e7 + 0.5)/10
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Wave on each part, then on all
* ----------------------------------------------------------------------------

foreach leadns 3 4
  alterparam lead = {$leadns}n
  foreach run 1 2 3 4 5 6 7
    alterparam part = $run
    reset
    tran 0.02n 495n 0 0.1n
    linearize
    let held   = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
    let dheld  = held - {$base}.held
    let dcm    = (v(voutp) + v(voutn))/2 - {$base}.cmout
    let dsumcm = (v(sump) + v(sumn))/2 - {$base}.sumcm
    let dsum   = v(sump) - v(sumn) - {$base}.sumdiff
    let dplate = v(xdut.xsamp.sample) - v(xdut.xsamn.sample) - {$base}.plate
    let dcmfb  = v(cmfb) - {$base}.cmfb_node
    let dvbp   = v(xdut.vbp) - {$base}.vbp_node
    let dvbpc  = v(xdut.vbpc) - {$base}.vbpc_node
    let dvbnc  = v(xdut.vbnc) - {$base}.vbnc_node
    let db1    = v(xdut.xota.b1) - {$base}.b1_node
    let db2    = v(xdut.xota.b2) - {$base}.b2_node

    let k = 1
    while k < 5
      let t_edge = k*100n + 93.5n - {$leadns}n
      let t_after = t_edge + 2n
      let t_late = k*100n + 92n
      let t_open = k*100n + 94n
      let t_hold = k*100n + 94.25n
      meas tran r_held   find dheld  at=$&t_hold
      meas tran r_before find dheld  at=$&t_edge
      meas tran r_max    max dheld   from=$&t_late to=$&t_open
      meas tran r_min    min dheld   from=$&t_late to=$&t_open
      meas tran r_cm     find dcm    at=$&t_hold
      meas tran r_sumcm  find dsumcm at=$&t_hold
      meas tran r_sum    find dsum   at=$&t_hold
      meas tran r_plate  integ dplate from=$&t_edge to=$&t_after
      meas tran r_cmfb   find dcmfb  at=$&t_hold
      meas tran r_vbp    find dvbp   at=$&t_hold
      meas tran r_vbpc   find dvbpc  at=$&t_hold
      meas tran r_vbnc   find dvbnc  at=$&t_hold
      meas tran r_b1     find db1    at=$&t_hold
      meas tran r_b2     find db2    at=$&t_hold
      let worst = r_max
      if abs(r_min) gt abs(r_max)
        let worst = r_min
      end
      let i = (($leadns - 3)*7 + $run - 1)*4 + k - 1
      let {$results}.held_uv[i]    = floor(r_held*1e7 + 0.5)/10
      let {$results}.worst_uv[i]   = floor(worst*1e7 + 0.5)/10
      let {$results}.before_uv[i]  = floor(r_before*1e7 + 0.5)/10
      let {$results}.cm_uv[i]      = floor(r_cm*1e7 + 0.5)/10
      let {$results}.sumcm_mv[i]   = floor(r_sumcm*1e5 + 0.5)/100
      let {$results}.sumdiff_uv[i] = floor(r_sum*1e7 + 0.5)/10
      let {$results}.plate_uvns[i] = floor(r_plate*1e15 + 0.5)
      let {$results}.cmfb_mv[i]    = floor(r_cmfb*1e5 + 0.5)/100
      let {$results}.vbp_mv[i]     = floor(r_vbp*1e5 + 0.5)/100
      let {$results}.vbpc_mv[i]    = floor(r_vbpc*1e5 + 0.5)/100
      let {$results}.vbnc_mv[i]    = floor(r_vbnc*1e5 + 0.5)/100
      let {$results}.b1_mv[i]      = floor(r_b1*1e5 + 0.5)/100
      let {$results}.b2_mv[i]      = floor(r_b2*1e5 + 0.5)/100
      let k = k + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Input levels with the wave on all parts
* ----------------------------------------------------------------------------
* The same four conversions at smaller inputs, 3 ns edges, each set against
* a run of its own without the wave. The inputs 0.6 V, 0.4 V and 0.21 V
* keep the code at +1 and -1 with residues of 0.4 V, 0 and -0.38 V, and
* 0.19 V takes code 0 with a residue of 0.38 V.

set levels = ( 0.6 0.4 0.21 0.19 )
set loads  = ( -0.8 -0.8 0.8 -0.8 )
set backs  = ( 0.8 0.8 -0.8 0.8 )
alterparam lead = 3n
foreach n 1 2 3 4
  set level = $levels[$n]
  alterparam vin1 = $level
  alterparam vin2 = $level
  alterparam vin3 = -$level
  alterparam vin4 = -$level
  alterparam lvl1 = $loads[$n]
  alterparam lvl2 = $loads[$n]
  alterparam lvl3 = $backs[$n]
  alterparam lvl4 = $backs[$n]

  alterparam part = 0
  reset
  tran 0.02n 495n 0 0.1n
  linearize
  let held = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
  set level_base = $curplot

  alterparam part = 7
  reset
  tran 0.02n 495n 0 0.1n
  linearize
  let held  = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
  let dheld = held - {$level_base}.held
  let base_held = {$level_base}.held
  meas tran s_vdd find v(vdd_dc) at=1n

  let k = 1
  while k < 5
    let t_code = k*100n + 90n
    let t_late = k*100n + 92n
    let t_open = k*100n + 94n
    let t_hold = k*100n + 94.25n
    meas tran r_held find dheld at=$&t_hold
    meas tran r_max  max dheld  from=$&t_late to=$&t_open
    meas tran r_min  min dheld  from=$&t_late to=$&t_open
    meas tran r_base find base_held at=$&t_hold
    meas tran r_d1   find v(d1) at=$&t_code
    meas tran r_d0   find v(d0) at=$&t_code
    let worst = r_max
    if abs(r_min) gt abs(r_max)
      let worst = r_min
    end
    let i = ($n - 1)*4 + k - 1
    let {$results}.level_held_uv[i]  = floor(r_held*1e7 + 0.5)/10
    let {$results}.level_worst_uv[i] = floor(worst*1e7 + 0.5)/10
    let {$results}.level_base_mv[i]  = floor(r_base*1e4 + 0.5)/10
    let {$results}.level_code[i]     = 2*floor(r_d1/s_vdd + 0.5) + floor(r_d0/s_vdd + 0.5) - 1
    let k = k + 1
  end
end

* ----------------------------------------------------------------------------
* Tables
* ----------------------------------------------------------------------------

setplot $results
set names  = ( ota bias sampler logic load clock all )
set edges  = ( rise fall rise fall )
set inputs = ( +0.8 +0.8 -0.8 -0.8 )

echo
echo "Run without the wave: held residue (mV) and its error against 2 Vin - D Vref (uV)"
echo "conv  vin   held_mv  error_uv"
let k = 0
while k < 4
  let m = k + 1
  let h = base_mv[k]
  let e = base_uv[k]
  echo "$&m  $inputs[$&m]  $&h  $&e"
  let k = k + 1
end

let lead = 0
while lead < 2
  let leadns = 3 + lead
  echo
  echo "Edge $&leadns ns before the hold: held residue against the run without the wave (uV)"
  echo "part  conv  edge  vin  held  worst_92_94  before_edge  out_cm"
  let run = 0
  while run < 7
    let k = 0
    while k < 4
      let i = (lead*7 + run)*4 + k
      let h = held_uv[i]
      let w = worst_uv[i]
      let b = before_uv[i]
      let c = cm_uv[i]
      let n = run + 1
      let m = k + 1
      echo "$names[$&n]  $&m  $edges[$&m]  $inputs[$&m]  $&h  $&w  $&b  $&c"
      let k = k + 1
    end
    let run = run + 1
  end

  echo
  echo "Edge $&leadns ns: sum of the six parts against all parts together, held (uV)"
  echo "conv  sum  all  all_minus_sum"
  let k = 0
  while k < 4
    let total = 0
    let run = 0
    while run < 6
      let i = (lead*7 + run)*4 + k
      let total = total + held_uv[i]
      let run = run + 1
    end
    let i = (lead*7 + 6)*4 + k
    let whole = held_uv[i]
    let rest = whole - total
    let m = k + 1
    echo "$&m  $&total  $&whole  $&rest"
    let k = k + 1
  end

  echo
  echo "Edge $&leadns ns: node moves at the hold against the run without the wave"
  echo "Summing nodes in mV (cm) and uV (diff), Cs bottom-plate difference over 2 ns from the edge in uV ns, the rest in mV."
  echo "part  conv  sum_cm  sum_diff  plate  cmfb  vbp  vbpc  vbnc  b1  b2"
  let run = 0
  while run < 7
    let k = 0
    while k < 4
      let i = (lead*7 + run)*4 + k
      let a1 = sumcm_mv[i]
      let a2 = sumdiff_uv[i]
      let a3 = plate_uvns[i]
      let a4 = cmfb_mv[i]
      let a5 = vbp_mv[i]
      let a6 = vbpc_mv[i]
      let a7 = vbnc_mv[i]
      let a8 = b1_mv[i]
      let a9 = b2_mv[i]
      let n = run + 1
      let m = k + 1
      echo "$names[$&n]  $&m  $&a1  $&a2  $&a3  $&a4  $&a5  $&a6  $&a7  $&a8  $&a9"
      let k = k + 1
    end
    let run = run + 1
  end
  let lead = lead + 1
end

echo
echo "Wave on all parts, 3 ns edges, smaller inputs: held residue against the run without the wave (uV)"
echo "level  conv  edge  code  base_held_mv  held  worst_92_94"
let i = 0
while i < 16
  let n = floor(i/4) + 1
  let m = i - 4*(n - 1) + 1
  let c = level_code[i]
  let b = level_base_mv[i]
  let h = level_held_uv[i]
  let w = level_worst_uv[i]
  echo "$levels[$&n]  $&m  $edges[$&m]  $&c  $&b  $&h  $&w"
  let i = i + 1
end

set cpu = `sh ../../../scripts/ngspice_cpu.sh | sed 's/.* //'`
echo
echo "ngspice_cpu_seconds = $cpu"
.endc

.end
