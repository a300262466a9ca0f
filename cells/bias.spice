* ============================================================================
* bias.spice: self-biased cascode current reference and bias voltages
* ============================================================================

.subckt bias vdd vss vbp vbpc vbnc vbcm vcmi

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* One vbp unit carries about 10.4 uA at tt. The amplifier's tail takes 20
* units (208 uA at tt), not the 36 units of the first plan: with the quad at
* gm/ID 12 that current puts the crossover near 90 MHz at ss_hot.
xpleft      left     vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbp unit, 10 uA
xpleftc     vbcm     vbpcb     left     vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbpc unit cascode
xnleftc     vbcm     vbncb     nleft    vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbnc unit cascode
* The vbcm unit is 2 um by 1 um. At 1 um by 0.5 um the mismatch of the
* K = 4 pair moved the reference current by up to 30 % between the psrr
* testbench's samples, and with it vcmi and the cascode bias, so that one
* sample left the upper mirrors 72 mV across.
xnleft      nleft    vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbcm unit, sets vbcm directly

xpright     right    vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches xpleft, 1:1 mirror
xprightc    vbp      vbpcb     right    vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ vbpc unit cascode
xnrightc    vbp      vbncb     nright   vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbnc unit cascode
xnright1    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ four units, K = 4 against xnleft
xnright2    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xnright3    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xnright4    nright   vbcm     degen    vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit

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

xnpcas      vbpcb     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbcm unit sinks 10 uA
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
xrnbias     vbnc     ngate    vss               sky130_fd_pr__res_high_po    w=1     l=35                                               $ I R sets the sink drain voltage, low enough for xm5 and xm6 at full swing
xncasrep    ngate    vbnc     nmid     vss      sky130_fd_pr__nfet_01v8      w=8.5   l=0.5    ad=2.465   as=2.465   pd=17.58   ps=17.58   $ xm5's density
xnmirrep    nmid     ngate    vss      vss      sky130_fd_pr__nfet_01v8      w=3   l=0.35    ad=0.87   as=0.87   pd=6.58   ps=6.58   $ xm3's density at 10 uA

xpnsnk      vbpc     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbcm unit sinks 10 uA
xrpbias     pgate    vbpc     vss               sky130_fd_pr__res_high_po    w=1     l=71                                               $ I R sets the mirror drain voltage
xpcasrep    pgate    vbpc     pmid     vdd      sky130_fd_pr__pfet_01v8      w=36     l=0.75    ad=10.44    as=10.44    pd=72.58  ps=72.58  $ xm7's density, standard threshold as xm7
* The resistor sets how the 0.41 V of each 1.62 V stack is shared between
* mirror and cascode. Shorter, xm9 runs short of margin at ss_cold; longer,
* xm7 does at the hot crossings (make design BENCH=ota_op, schematic).
xpmirrep    pmid     pgate    vdd      vdd      sky130_fd_pr__pfet_01v8      w=19.6   l=0.5      ad=5.684   as=5.684   pd=39.78  ps=39.78  $ xm9's density

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------

* vcmi sits one input-device source-gate voltage below a node held I R under
* vdd, so the tail node of the amplifier stays near vdd - I R at every
* corner. At fs_hot vcmi must lie between about 0.55 V and 0.68 V: 50 mV
* above that window the tail left saturation while the amplifier slewed, and
* the full-scale residues grew to 1.65 mV. The quad's source-gate voltage
* moves by 0.2 V across the corners, and a vcmi that does not follow it leaves
* either the tail or the a-branch input devices short of saturation at 1.62 V.
xrcmtop     vdd      cmtop    vss               sky130_fd_pr__res_high_po    w=1     l=73.5                                               $ 25 kohm, I R near 0.5 V
xpcmrep     cmtop    cmref    cmref    cmtop    sky130_fd_pr__pfet_01v8_lvt  w=27    l=0.5    nf=5   ad=7.83    as=7.83    pd=54.58  ps=54.58  $ input device at the quad's density, 20 uA
xncmsnk1    cmref    vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbcm unit sinks 10 uA
xncmsnk2    cmref    vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xcmrefcap   cmref    vss                        sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                               $ 1 pF filters the reference

