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

* Verdict
* The threshold pair and the common-mode tap must each stay within the
* 2 mV that the threshold budget gives the ladder.
let spread_error_mv = abs(spread_mv - 200)
echo
if spread_error_mv le 2 and abs(t4_offset_mv) le 2
  echo "verdict pass spread_mv=$&spread_mv t4_offset_mv=$&t4_offset_mv current_ua=$&current_ua"
else
  echo "verdict fail spread_mv=$&spread_mv t4_offset_mv=$&t4_offset_mv current_ua=$&current_ua"
end
.endc

.end
