* ============================================================================
* ota_core.spice: recycling folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota_core vdd vss inp inn outp outn vcmo vbp vbpc vbnc cmo cmi
+ phi1 phi1b phi2 phi2b

* ----------------------------------------------------------------------------
* Tail and input quad
* ----------------------------------------------------------------------------

* Ia = 10 vbp units (about 104 uA at tt). Each input device carries about
* Ia / 2 at 0.74 uA/um and L = 0.5, gm/ID 12.6 at tt in moderate inversion,
* so its source-gate voltage is near 0.57 V and the tail keeps its margin at
* 1.62 V. With 7 units the full-scale reversal still slewed 35 ns into the
* amplify phase at ss_hot and missed settling at ss_cold. The quad's gates
* load each summing node with about 0.23 pF. The bias cell's vcmi replica
* runs at this density.
xm11   tail   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80   l=0.5  nf=20  ad=23.2  as=23.2  pd=160.58  ps=160.58  $ 2 Ia, 20 vbp units
xm1 fold1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ Ia / 2, gm/ID 12.6 at tt
xm1a a1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ equal split feeds the lower mirror
xm2 fold2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matches xm1
xm2a a2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matches xm1a

* ----------------------------------------------------------------------------
* Lower mirrors
* ----------------------------------------------------------------------------

* One 3.0 um finger per unit sets k = 9/4, m = 1/4 and p = 1, and the shared
* finger keeps the mirrors matched at any current density. The fingers run
* near 3.0 uA/um at L = 0.35, so xm3 and xm4 need 0.10 V of saturation
* voltage at the 1.62 V, 85 C crossings, and the short length keeps the
* mirror pole pair above the crossover. With m = 1/2 and the quad at
* gm/ID 12 the phase margin fell to 47 deg at the cold crossings, because
* the crossover rose and the diode node kept only half its gm.
* xmr1 and xmr2 were set in the loop bench, not by relation 16 of the
* improved recycling paper (section 2.5). Their gate resistance puts a zero
* under the mirror pair, which buys phase margin at the cold corners, and
* makes the diode node resonate. At 1.0 um the pair peaked the loop (31 deg
* at ss, 1.62 V, 85 C), and at 1.4 um it sat 2.3 times above the crossover
* there with a Q of 1.8. At 2.8 um it sits 3.1 to 5.4 times above it with
* a Q near 1, and the loop keeps 61 deg to 73 deg over the corners and
* crossings (core extracted). Wider, ff_cold loses margin: at 8 um it kept
* 51 deg.
xm3a   d3a    ga1  vss    vss  sky130_fd_pr__nfet_01v8  w=12  l=0.35   nf=4   ad=3.48  as=3.48  pd=24.58   ps=24.58   $ diode, 0.4 Ia
xm3b   d3b    a2   vss    vss  sky130_fd_pr__nfet_01v8  w=3   l=0.35   ad=0.87  as=0.87  pd=6.58   ps=6.58   $ m = 0.25, cross-coupled
xm3    fold2  a1   vss    vss  sky130_fd_pr__nfet_01v8  w=27  l=0.35   nf=9   ad=7.83  as=7.83  pd=54.58   ps=54.58   $ k = 2.25 into the other folding node
xm3c   d3c    a1   vss    vss  sky130_fd_pr__nfet_01v8  w=12  l=0.35   nf=4   ad=3.48  as=3.48  pd=24.58   ps=24.58   $ p = 1 into the upper diode
xm5a   a1     vbnc d3a    vss  sky130_fd_pr__nfet_01v8  w=34.4  l=0.5  nf=4   ad=9.976  as=9.976  pd=69.38   ps=69.38   $ cascodes at xm5's density
xm5b   a1     vbnc d3b    vss  sky130_fd_pr__nfet_01v8  w=8.6   l=0.5   ad=2.494  as=2.494  pd=17.78   ps=17.78   $ a quarter of xm5a
xm5c   b1     vbnc d3c    vss  sky130_fd_pr__nfet_01v8  w=34.4  l=0.5  nf=4   ad=9.976  as=9.976  pd=69.38   ps=69.38   $ same as xm5a
xmr1   a1     vbr  ga1    vss  sky130_fd_pr__nfet_03v3_nvt  w=2.8  l=0.9  ad=0.812  as=0.812  pd=6.18    ps=6.18    $ deep triode, overdrive from xmrd