* vcmi buffer
* Every top-plate reset takes up to 0.2 pC from vcmi. Through the 25 kohm and
* the diode alone vcmi came back with a time constant near 80 ns, and was
* still 56 mV to 78 mV low 40 ns after a kick. A native follower now drives
* vcmi, and a matched replica follower closes a two-stage loop on cmref, so
* vcmi is the replica's level to within a millivolt and the kick reaches the
* loop only through the follower's gate. The second stage holds bufout at
* the mirror's own drain voltage, which leaves the input pair without a
* systematic offset at any vcmi. The Miller capacitor goes to cmgate through
* 5 kohm. Tied to cmrep instead, it let the loop ring near 250 MHz after
* every kick.
*
* The follower carries four units because in the stage each reset also
* pushes vcmi some 10 mV up, and only the sinks and the follower's gm take
* that back. With two units vcmi still fell 0.08 mV/ns when phi1e opened at
* ss_cold, and the full-scale residue grew by 0.02 mV.
xpbuftail   buftail  vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ half vbp unit, 5 uA
xpbufref    bufout   cmref    buftail  buftail  sky130_fd_pr__pfet_01v8_lvt  w=40    l=1      ad=11.6    as=11.6    pd=80.58  ps=80.58  $ gm/ID near 16 at 2.7 uA for gain, L = 1 against DIBL
xpbufrep    bufmir   cmrep    buftail  buftail  sky130_fd_pr__pfet_01v8_lvt  w=40    l=1      ad=11.6    as=11.6    pd=80.58  ps=80.58  $ matches xpbufref
xnbufmir    bufmir   bufmir   vss      vss      sky130_fd_pr__nfet_01v8      w=8     l=2      ad=2.32    as=2.32    pd=16.58  ps=16.58  $ low gate voltage keeps the pair saturated at 85 C
xnbufout    bufout   bufmir   vss      vss      sky130_fd_pr__nfet_01v8      w=8     l=2      ad=2.32    as=2.32    pd=16.58  ps=16.58  $ matches xnbufmir
xpbufload   cmgate   vbp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ half vbp unit, as the tail
xnbufgain   cmgate   bufout   vss      vss      sky130_fd_pr__nfet_01v8      w=16    l=2      ad=4.64    as=4.64    pd=32.58  ps=32.58  $ twice xnbufout for twice its current
xrbufzero   bufout   bufzero  vss               sky130_fd_pr__res_high_po    w=1     l=15                                                 $ 5 kohm, under 1/gm of xnbufgain, so the zero stays in the right half plane at 62 MHz to 135 MHz
xcbufcomp   bufzero  cmgate                     sky130_fd_pr__cap_mim_m3_1   w=20    l=20                                               $ 0.8 pF Miller

xncmrep     vdd      cmgate   cmrep    vss      sky130_fd_pr__nfet_03v3_nvt  w=10    l=0.9    ad=2.9     as=2.9     pd=20.58  ps=20.58  $ quarter of xncmfol at its density
xncmrepsnk  cmrep    vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xncmfol     vdd      cmgate   vcmi     vss      sky130_fd_pr__nfet_03v3_nvt  w=40    l=0.9    ad=11.6    as=11.6    pd=80.58  ps=80.58  $ native for headroom, 1/gm near 1.5 kohm
xncmfolsnk1 vcmi     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xncmfolsnk2 vcmi     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xncmfolsnk3 vcmi     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit
xncmfolsnk4 vcmi     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1      ad=0.58    as=0.58    pd=4.58   ps=4.58   $ unit

xvcmicap    vcmi     vss                        sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                               $ 1.9 pF shares the reset kick

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* kick sits high while vbcm is low. It pulls vbp into vbcm, and vbpc down
* so that the PMOS cascodes conduct, because with vbcm low the vbpc
* generator carries no current and holds vbpc near vdd. Once the multiplier
* runs, xsense holds kick at vss and both start devices are off.
xpullup     kick     vss      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=8      ad=0.12    as=0.12    pd=1.42   ps=1.42   $ long, under 1 uA while running
xsense      kick     vbcm     vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ vbcm unit overpowers xpullup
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
