ota_ac: differential and common-mode loop gain of ota_core, and its Gm
* ============================================================================
* ota_ac.sp: loop gains of ota_core in both phases, and Gm
* ============================================================================

.include hdr.spice
.include ../../../cells/ota_core.spice

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------

* Diode-connected unit devices fed by bench currents, one copy per circuit
* so that an injection in one circuit cannot reach another through a bias
* node. vcmi leaves 0.4 V across the tail above an input device at 4 uA/um.
.subckt stand_in vdd vss vbp vbpc vbnc vbcm vcmi
xbp    vbp   vbp   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
ibp    vbp   vss   10u
vpc    pcs   vss   {vdd-0.25}
xbpc   vbpc  vbpc  pcs     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
ibpc   vbpc  vss   10u
vnc    ncs   vss   0.25
xbnc   vbnc  vbnc  ncs     vss  sky130_fd_pr__nfet_01v8      w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
ibnc   vdd   vbnc  10u
xbcm   vbcm  vbcm  vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
ibcm   vdd   vbcm  10u
vmi    mis   vss   {vdd-0.4}
xcmi   vcmi  vcmi  mis     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
icmi   vcmi  vss   4u
.ends stand_in

* ----------------------------------------------------------------------------
* Supplies and clock levels
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vcmo     vcmo  0  {vdd/2}
vhigh    high  0  {vdd}
vlow     low   0  0

* ----------------------------------------------------------------------------
* Amplify phase: flip-around network around the OTA
* ----------------------------------------------------------------------------

xbias2   vdd 0 vbp2 vbpc2 vbnc2 vbcm2 vcmi2  stand_in
xota2    vdd 0 gaten gatep outp outn vcmo vbp2 vbpc2 vbnc2 cmo cmi
+        low high high low  ota_core

* feedback and sampling capacitors, P side on the inverting input
xcfp     topp  outp   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsp     topp  vcmo   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcfn     topn  outn   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsn     topn  vcmo   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
cwtopp   topp  0      40f  $ summing node wire, reset switch junctions
cwtopn   topn  0      40f

* next-stage load, 2 pF per side
xloadp1  outp  0      sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xloadp2  outp  0      sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xloadn1  outn  0      sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xloadn2  outn  0      sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
cwoutp   outp  0      25f  $ output route
cwoutn   outn  0      25f

* Equal-RC bench resistors carry the steady charge of every capacitor of the
* switched network, so the DC point is the closed-loop charge solution. They
* are 1 Gohm per pF, not 1 Tohm, because gmin and the leakage of the open
* CMFB switches would move cmo by volts through 1 Tohm.
vqfp     qfp   outp   {vcmi_level-vdd/2}
rqfp     topp  qfp    1G
vqsp     qsp   vcmo   {vcmi_level-vdd/2}
rqsp     topp  qsp    1G
vqfn     qfn   outn   {vcmi_level-vdd/2}
rqfn     topn  qfn    1G
vqsn     qsn   vcmo   {vcmi_level-vdd/2}
rqsn     topn  qsn    1G
vqcp     qcp   cmo    {vdd/2-vbcm_level}
rqcp     outp  qcp    3.33G  $ Cc and Cr in parallel in phi2
vqcn     qcn   cmo    {vdd/2-vbcm_level}
rqcn     outn  qcn    3.33G

* differential break at the gates
vbrkp    gatep topp   dc 0  ac 0
vbrkn    gaten topn   dc 0  ac 0  180
iinjp    0     gatep  dc 0  ac 0
iinjn    0     gaten  dc 0  ac 0  180

* common-mode break between cmo and cmi
vbrkc    cmi   cmo    dc 0  ac 0
iinjc    0     cmi    dc 0  ac 0

* ----------------------------------------------------------------------------
* Sampling phase: outputs shorted, next stage and Cf away
* ----------------------------------------------------------------------------

xbias1   vdd 0 vbp1 vbpc1 vbnc1 vbcm1 vcmi1  stand_in
xota1    vdd 0 sgaten sgatep soutp soutn vcmo vbp1 vbpc1 vbnc1 scmo scmi
+        high low low high  ota_core

* top plates held at vcmi by the reset switches
rresetp  sgatep  vcmi1  500
rresetn  sgaten  vcmi1  500
ctopp    sgatep  0      2.3p
ctopn    sgaten  0      2.3p
cwsoutp  soutp   0      35f  $ output route and open flip switch
cwsoutn  soutn   0      35f

vqscp    qscp    scmo   {vdd/2-vbcm_level}
rqscp    soutp   qscp   5G  $ Cc alone in phi1
vqscn    qscn    scmo   {vdd/2-vbcm_level}
rqscn    soutn   qscn   5G

vsbrkc   scmi    scmo   dc 0  ac 0
isinjc   0       scmi   dc 0  ac 0

* ----------------------------------------------------------------------------
* Short-circuit Gm
* ----------------------------------------------------------------------------

xbiasg   vdd 0 vbpg vbpcg vbncg vbcmg vcmig  stand_in
xotag    vdd 0 ginp ginn goutp goutn vcmo vbpg vbpcg vbncg gcm gcm
+        low high high low  ota_core
vginp    ginp    vcmig  dc 0  ac 0
vginn    ginn    vcmig  dc 0  ac 0  180
vgoutp   goutp   vcmo   0
vgoutn   goutn   vcmo   0
vqgp     qgp     gcm    {vdd/2-vbcm_level}
rqgp     goutp   qgp    3.33G
vqgn     qgn     gcm    {vdd/2-vbcm_level}
rqgn     goutn   qgn    3.33G

