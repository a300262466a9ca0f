* ============================================================================
* sampler.spice: one side of the flip-around MDAC network
* ============================================================================

.subckt sampler vdd vss in top out refa refb zero vcmi phi1 phi1b phi1e phi1eb
+ phi2 phi2b sela selab selb selbb selz selzb

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* First pin is the capm top plate, kept on the summing node because the
* metal3 plate carries the larger substrate parasitic.
xcs       top  sample    sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21  $ 1 pF with the 0.15 um edge growth
xcf       top  feedback  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21  $ 1 pF, matched to xcs

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------

* Native nfets beside the low-threshold pfets pass 0.41 V to 1.21 V at
* ss_cold. Every native that faces an output in the amplify phase is at
* L = 0.9: at L = 0.5 an open one leaks up to 0.5 uA at 85 C with the swing
* across it, and in the next stage's copy these switches load this stage's
* outputs. The Cs switch is held by the reference in the amplify phase.
xinsn     in  phi1   sample    vss  sky130_fd_pr__nfet_03v3_nvt  w=8  l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ native, on across 0.41 V to 1.21 V at ss_cold
xinsp     in  phi1b  sample    nwf sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ carries the top of the range
xinfn     in  phi1   feedback  vss  sky130_fd_pr__nfet_03v3_nvt  w=8  l=0.9   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ only tracks the input, 0.8 kohm at most
xinfp     in  phi1b  feedback  nwf sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58

* Dummies on the input side take back the channel charge that the two
* input switches release into it when phi1 falls. In the next stage's copy
* that side is this stage's output, which neither its feedback nor its
* output short holds for the first nanosecond of the gap after phi2, and
* which the bottom-plate switch has already cut from the copy's capacitors,
* so most of the charge goes there. At half size the low output left its
* gap window by 11 mV at ff_cold; at the two switches' full size it stays
* 7 mV inside it.
xindn     in  phi1b  in        vss  sky130_fd_pr__nfet_03v3_nvt  w=12.4  l=0.9   ad=3.596  as=3.596  pd=25.78  ps=25.78  $ xinsn and xinfn together
xindp     in  phi1   in        nwf sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.35  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ xinsp and xinfp together

* ----------------------------------------------------------------------------
* Top-plate reset
* ----------------------------------------------------------------------------

* vcmi follows the quad's source-gate voltage from 0.48 V (ss, 1.62 V,
* 85 C) to 1.10 V (fs, 1.98 V, -40 C). A 4 um nfet alone rose from 0.5 kohm
* to 17 kohm over that range. The native alone keeps at least 0.88 V of
* gate drive at either end and stays under 0.8 kohm, about 1.7 ns on
* 2.2 pF. With its dummy it puts 11 fF on the summing node at ff_cold,
* where a plain nfet beside a native at L = 0.9 put 33 fF and held beta
* under 0.40. L = 0.6 is the shortest native that stays off: with 0.1 V
* across at sf, 1.62 V, 85 C an 8 um one leaks 0.12 uA at L = 0.5 in the
* kit's model and 0.13 nA at L = 0.6. A pfet would hang its drain
* junction on a well: on the filtered well nwf it gave the held residue a
* tail near 100 ns.
xreset    top  phi1e   vcmi  vss  sky130_fd_pr__nfet_03v3_nvt  w=6  l=0.6   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 0.35 to 0.76 kohm over every vcmi
xdummy    top  phi1eb  top   vss  sky130_fd_pr__nfet_03v3_nvt  w=3  l=0.6   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ half width takes back the charge xreset releases

* ----------------------------------------------------------------------------
* Flip switch
* ----------------------------------------------------------------------------

