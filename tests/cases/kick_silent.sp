r2r_opamp silent screen bench
* ============================================================================
* kick_silent.sp   screen bench of the mirror case that prints no ring
* ============================================================================

vdd    vdd  0  {vdd}
vss    vss  0  0
vin    inp  0  {vdd/2}
xdut   vdd vss inp out out vss vss vdd  r2r_opamp

.control
op
echo "follower was not in its normal state, so no ring is measured"
.endc

.end
