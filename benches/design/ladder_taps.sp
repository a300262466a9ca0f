ladder_taps: ladder tap voltages and current
* ============================================================================
* ladder_taps.sp: ladder tap voltages and current
* ============================================================================

.include hdr.spice
.include ../../../cells/ladder.spice

* ----------------------------------------------------------------------------
* Reference lines
* ----------------------------------------------------------------------------

vss      vss     0       0
vtop     topsrc  0       {vdd/2 + 0.4}
vbottom  botsrc  0       {vdd/2 - 0.4}
rtop     topsrc  top     10
rbottom  botsrc  bottom  10

xladder  top bottom t3 t4 t5 vss  ladder

.control
set num_threads=1
op
let spread_mv = (v(t5) - v(t3)) * 1000
let current_ua = -i(vtop) * 1e6
let t4_offset_mv = (v(t4) - (v(top) + v(bottom)) / 2) * 1000
echo "t3 = $&v(t3)"
echo "t4 = $&v(t4)"
echo "t5 = $&v(t5)"
echo "spread_mv = $&spread_mv"
echo "t4_offset_mv = $&t4_offset_mv"
echo "current_ua = $&current_ua"
.endc

.end