* ----------------------------------------------------------------------------
* Bias levels
* ----------------------------------------------------------------------------

* The charge sources need the stand-in's vcmi and vbcm, so a first operating
* point reads them and the deck is altered before the loop runs.
.param vcmi_level = 0.6
.param vbcm_level = 0.7

.control
set num_threads=1

* bias levels into the charge sources
op
let vcmi_now = v(vcmi2)
let vbcm_now = v(xota2.vbcmf)
let qtop = vcmi_now - v(vcmo)
let qcm  = v(vcmo) - vbcm_now
alter vqfp  dc = $&qtop
alter vqsp  dc = $&qtop
alter vqfn  dc = $&qtop
alter vqsn  dc = $&qtop
alter vqcp  dc = $&qcm
alter vqcn  dc = $&qcm
alter vqscp dc = $&qcm
alter vqscn dc = $&qcm
alter vqgp  dc = $&qcm
alter vqgn  dc = $&qcm

* operating point check
op
let od  = v(outp) - v(outn)
let cm  = (v(outp) + v(outn))/2 - v(vcmo)
let scm = (v(soutp) + v(soutn))/2 - v(vcmo)
let od_mv  = 1e3*od
let cm_mv  = 1e3*cm
let scm_mv = 1e3*scm
let vcmi_now = v(vcmi2)
let vbcm_now = v(xota2.vbcmf)
let ok  = abs(od) lt 5e-3 & abs(cm) lt 20e-3 & abs(scm) lt 20e-3
echo "op_diff_mv    $&od_mv"
echo "op_cm_err_mv  $&cm_mv (phi2)  $&scm_mv (phi1)"
echo "vcmi $&vcmi_now  vbcmf $&vbcm_now  cmi $&v(cmi)"
if ok = 0
  echo "error: operating point off mid-scale, no figures"
  quit 1
end

* differential loop, voltage then current injection
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vginp[acmag] = 0.5
alter @vginn[acmag] = 0.5
ac dec 20 1 10g
set pdv = $curplot
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @vginp[acmag] = 0
alter @vginn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 1 10g
set pdi = $curplot
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common-mode loops of both phases
alter @vbrkc[acmag] = 1
alter @vsbrkc[acmag] = 1
ac dec 20 1 10g
set pcv = $curplot
alter @vbrkc[acmag] = 0
alter @vsbrkc[acmag] = 0
alter @iinjc[acmag] = 1
alter @isinjc[acmag] = 1
ac dec 20 1 10g
set pci = $curplot

* double-injection loop gains
let tv  = -({$pdv}.topp - {$pdv}.topn) / ({$pdv}.gatep - {$pdv}.gaten)
let iy  = ({$pdi}.vbrkp#branch - {$pdi}.vbrkn#branch) / 2
let ti  = iy / (1 - iy) - 1
let td  = (tv*ti - 1) / (tv + ti + 2)
let tvc = -{$pcv}.cmo / {$pcv}.cmi
let tic = {$pci}.vbrkc#branch / (1 - {$pci}.vbrkc#branch) - 1
let tc  = (tvc*tic - 1) / (tvc + tic + 2)
let tvs = -{$pcv}.scmo / {$pcv}.scmi
let tis = {$pci}.vsbrkc#branch / (1 - {$pci}.vsbrkc#branch) - 1
let ts  = (tvs*tis - 1) / (tvs + tis + 2)

let td_db  = db(td)
let td_ph  = 180/pi*cph(td)
let tc_db  = db(tc)
let tc_ph  = 180/pi*cph(tc)
let ts_db  = db(ts)
let ts_ph  = 180/pi*cph(ts)
let aol_db = db(({$pdv}.outp - {$pdv}.outn) / ({$pdv}.gatep - {$pdv}.gaten))
let gm_ms  = 1e3*abs({$pdv}.vgoutp#branch - {$pdv}.vgoutn#branch)

* figures
meas ac dc_gain_db   find aol_db  at=10
meas ac loop_db      find td_db   at=10
meas ac fc_diff      when td_db=0 fall=1
meas ac ph_diff      find td_ph   at=fc_diff
meas ac fc_cm        when tc_db=0 fall=1
meas ac ph_cm        find tc_ph   at=fc_cm
meas ac fc_cm_phi1   when ts_db=0 fall=1
meas ac ph_cm_phi1   find ts_ph   at=fc_cm_phi1
meas ac gm_ms_10k    find gm_ms   at=10k

let pm_diff_deg    = 180 + ph_diff
let pm_cm_deg      = 180 + ph_cm
let pm_cm_phi1_deg = 180 + ph_cm_phi1
let pm_cm_low_deg  = pm_cm_deg
if pm_cm_phi1_deg < pm_cm_deg
  let pm_cm_low_deg = pm_cm_phi1_deg
end
let fc_diff_mhz    = fc_diff/1e6
let fc_cm_mhz      = fc_cm/1e6
let fc_cm_phi1_mhz = fc_cm_phi1/1e6
echo "dc_gain_db       $&dc_gain_db"
echo "loop_gain_db     $&loop_db"
echo "fc_diff_mhz      $&fc_diff_mhz"
echo "pm_diff_deg      $&pm_diff_deg"
echo "fc_cm_mhz        $&fc_cm_mhz"
echo "pm_cm_deg        $&pm_cm_deg"
echo "fc_cm_phi1_mhz   $&fc_cm_phi1_mhz"
echo "pm_cm_phi1_deg   $&pm_cm_phi1_deg"
echo "pm_cm_low_deg    $&pm_cm_low_deg"
echo "gm_ms_10k        $&gm_ms_10k"
.endc

.end
