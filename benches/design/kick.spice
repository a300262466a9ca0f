* ============================================================================
* kick.spice: vcmi recovery after the top-plate reset kick
* ============================================================================

* The including deck has run a transient to 199 ns or more with the kick at
* 100 ns. The worst deviation from 40 ns after the kick to the end of the
* run is printed beside the 40 ns sample, because a ringing can pass
* through the rest level at that instant.

.control
let kick_stop = time[length(time) - 1]
if kick_stop < 199n
  echo "error: the transient stopped at $&kick_stop s, no kick figures"
  quit 1
end

meas tran vcmi_rest find v(vcmi) at=99n
meas tran vcmi_5ns  find v(vcmi) at=105.2n
meas tran vcmi_40ns find v(vcmi) at=140.2n
meas tran vcmi_low  min  v(vcmi) from=140.2n to=199n
meas tran vcmi_high max  v(vcmi) from=140.2n to=199n
meas tran vcmi_peak max  v(vcmi) from=100.2n to=199n

let kick_5ns_mv       = (vcmi_5ns - vcmi_rest) * 1000
let kick_40ns_mv      = (vcmi_40ns - vcmi_rest) * 1000
let kick_tail_mv      = max(abs(vcmi_40ns - vcmi_rest), max(abs(vcmi_low - vcmi_rest), abs(vcmi_high - vcmi_rest))) * 1000
let kick_overshoot_mv = (vcmi_peak - vcmi_rest) * 1000
echo "kick_5ns_mv = $&kick_5ns_mv"
echo "kick_40ns_mv = $&kick_40ns_mv"
echo "kick_tail_mv = $&kick_tail_mv"
echo "kick_overshoot_mv = $&kick_overshoot_mv"
.endc
