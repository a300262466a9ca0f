unit_diode: unit nfet_01v8 diode levels and degeneration resistor
* ============================================================================
* unit_diode.sp: constants of the reference-current hand calculation
* ============================================================================

.include hdr.spice

* ----------------------------------------------------------------------------
* Diode-connected units at 1, 5 and 20 uA
* ----------------------------------------------------------------------------

vss      vss   0     0
i1       0     d1    1u
i5       0     d5    5u
i20      0     d20   20u
xd1      d1    d1    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd5      d5    d5    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd20     d20   d20   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Degeneration resistor alone, 1 V across it
* ----------------------------------------------------------------------------

vres     top   0     1
xdegen   top   vss   vss  sky130_fd_pr__res_high_po  w=1  l=29.5

.control
set num_threads=1
op
let vgs_1ua = v(d1)
let vgs_5ua = v(d5)
let vgs_20ua = v(d20)
let r_degen = 1 / abs(i(vres))

* print keeps the ten digits of numdgt, where echo rounds to six
print vgs_1ua vgs_5ua vgs_20ua r_degen
.endc

.end
