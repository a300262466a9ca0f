* ============================================================================
* ac_fixture.spice: stage core held in one phase for AC analysis
* ============================================================================

.param cm        = {vdd/2}
.param vref      = 0.8
.param lvcmi     = 0.5
.param amplify   = 1
.param sampling  = {1 - amplify}
.param supply_ac = 0

* ----------------------------------------------------------------------------
* Supply and held clocks
* ----------------------------------------------------------------------------
* amplify = 1 holds the switches as in phi2, amplify = 0 as in phi1. The
* next-stage load samples while the stage amplifies.

vsupply  vdd  0  dc {vdd}  ac {supply_ac}

vphi1e    cphi1e    0  dc {sampling*vdd}
vphi1eb   cphi1eb   0  dc {amplify*vdd}
vphi1     cphi1     0  dc {sampling*vdd}
vphi1b    cphi1b    0  dc {amplify*vdd}
vphi2     cphi2     0  dc {amplify*vdd}
vphi2b    cphi2b    0  dc {sampling*vdd}
vlphi1e   clphi1e   0  dc {amplify*vdd}
vlphi1eb  clphi1eb  0  dc {sampling*vdd}

rphi1e    cphi1e    phi1e    50
rphi1eb   cphi1eb   phi1eb   50
rphi1     cphi1     phi1     50
rphi1b    cphi1b    phi1b    50
rphi2     cphi2     phi2     50
rphi2b    cphi2b    phi2b    50
rlphi1e   clphi1e   lphi1e   50
rlphi1eb  clphi1eb  lphi1eb  50

* ----------------------------------------------------------------------------
* Input, references and ladder
* ----------------------------------------------------------------------------

vsinp   sinp   0  dc {cm}
vsinn   sinn   0  dc {cm}
rinp    sinp   vinp  50
rinn    sinn   vinn  50

vsrefp  srefp  0  dc {cm+vref/2}
vsrefn  srefn  0  dc {cm-vref/2}
rrefp   srefp  vrefp  10
rrefn   srefn  vrefn  10

vsladt  sladt  0  dc {cm+vref/2}
vsladb  sladb  0  dc {cm-vref/2}
rladt   sladt  ladder_top     10
rladb   sladb  ladder_bottom  10

* ----------------------------------------------------------------------------
* Stage core with both loops broken
* ----------------------------------------------------------------------------
* Zero-valued sources close the loops. The loop bench sets their AC values
* for double injection.

xdut  vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+     phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd 0 topp topn gatep gaten cmo cmi 0
+     wurfold_core

vinjp  gatep  topp  dc 0  ac 0
vinjn  gaten  topn  dc 0  ac 0
iinjp  0      gatep dc 0  ac 0
iinjn  0      gaten dc 0  ac 0
vinjc  cmi    cmo   dc 0  ac 0
iinjc  0      cmi   dc 0  ac 0

* The comparators are held in reset and their SR latches in the state of
* code 0, which a zero input gives. The pins carry no current in that state.
rpinh  xdut.h  0    1k
rpinl  xdut.l  vdd  1k

* ----------------------------------------------------------------------------
* Next-stage load
* ----------------------------------------------------------------------------

vslp   slp   0  dc {cm-0.2}
vsln   sln   0  dc {cm+0.2}
rlp    slp   lheldp  50
rln    sln   lheldn  50
vslcm  slcm  0  dc {lvcmi}
rlcm   slcm  lvcmi  50

xloadp  vdd 0 voutp ltopp lheldp lheldp lheldp lheldp lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd 0 vdd  sampler
xloadn  vdd 0 voutn ltopn lheldn lheldn lheldn lheldn lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd 0 vdd  sampler

* ----------------------------------------------------------------------------
* Equal-RC fixture
* ----------------------------------------------------------------------------
* Every capacitor of the switched network gets a parallel resistor with a
* time constant of 1 ms, so the DC solution is the charge solution of the
* closed loops, offset included, and nothing is loaded above 1 kHz. The
* time constant is kept short of seconds because gmin (1 pS at every
* junction) would otherwise share the DC path. Each resistor carries the
* steady charge of its capacitor: the sampled common mode less vcmi on Cs
* and Cf, and t4 - vbcmf on the sensing capacitors (Cc 0.2 pF, with Cr
* 0.1 pF across them in phi2). The resistors make no noise.
* The pair on cmo is 100 times lower, because the switches there leak up
* to 0.2 nA at 85 C, which moved the output common mode by 25 mV across
* 3.3 Gohm. Across the outputs they load 66 Mohm, far above the amplifier's
* own output resistance.

efcsp   xdut.xsamp.sample    ncsp  sinp     xdut.vcmi  1
efcfp   xdut.xsamp.feedback  ncfp  sinp     xdut.vcmi  1
efcsn   xdut.xsamn.sample    ncsn  sinn     xdut.vcmi  1
efcfn   xdut.xsamn.feedback  ncfn  sinn     xdut.vcmi  1
rfcsp   ncsp  topp  1e9  noisy=0
rfcfp   ncfp  topp  1e9  noisy=0
rfcsn   ncsn  topn  1e9  noisy=0
rfcfn   ncfn  topn  1e9  noisy=0

ecmp    voutp  fixp  xdut.t4  xdut.xota.vbcmf  1
ecmn    voutn  fixn  xdut.t4  xdut.xota.vbcmf  1
rcmp    fixp   cmo   33e6   noisy=0
rcmn    fixn   cmo   33e6   noisy=0

rfltp   ltopp  lvcmi  1e9  noisy=0
rfltn   ltopn  lvcmi  1e9  noisy=0