* The gate of xmr1 and xmr2 sits one native diode drop above a replica of
* the mirror diode, so their resistance follows 1/gm of the mirror over
* supply and temperature. With the gate at vdd it moved by a factor of
* three across the corners and peaked the loop at the hot ones.
xmrp   vbr    vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ one vbp unit
xmrd   vbr    vbr  ar     vss  sky130_fd_pr__nfet_03v3_nvt  w=1.4  l=0.9  ad=0.406  as=0.406  pd=3.38    ps=3.38    $ sets the triode overdrive
xmra   ar     ar   vss    vss  sky130_fd_pr__nfet_01v8      w=3  l=0.35  ad=0.87  as=0.87  pd=6.58    ps=6.58    $ one xm3a finger, stands for a1

xm4a   d4a    ga2  vss    vss  sky130_fd_pr__nfet_01v8  w=12  l=0.35   nf=4   ad=3.48  as=3.48  pd=24.58   ps=24.58   $ matches xm3a
xm4b   d4b    a1   vss    vss  sky130_fd_pr__nfet_01v8  w=3   l=0.35   ad=0.87  as=0.87  pd=6.58   ps=6.58   $ matches xm3b
xm4    fold1  a2   vss    vss  sky130_fd_pr__nfet_01v8  w=27  l=0.35   nf=9   ad=7.83  as=7.83  pd=54.58   ps=54.58   $ matches xm3
xm4c   d4c    a2   vss    vss  sky130_fd_pr__nfet_01v8  w=12  l=0.35   nf=4   ad=3.48  as=3.48  pd=24.58   ps=24.58   $ matches xm3c
xm6a   a2     vbnc d4a    vss  sky130_fd_pr__nfet_01v8  w=34.4  l=0.5  nf=4   ad=9.976  as=9.976  pd=69.38   ps=69.38   $ matches xm5a
xm6b   a2     vbnc d4b    vss  sky130_fd_pr__nfet_01v8  w=8.6   l=0.5   ad=2.494  as=2.494  pd=17.78   ps=17.78   $ matches xm5b
xm6c   b2     vbnc d4c    vss  sky130_fd_pr__nfet_01v8  w=34.4  l=0.5  nf=4   ad=9.976  as=9.976  pd=69.38   ps=69.38   $ matches xm5c
xmr2   a2     vbr  ga2    vss  sky130_fd_pr__nfet_03v3_nvt  w=2.8  l=0.9  ad=0.812  as=0.812  pd=6.18    ps=6.18    $ matches xmr1

* ----------------------------------------------------------------------------
* Upper mirrors
* ----------------------------------------------------------------------------

* Fingers of 7.85 um, eight to the diode, set n = 1/4 and q = 5/2, at about
* 0.46 uA/um, so xm9 and xm10 need 0.12 V of saturation voltage at the 1.62 V,
* 85 C crossings. The mirrors and their cascodes are standard-threshold
* devices. With
* low-threshold ones the diode's source-gate voltage fell to 0.48 V at
* fs_hot, less than the saturation voltages of xm9a and xm7a stacked under
* it, so xm7a ran 112 mV into triode and the DC gain fell to 69 dB. Mirror
* and cascode keep one threshold type, because the vbpc generator sets
* xm9's drain from their difference.
* The mirrors are L = 0.5. At L = 1 the gate of b1 took 10 ns to come back
* after a full-scale slew at ss_hot and the output overshot by 80 mV; at
* ss_cold the diode could not carry the slew current within 1.62 V, so the
* common mode fell 164 mV during the slew and was still 5 mV low at the
* hold. The cascodes xm7 and xm8 give the output resistance.
xm9a   d9a    gb1  vdd    vdd  sky130_fd_pr__pfet_01v8      w=62.8     l=0.5  nf=8   ad=18.212   as=18.212   pd=126.18   ps=126.18   $ diode, 0.32 Ia
xm9b   d9b    b2   vdd    vdd  sky130_fd_pr__pfet_01v8      w=15.7   l=0.5  nf=2   ad=4.553   as=4.553   pd=31.98   ps=31.98   $ n = 0.25, cross-coupled
xm9    d9     b1   vdd    vdd  sky130_fd_pr__pfet_01v8      w=157   l=0.5  nf=20  ad=45.53  as=45.53  pd=314.58   ps=314.58   $ q = 2.5 into the output branch
xm7a   b1     vbpc d9a    vdd  sky130_fd_pr__pfet_01v8      w=114.4    l=0.75  nf=8   ad=33.176   as=33.176   pd=229.38   ps=229.38   $ cascodes at xm7's density
xm7b   b1     vbpc d9b    vdd  sky130_fd_pr__pfet_01v8      w=28.6    l=0.75  nf=2   ad=8.294   as=8.294   pd=57.78   ps=57.78   $ a quarter of xm7a
xm7    outn   vbpc d9     vdd  sky130_fd_pr__pfet_01v8      w=286   l=0.75       nf=20   ad=82.94  as=82.94  pd=572.58  ps=572.58  $ L = 0.75 for gain, 0.1 V of saturation
xmr3   b1     vdd  gb1    vss  sky130_fd_pr__nfet_03v3_nvt  w=8    l=0.5       ad=2.32   as=2.32   pd=16.58   ps=16.58   $ 0.36 kohm, well under relation 16 for margin

