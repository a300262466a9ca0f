* ============================================================================
* decode.spice: sub-ADC code to DAC switch selects
* ============================================================================

.subckt decode vdd vss h l phi2 dacp dacpb dacn dacnb dacz daczb d1 d0

* ----------------------------------------------------------------------------
* Input complements
* ----------------------------------------------------------------------------

xhinvp  hn  h  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ only internal gates to drive
xhinvn  hn  h  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xlinvp  ln  l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xlinvn  ln  l  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Code +1 select
* ----------------------------------------------------------------------------

xpnandpa  pnand    h     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ phi2 sets the edge, h and l settle early
xpnandpb  pnand    l     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpnandpc  pnand    phi2  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpnandna  pnand    phi2  pstack1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ phi2 nearest the output for the fastest edge
xpnandnb  pstack1  h     pstack2  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xpnandnc  pstack2  l     vss      vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

xdacpp   dacp   pnand  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 12 um of nfet gate on two samplers
xdacpn   dacp   pnand  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xdacpbp  dacpb  dacp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 56 um of lvt pfet gate at l = 0.35
xdacpbn  dacpb  dacp   vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Code -1 select
* ----------------------------------------------------------------------------

xnnandpa  nnand    hn    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as the code +1 gate
xnnandpb  nnand    ln    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnnandpc  nnand    phi2  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnnandna  nnand    phi2  nstack1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xnnandnb  nstack1  hn    nstack2  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xnnandnc  nstack2  ln    vss      vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

xdacnp   dacn   nnand  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ same load as dacp
xdacnn   dacn   nnand  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xdacnbp  dacnb  dacn   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xdacnbn  dacnb  dacn   vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Exclusive or
* ----------------------------------------------------------------------------

* Built as AOI22 over h l and their complements: the output is low
* exactly when h equals l.
xxorpa  xtop     h   vdd      vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ two in series each way
xxorpb  xtop     l   vdd      vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xxorpc  x        hn  xtop     vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xxorpd  x        ln  xtop     vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xxorna  x        h   xstack1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xxornb  xstack1  l   vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xxornc  x        hn  xstack2  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xxornd  xstack2  ln  vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Code 0 select
* ----------------------------------------------------------------------------

xznandpa  znand   x     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xznandpb  znand   phi2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xznandna  znand   phi2  zstack  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xznandnb  zstack  x     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

xdaczp   dacz   znand  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 16 um of native gate at l = 0.5
xdaczn   dacz   znand  vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
xdaczbp  daczb  dacz   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 24 um of lvt pfet gate at l = 0.35
xdaczbn  daczb  dacz   vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Stage code
* ----------------------------------------------------------------------------

xd1nandpa  d1nand   h       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one logic input beyond the stage
xd1nandpb  d1nand   l       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd1nandna  d1nand   h       d1stack  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd1nandnb  d1stack  l       vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd1p       d1       d1nand  vdd      vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xd1n       d1       d1nand  vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

xd0invp  xn  x   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ buffers x from the output wire
xd0invn  xn  x   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xd0p     d0  xn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xd0n     d0  xn  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwdacp   dacp   vss  20f  $ across both samplers
cwdacpb  dacpb  vss  20f
cwdacn   dacn   vss  20f
cwdacnb  dacnb  vss  20f
cwdacz   dacz   vss  20f
cwdaczb  daczb  vss  20f
cwd1     d1     vss  10f  $ to the stage boundary
cwd0     d0     vss  10f

.ends decode
