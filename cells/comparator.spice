* ============================================================================
* comparator.spice: StrongARM latch with threshold pair and SR latch
* ============================================================================

.subckt comparator vdd vss inp inn refp refn clk q qb

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------

xtail  tail  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fast first discharge, little bearing on offset

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------

* Side a sums inp and refn, side b sums inn and refp, so side a falls
* first when v(inp) - v(inn) exceeds v(refp) - v(refn). The threshold
* pair is a copy of the signal pair, so at the threshold both sides are
* exactly mirrored and the pair gains cancel.
xinp   sidea  inp   tail  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ area for the offset budget
xrefn  sidea  refn  tail  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matched to the signal pair
xinn   sideb  inn   tail  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ area for the offset budget
xrefp  sideb  refp  tail  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matched to the signal pair

* ----------------------------------------------------------------------------
* Threshold decoupling
* ----------------------------------------------------------------------------

* The ladder taps have about 9 kohm behind them. Without local capacitance
* the drain swing of the threshold pair kicks its own gates by 90 mV during
* the decision and flips it, so each threshold pin holds 1 pF here.
xdecoupp  refp  vss  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21  $ 2 mV kick, mostly gone by the next decision
xdecoupn  refn  vss  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------

xlatchna  outa  outb  sidea  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long enough that its mismatch stays small
xlatchnb  outb  outa  sideb  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xlatchpa  outa  outb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ regenerates late, so its mismatch is divided by the pair gain
xlatchpb  outb  outa  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* The inner nodes are reset too, so no charge from the last decision is
* left to set the next one.
xresetoa  outa   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 46 ns of reset, small is enough
xresetob  outb   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xresetsa  sidea  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xresetsb  sideb  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* The latch nodes drive inverters rather than the SR latch itself. A gate
* of the SR latch loads its input by an amount that depends on the held
* state, which gave 7 mV of hysteresis.
xinvap  seta  outa  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ light, equal load on both latch nodes
xinvan  seta  outa  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xinvbp  setb  outb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xinvbn  setb  outb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* Both inverter outputs sit low in reset, which is the hold state of the
* NOR pair, so the decision stays on q through the next sampling phase.
xqpa  qtop  setb  vdd   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair at double width
xqpb  q     qb    qtop  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xqna  q     setb  vss   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the decode inputs
xqnb  q     qb    vss   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

xqbpa  qbtop  seta  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xqbpb  qb     q     qbtop  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xqbna  qb     seta  vss    vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xqbnb  qb     q     vss    vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwtail   tail   vss  5f   $ four sources and the tail drain
cwsidea  sidea  vss  5f   $ short internal links
cwsideb  sideb  vss  5f
cwouta   outa   vss  8f   $ latch and inverter gates
cwoutb   outb   vss  8f
cwq      q      vss  15f  $ route to the decode
cwqb     qb     vss  5f
cwseta   seta   vss  3f   $ inverter to SR latch
cwsetb   setb   vss  3f

.ends comparator