* During a full-scale slew one upper mirror's gate rises toward vdd while
* the other falls to 0.2 V; with the L = 1 mirrors the high one took 12 ns
* to come back at ss_hot, leaving the full-scale residues 3.4 mV short. Two
* diodes between the gates limit their difference to one threshold; in the
* linear range they stay off, since b1 and b2 differ by tens of millivolts
* there. With them and the L = 0.5 mirrors the full-scale settling error at
* ss_hot is 1.04 mV (sign-off run of d658665, core extracted).
xcl1   b1     b1   b2     vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ conducts from b1 to b2
xcl2   b2     b2   b1     vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ conducts from b2 to b1

xm10a  d10a   gb2  vdd    vdd  sky130_fd_pr__pfet_01v8      w=62.8     l=0.5  nf=8   ad=18.212   as=18.212   pd=126.18   ps=126.18   $ matches xm9a
xm10b  d10b   b1   vdd    vdd  sky130_fd_pr__pfet_01v8      w=15.7   l=0.5  nf=2   ad=4.553   as=4.553   pd=31.98   ps=31.98   $ matches xm9b
xm10   d10    b2   vdd    vdd  sky130_fd_pr__pfet_01v8      w=157   l=0.5  nf=20  ad=45.53  as=45.53  pd=314.58   ps=314.58   $ matches xm9
xm8a   b2     vbpc d10a   vdd  sky130_fd_pr__pfet_01v8      w=114.4    l=0.75  nf=8   ad=33.176   as=33.176   pd=229.38   ps=229.38   $ matches xm7a
xm8b   b2     vbpc d10b   vdd  sky130_fd_pr__pfet_01v8      w=28.6    l=0.75  nf=2   ad=8.294   as=8.294   pd=57.78   ps=57.78   $ matches xm7b
xm8    outp   vbpc d10    vdd  sky130_fd_pr__pfet_01v8      w=286   l=0.75       nf=20   ad=82.94  as=82.94  pd=572.58  ps=572.58  $ matches xm7
xmr4   b2     vdd  gb2    vss  sky130_fd_pr__nfet_03v3_nvt  w=8    l=0.5       ad=2.32   as=2.32   pd=16.58   ps=16.58    $ matches xmr3

* ----------------------------------------------------------------------------
* Output cascodes and balancing sources
* ----------------------------------------------------------------------------

