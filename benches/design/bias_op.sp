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

* The CMFB reference probe is a vbp unit under its cascode at vbpc, as the
* amplifier draws it, drain at vdd/2, and the N probe a vbcm unit with its
* drain there too. The P load is the tail probe below.
xpunit    psource  vbp   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xpcasc    pdrain   vbpc  psource  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
vpmeter   pdrain   mid   0
xnunit    ndrain   vbcm  vss      vss  sky130_fd_pr__nfet_01v8      w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
vnmeter   mid      ndrain  0
vmid      mid      0     {vdd/2}

* Tail unit and an input device at the quad's density, gate at vcmi
vtmeter   tdrain   0     0
xtail     common   vbp   vdd      vdd     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xinput    tdrain   vcmi  common   common  sky130_fd_pr__pfet_01v8_lvt  w=15.4  l=0.5  ad=4.466  as=4.466  pd=31.38  ps=31.38

* Reset kick, 1 pF moved by 0.2 V in 0.2 ns.
ikick     vcmi     vss   pulse(0 1m 100n 0 0 0.2n 1)

.control
set num_threads=1
op
let supply_ua     = -i(vdd) * 1e6
let pload_ua      = i(vtmeter) * 1e6
let cmref_ua      = i(vpmeter) * 1e6
let nload_ua      = i(vnmeter) * 1e6
let pmargin_mv    = (v(vdd) - v(psource) - @m.xpunit.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let nmargin_mv    = (v(ndrain) - @m.xnunit.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let psource_mv    = (v(vdd) - v(psource)) * 1000
let tailmargin_mv = (v(vdd) - v(common) - @m.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
echo "supply_ua = $&supply_ua"
echo "pload_ua = $&pload_ua"
echo "cmref_ua = $&cmref_ua"
echo "nload_ua = $&nload_ua"
echo "vbp = $&v(vbp)"
echo "vbpc = $&v(vbpc)"
echo "vbnc = $&v(vbnc)"
echo "vbcm = $&v(vbcm)"
echo "vcmi = $&v(vcmi)"
echo "pcascode_source_drop_mv = $&psource_mv"
echo "pmargin_mv = $&pmargin_mv"
echo "nmargin_mv = $&nmargin_mv"
echo "tail_margin_mv = $&tailmargin_mv"
set pload = "$&pload_ua"
set nload = "$&nload_ua"
set nmargin = "$&nmargin_mv"
set tailmargin = "$&tailmargin_mv"
set pmargin = "$&pmargin_mv"

* vcmi buffer devices
* gm/ID and margin above saturation of each device of the vcmi buffer. A
* failed let keeps the value before it, so each margin starts far below
* zero and a device that cannot be read fails the verdict.
let buffer_margin_mv = 1e3

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xpbuftail.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xbias.xpbuftail.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xbias.xpbuftail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpbuftail.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xpbuftail_gm_id = $&gm_id  xpbuftail_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xpbufref.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xbias.xpbufref.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xbias.xpbufref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpbufref.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xpbufref_gm_id = $&gm_id  xpbufref_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xpbufrep.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xbias.xpbufrep.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xbias.xpbufrep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpbufrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xpbufrep_gm_id = $&gm_id  xpbufrep_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xnbufmir.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xnbufmir.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xnbufmir.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xnbufmir.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xnbufmir_gm_id = $&gm_id  xnbufmir_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xnbufout.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xnbufout.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xnbufout.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xnbufout.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xnbufout_gm_id = $&gm_id  xnbufout_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xpbufload.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xbias.xpbufload.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xbias.xpbufload.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpbufload.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xpbufload_gm_id = $&gm_id  xpbufload_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xnbufgain.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xnbufgain.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xnbufgain.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xnbufgain.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xnbufgain_gm_id = $&gm_id  xnbufgain_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmrep.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xbias.xncmrep.msky130_fd_pr__nfet_03v3_nvt[id])
let margin_mv = (abs(@m.xbias.xncmrep.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xbias.xncmrep.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmrep_gm_id = $&gm_id  xncmrep_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmrepsnk.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xncmrepsnk.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xncmrepsnk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xncmrepsnk.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmrepsnk_gm_id = $&gm_id  xncmrepsnk_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmfol.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xbias.xncmfol.msky130_fd_pr__nfet_03v3_nvt[id])
let margin_mv = (abs(@m.xbias.xncmfol.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xbias.xncmfol.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmfol_gm_id = $&gm_id  xncmfol_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmfolsnk1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xncmfolsnk1.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xncmfolsnk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xncmfolsnk1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmfolsnk1_gm_id = $&gm_id  xncmfolsnk1_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmfolsnk2.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xncmfolsnk2.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xncmfolsnk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xncmfolsnk2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmfolsnk2_gm_id = $&gm_id  xncmfolsnk2_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmfolsnk3.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xncmfolsnk3.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xncmfolsnk3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xncmfolsnk3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmfolsnk3_gm_id = $&gm_id  xncmfolsnk3_margin_mv = $&margin_mv"

let gm_id     = 0
let margin_mv = -1e3
let gm_id     = @m.xbias.xncmfolsnk4.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbias.xncmfolsnk4.msky130_fd_pr__nfet_01v8[id])
let margin_mv = (abs(@m.xbias.xncmfolsnk4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xncmfolsnk4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let buffer_margin_mv = min(buffer_margin_mv, margin_mv)
echo "xncmfolsnk4_gm_id = $&gm_id  xncmfolsnk4_margin_mv = $&margin_mv"

echo "buffer_margin_mv = $&buffer_margin_mv"
set buffermargin = "$&buffer_margin_mv"

tran 0.1n 200n 0 0.2n
let stopped = time[length(time) - 1]
if stopped < 199n
  echo "error: the transient stopped at $&stopped s, no verdict"
  quit 1
end
.endc

* vcmi kick figures, shared with their tests
.include ../../../benches/design/kick.spice

.control
* Verdict
* The reference must be running, with both unit loads above 1 uA (a tenth
* of the design current, far above the leakage of the zero state) and
* within 10% of each other, and every probe, the tail unit and the devices
* of the vcmi buffer included, must keep 80 mV above saturation. The
* current itself is printed, not judged: a constant-gm reference runs from
* 7 uA to 17 uA across the corners. vcmi must be back within 2 mV of its
* rest from 40 ns after the kick to the end of the run, so that a ringing
* cannot pass on its phase.
let pload = $pload
let nload = $nload
let nmargin = $nmargin
let tailmargin = $tailmargin
let pmargin = $pmargin
let buffermargin = $buffermargin
let split = abs(pload - nload) / ((pload + nload) / 2)
set figures = "pload_ua=$&pload nload_ua=$&nload nmargin_mv=$&nmargin tail_margin_mv=$&tailmargin pmargin_mv=$&pmargin buffer_margin_mv=$&buffermargin kick_40ns_mv=$&kick_40ns_mv kick_tail_mv=$&kick_tail_mv"
echo
if pload gt 1 and nload gt 1 and split le 0.1 and nmargin ge 80 and tailmargin ge 80 and pmargin ge 80 and buffermargin ge 80 and kick_tail_mv le 2
  echo "verdict pass $figures"
else
  echo "verdict fail $figures"
end
.endc

.end