* The gates take phi2 and phi2b through 5 kohm, which delays their edges
* by about 0.1 ns. The stage delays the output short's gates by about
* 1 ns, so the flip switch opens well before the short closes, and the
* collapse of the outputs does not reach the summing nodes through Cf. The half-size dummies on the output side take back most
* of the channel charge that the switch releases into the output; without
* them the low output dipped 28 mV below its held level at tt.
xrflipn   phi2      phi2d   vss  sky130_fd_pr__res_high_po  w=1  l=14.75  $ 5 kohm, about 0.12 ns with the native gate
xrflipp   phi2b     phi2bd  vss  sky130_fd_pr__res_high_po  w=1  l=14.75  $ matches xrflipn, about 0.05 ns with the pfet gate
xflipn    feedback  phi2d   out  vss  sky130_fd_pr__nfet_03v3_nvt  w=24  l=0.9   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 150 to 410 ohm inside the loop, worst at ss_hot
xflipp    feedback  phi2bd  out  nwf sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58
xflipdn   out       phi2bd  out  vss  sky130_fd_pr__nfet_03v3_nvt  w=12   l=0.9   ad=3.48  as=3.48  pd=24.58  ps=24.58  $ half-size dummy, takes back xflipn's charge
xflipdp   out       phi2d   out  nwf sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ half-size dummy, takes back xflipp's charge

* ----------------------------------------------------------------------------
* Reference and zero positions
* ----------------------------------------------------------------------------

* refa and refb swap between the two sides, so each position passes both
* reference levels. A plain pfet is too weak at 1.21 V on a 1.62 V supply.
* In codes +1 and -1 one side passes vrefp through its pfet and the other
* vrefn through its nfet, and both must show the same resistance. A supply
* edge lifts the summing nodes' common mode by some 15 mV within 1 ns, and
* the current that this drives through each Cs into its reference is
* otherwise turned into a differential pulse on the bottom plates. With an
* 8 um pfet (about 770 ohm against 210 ohm) a 100 mV edge 3 ns before the
* hold moved the held full-scale residue by 1.7 mV at tt.
xrefan    sample  sela   refa  vss  sky130_fd_pr__nfet_01v8      w=6   l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ passes vdd/2 - 0.4 V, about 210 ohm at tt
xrefap    sample  selab  refa  nwf sky130_fd_pr__pfet_01v8_lvt  w=28  l=0.35  ad=8.12  as=8.12  pd=56.58  ps=56.58  $ passes vdd/2 + 0.4 V, matched to xrefan at tt
xrefbn    sample  selb   refb  vss  sky130_fd_pr__nfet_01v8      w=6   l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ same as the refa position
xrefbp    sample  selbb  refb  nwf sky130_fd_pr__pfet_01v8_lvt  w=28  l=0.35  ad=8.12  as=8.12  pd=56.58  ps=56.58

* In the next stage's copy two zero switches in series, off, join the two
* outputs through its zero node, so they are long natives too.
xzeron    sample  selz   zero  vss  sky130_fd_pr__nfet_03v3_nvt  w=24  l=0.9   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ two in series join the sides
xzerop    sample  selzb  zero  nwf sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ----------------------------------------------------------------------------
* Switch wells
* ----------------------------------------------------------------------------

* The pfet wells sit on vdd through 100 kohm and 1 pF, 100 ns. On vdd itself
* a 100 mV supply step 4 ns before the hold coupled through their junctions
* onto the capacitor plates, and the settling error under the supply ripple
* was 2.37 mV at tt; with the filter 1.80 mV (scratch run, core extracted).
* The wells draw only junction leakage, and no pfet terminal comes within
* 0.4 V of vdd at the signal levels, so they stay reverse biased.
xrwell    vdd  nwf  vss  sky130_fd_pr__res_high_po   w=0.35  l=103  $ about 100 kohm
xcwell    nwf  vss       sky130_fd_pr__cap_mim_m3_1  w=22    l=22   $ about 1 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwtop       top       vss  15f  $ summing node route to the OTA input
cwsample    sample    vss  10f  $ bottom plate to five switches
cwfeedback  feedback  vss  8f   $ bottom plate to three switches

.ends sampler
