* ============================================================================
* bias.spice: self-biased cascode current reference and bias voltages
* ============================================================================

.subckt bias vdd vss vbp vbpc vbnc vbcm vcmi

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

xpleft      left     vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbp unit, 10 uA
xpleftc     vbcm     vbpcb     left     vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbpc unit cascode
xnleftc     vbcm     vbncb     nleft    vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbnc unit cascode
xnleft      nleft    vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm unit, sets vbcm directly

xpright     right    vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches xpleft, 1:1 mirror
xprightc    vbp      vbpcb     right    vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbpc unit cascode
xnrightc    vbp      vbncb     nright   vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbnc unit cascode
xnright1    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ four units, K = 4 against xnleft
xnright2    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ unit
xnright3    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ unit
xnright4    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ unit

xdegen      degen    vss      vss               sky130_fd_pr__res_high_po    w=1     l=29.5                                             $ 10 kohm sets 10 uA at tt

* ----------------------------------------------------------------------------
* Cascode gate generators
* ----------------------------------------------------------------------------

* These set the multiplier's own cascodes. The generators carry no cascodes
* of their own, so they cannot hold a second zero-current state once the
* multiplier runs.
xpncas      vbncb     vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbp unit feeds 10 uA
xncasdiode  vbncb     vbncb     nbottom  vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ replica of the vbncb unit cascode
xncastri    nbottom  vbncb     vss      vss      sky130_fd_pr__nfet_01v8      w=0.6   l=1      ad=0.29    as=0.29    pd=2.58   ps=2.58   $ triode, drops about 0.25 V

xnpcas      vbpcb     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm unit sinks 10 uA
xpcasdiode  vbpcb     vbpcb     ptop     vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ replica of the vbpcb unit cascode
xpcastri    ptop     vbpcb     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1.9   l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ triode, drops about 0.25 V

* ----------------------------------------------------------------------------
* Amplifier cascode bias
* ----------------------------------------------------------------------------

* Each generator is a one-finger replica of an amplifier mirror under its
* cascode, with the cascode gate set I R away from the mirror gate. The
* mirror device then sits at I R across its drain, and I R follows the
* multiplier's own overdrive, so the output stacks keep their margin at
* every corner.
xpnsrc      vbnc     vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbp unit feeds 10 uA
xrnbias     vbnc     ngate    vss               sky130_fd_pr__res_high_po    w=1     l=52                                               $ I R sets the sink drain voltage, low enough for xm5 and xm6 at full swing
xncasrep    ngate    vbnc     nmid     vss      sky130_fd_pr__nfet_01v8      w=4.2   l=0.5    ad=1.218   as=1.218   pd=8.98   ps=8.98   $ one xm5a finger
xnmirrep    nmid     ngate    vss      vss      sky130_fd_pr__nfet_01v8      w=2.6   l=0.5    ad=0.754   as=0.754   pd=5.78   ps=5.78   $ one xm3a finger

xpnsnk      vbpc     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm unit sinks 10 uA
xrpbias     pgate    vbpc     vss               sky130_fd_pr__res_high_po    w=1     l=59                                               $ I R sets the mirror drain voltage
xpcasrep    pgate    vbpc     pmid     vdd      sky130_fd_pr__pfet_01v8      w=8     l=0.5    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ xm7a density, standard threshold as xm7a
* xpmirrep keeps the L = 1 of the first upper mirrors, though xm9a is now
* L = 0.5: at L = 0.5 it set vbpc so that xm9 ran up to 7 mV into triode at
* full swing at four corners, while at L = 1 xm9 keeps 40 mV or more there
* and xm7 is 19 mV short at fs_hot (make design BENCH=ota_op, schematic).
xpmirrep    pmid     pgate    vdd      vdd      sky130_fd_pr__pfet_01v8      w=9.8   l=1      ad=2.842   as=2.842   pd=19.98  ps=19.98  $ xm9a's density at the first mirrors' length

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------

* vcmi is a divider that mixes a small share of the input-pair replica
* level (vdd - vsg) into an NMOS diode level. A full replica would track vdd
* one to one and leave the 0.42 V to 0.58 V window at two corners.
xnreplica   replica  vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm unit sinks 10 uA
xpreplica   replica  replica  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2.5   l=0.5    ad=0.725   as=0.725   pd=5.58   ps=5.58   $ input device at 4 uA/um
xpdiode1    ndiode   vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ two vbp units, 20 uA stiffen the divider tap
xpdiode2    ndiode   vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ unit
xndiode1    ndiode   ndiode   vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm units, copy its level
xndiode2    ndiode   ndiode   vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ unit

xmixreplica replica  vcmi     vss               sky130_fd_pr__res_high_po    w=0.35  l=400                                              $ 400 kohm, weight 0.1 on vdd - vsg
xmixdiode   ndiode   vcmi     vss               sky130_fd_pr__res_high_po    w=0.35  l=96                                               $ 95 kohm, weight 0.42 on the diode level
xmixground  vcmi     vss      vss               sky130_fd_pr__res_high_po    w=0.35  l=73                                               $ 85 kohm, output near 40 kohm

xvcmicap    vcmi     vss                        sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                               $ 1.9 pF shares the reset kick

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* kick sits high while vbcm is low. It pulls vbp into vbcm, and vbpc down
* so that the PMOS cascodes conduct, because with vbcm low the vbpc
* generator carries no current and holds vbpc near vdd. Once the multiplier
* runs, xsense holds kick at vss and both start devices are off.
xpullup     kick     vss      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=8      ad=0.12    as=0.12    pd=1.42   ps=1.42   $ long, under 1 uA while running
xsense      kick     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ vbcm unit overpowers xpullup
xstart      vbp      kick     vbcm     vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ injects well above the 10 uA point
xstartc     vbpcb     kick     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ overpowers the 10 uA vbpcb stack while kick is high

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

xvbpcap     vdd      vbp                        sky130_fd_pr__cap_mim_m3_1   w=15    l=15                                               $ 0.5 pF, holds vbp to vdd
xvbcmcap    vbcm     vss                        sky130_fd_pr__cap_mim_m3_1   w=15    l=15                                               $ 0.5 pF, holds vbcm to vss
xvbnccap    vbnc     vss                        sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                               $ 1 pF, holds the NMOS cascode gates through slewing
xvbpccap    vdd      vbpc                       sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                               $ 1 pF, holds the PMOS cascode gates to vdd

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwvbp      vbp       vss   10f  $ route to the OTA tail and sources
cwvbpc     vbpc      vss   10f  $ route to the PMOS cascodes
cwvbnc     vbnc      vss   10f  $ route to the NMOS cascodes
cwvbcm     vbcm      vss   10f  $ route to the OTA sinks
cwkick     kick      vss   5f   $ local start-up node

.ends bias
