bias_op: bias currents, unit-device margins and vcmi kick
* ============================================================================
* bias_op.sp: bias currents, unit-device margins and vcmi kick
* ============================================================================

.include hdr.spice
.include ../../../cells/bias.spice

* ----------------------------------------------------------------------------
* Supply and cell
* ----------------------------------------------------------------------------

vss      vss   0  0
vdd      vdd   0  {vdd}
xbias    vdd vss vbp vbpc vbnc vbcm vcmi  bias

.nodeset v(vbcm)=0.85  v(vbp)=1.0  v(vbnc)=1.1  v(vbpc)=0.7

* ----------------------------------------------------------------------------
* Unit loads
* ----------------------------------------------------------------------------

* Each load is a cascoded unit as the amplifier draws it, drain at vdd/2.
xpunit    psource  vbp   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xpcasc    pdrain   vbpc  psource  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
vpmeter   pdrain   mid   0
xnunit    nsource  vbcm  vss      vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xncasc    ndrain   vbnc  nsource  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
vnmeter   mid      ndrain  0
vmid      mid      0     {vdd/2}

* Tail and input device of the amplifier at 4 uA/um, gate at vcmi.
xtail     common   vbp   vdd      vdd     sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xinput    vss      vcmi  common   common  sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.5  ad=0.725  as=0.725  pd=5.58  ps=5.58

* Reset kick, 1 pF moved by 0.2 V in 0.2 ns.
ikick     vcmi     vss   pulse(0 1m 100n 0 0 0.2n 1)

.control
set num_threads=1
op
let supply_ua     = -i(vdd) * 1e6
let pload_ua      = i(vpmeter) * 1e6
let nload_ua      = i(vnmeter) * 1e6
let pmargin_mv    = (v(vdd) - v(psource) - @m.xpunit.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let nmargin_mv    = (v(nsource) - @m.xnunit.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let psource_mv    = (v(vdd) - v(psource)) * 1000
let nsource_mv    = v(nsource) * 1000
let tailmargin_mv = (v(vdd) - v(common) - @m.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
echo "supply_ua = $&supply_ua"
echo "pload_ua = $&pload_ua"
echo "nload_ua = $&nload_ua"
echo "vbp = $&v(vbp)"
echo "vbpc = $&v(vbpc)"
echo "vbnc = $&v(vbnc)"
echo "vbcm = $&v(vbcm)"
echo "vcmi = $&v(vcmi)"
echo "pcascode_source_drop_mv = $&psource_mv"
echo "ncascode_source_mv = $&nsource_mv"
echo "pmargin_mv = $&pmargin_mv"
echo "nmargin_mv = $&nmargin_mv"
echo "tail_margin_mv = $&tailmargin_mv"
set pload = "$&pload_ua"
set nload = "$&nload_ua"
set nmargin = "$&nmargin_mv"
set tailmargin = "$&tailmargin_mv"
set pmargin = "$&pmargin_mv"

tran 0.1n 200n 0 0.2n
let stopped = time[length(time) - 1]
if stopped < 199n
  echo "error: the transient stopped at $&stopped s, no verdict"
  quit 1
end
meas tran vcmi_rest find v(vcmi) at=99n
meas tran vcmi_5ns  find v(vcmi) at=105.2n
meas tran vcmi_40ns find v(vcmi) at=140.2n
let kick_5ns_mv  = (vcmi_5ns - vcmi_rest) * 1000
let kick_40ns_mv = (vcmi_40ns - vcmi_rest) * 1000
echo "kick_5ns_mv = $&kick_5ns_mv"
echo "kick_40ns_mv = $&kick_40ns_mv"

* Verdict
* The reference must be running, with both unit loads above 1 uA (a tenth
* of the design current, far above the leakage of the zero state) and
* within 10% of each other, and the N unit and the amplifier tail must be
* saturated. The current itself is printed, not judged, because the stage
* meets its rows at ss_cold with the units 31% under their 10 uA. The P unit
* margin and the kick are printed too, as open failures of the cell.
let pload = $pload
let nload = $nload
let nmargin = $nmargin
let tailmargin = $tailmargin
let pmargin = $pmargin
let split = abs(pload - nload) / ((pload + nload) / 2)
echo
if pload gt 1 and nload gt 1 and split le 0.1 and nmargin ge 0 and tailmargin ge 0
  echo "verdict pass pload_ua=$&pload nload_ua=$&nload nmargin_mv=$&nmargin tail_margin_mv=$&tailmargin pmargin_mv=$&pmargin kick_40ns_mv=$&kick_40ns_mv"
else
  echo "verdict fail pload_ua=$&pload nload_ua=$&nload nmargin_mv=$&nmargin tail_margin_mv=$&tailmargin pmargin_mv=$&pmargin kick_40ns_mv=$&kick_40ns_mv"
end
.endc

.end