xm5    outn   vbnc fold1  vss  sky130_fd_pr__nfet_01v8  w=68.8    l=0.5  nf=8   ad=19.952   as=19.952   pd=138.18   ps=138.18   $ 0.8 Ia, L = 0.5 keeps the folding pole high
xm6    outp   vbnc fold2  vss  sky130_fd_pr__nfet_01v8  w=68.8    l=0.5  nf=8   ad=19.952   as=19.952   pd=138.18   ps=138.18   $ matches xm5
* The CMFB sinks carry about 50 uA at tt, 4.8 vbp units once the quad's
* split is counted: xm1 carries 30 % more than xm1a at L = 0.5, because their
* drains sit 0.5 V apart. xmcd is sized to that ratio on the extracted core,
* whose wiring on cmo shifts the common mode: at 7 um the outputs sat 19 mV
* below t4 there at the hold, and with twenty tail units at 8.6 um 8 mV to
* 13 mV at tt and 18 mV to 24 mV at ff_cold, which left the low output
* 7 mV inside its gap window there. The sinks' low density keeps the amplify-phase
* common-mode loop fast enough to return the common mode that a full-scale
* slew pulls down before the hold. Their own unit xmcd, cascoded by xmcc at
* the folding nodes' level, sets vbcmf, the CMFB reference, so cmi at vbcmf
* holds the outputs at t4. Its vbp unit is cascoded too: with 1.07 V across
* it at tt, it carried 35 % more than a tail unit.
xm3d   fold1  cmi    vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.5  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58   $ 3.3 xmcd widths
xm4d   fold2  cmi    vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.5  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58   $ matches xm3d
xmcp   cpd    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58    $ one vbp unit
xmcq   vbcmf  vbpc   cpd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5        ad=2.32   as=2.32   pd=16.58  ps=16.58   $ low threshold, so xmcp keeps 0.25 V of margin
xmcc   vbcmf  vbnc   cmr    vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58    $ xm5's density, cmr at the folding level
xmcd   cmr    vbcmf  vss    vss  sky130_fd_pr__nfet_01v8      w=9.6   l=0.5        ad=2.784   as=2.784   pd=19.78   ps=19.78    $ the sinks' unit

* ----------------------------------------------------------------------------
* Output short while phi2 is low
* ----------------------------------------------------------------------------

* Gated by phi2b rather than phi1, so the outputs are also held through both
* non-overlap gaps. With the short open there, the switch charge left on the
* floating summing nodes drove the open-loop outputs to the rails.
* The stage drives phi2 and phi2b here through 10 kohm, so the short
* closes about 1 ns after the flip switches open (see the stage). The
* native device still closes early in that delayed edge and holds the
* outputs against the load's switches, whose charge kicks them apart; a
* low-threshold one let the low output dip 60 mV past full scale at tt.
* Its off leakage between the outputs costs static error at the hot
* crossings.
xshortn  outp  phi2b  outn  vss  sky130_fd_pr__nfet_03v3_nvt  w=24  l=0.9  nf=3   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ native, on early in the delayed edge, L = 0.9 against leakage
xshortp  outp  phi2   outn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ covers the upper half of the swing

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------

* Cr holds vcmo - vbcmf from phi1 and is put across Cc in phi2, so cmo
* settles at vbcmf when the output common mode equals vcmo.
xccp     outp    cmo      sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ Cc, about 200 fF
xccn     outn    cmo      sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ matches xccp
xcrp     rtopp   rbotp    sky130_fd_pr__cap_mim_m3_1  w=7   l=7   $ Cr, about 100 fF
xcrn     rtopn   rbotn    sky130_fd_pr__cap_mim_m3_1  w=7   l=7   $ matches xcrp

* refresh in phi1
xrtpn    rtopp   phi1   vcmo   vss  sky130_fd_pr__nfet_01v8       w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mid-rail pair, small charge
xrtpp    rtopp   phi1b  vcmo   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrbpn    rbotp   phi1   vbcmf   vss  sky130_fd_pr__nfet_03v3_nvt  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xrbpp    rbotp   phi1b  vbcmf   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtnn    rtopn   phi1   vcmo   vss  sky130_fd_pr__nfet_01v8       w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtnp    rtopn   phi1b  vcmo   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrbnn    rbotn   phi1   vbcmf   vss  sky130_fd_pr__nfet_03v3_nvt  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xrbnp    rbotn   phi1b  vbcmf   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* across Cc in phi2
* The cmo side is a plain nfet beside the low-threshold pfet, so by its
* threshold it opens early in the falling edge of phi2, before the output
* side does at any output level. With a native device there, it opened after the output side
* of the high output and before that of the low one, so the charge that
* reached cmo, and with it the output common mode, moved 12 mV with the
* residue at ff_cold. At ss_cold the pfet alone carries it.
xctpn    rtopp   phi2   outp   vss  sky130_fd_pr__nfet_03v3_nvt  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xctpp    rtopp   phi2b  outp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbpn    rbotp   phi2   cmo    vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbpp    rbotp   phi2b  cmo    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xctnn    rtopn   phi2   outn   vss  sky130_fd_pr__nfet_03v3_nvt  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xctnp    rtopn   phi2b  outn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbnn    rbotn   phi2   cmo    vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbnp    rbotn   phi2b  cmo    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends ota_core
