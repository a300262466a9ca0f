* ============================================================================
* ladder.spice: comparator threshold ladder on res_high_po
* ============================================================================

.subckt ladder top bottom t3 t4 t5 vss

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------

* Every unit is the same drawn resistor, so the corner and temperature shifts
* cancel in the tap ratios.
xunit1     bottom  tap1    vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ 5 kohm, 20 uA over 0.8 V
xunit2     tap1    tap2    vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit3     tap2    t3      vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit4     t3      t4      vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit5     t4      t5      vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit6     t5      tap6    vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit7     tap6    tap7    vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit
xunit8     tap7    top     vss  sky130_fd_pr__res_high_po  w=1  l=14.5  $ same unit

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwt3       t3      vss  10f  $ tap route to comparator gates
cwt4       t4      vss  10f  $ tap route to the CMFB
cwt5       t5      vss  10f  $ tap route to comparator gates

.ends ladder
