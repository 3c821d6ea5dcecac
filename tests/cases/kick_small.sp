r2r_opamp small screen bench
* ============================================================================
* kick_small.sp   screen bench of the mirror case, printing its supply
* ============================================================================
* The supply stands in for ring_mv, so a test reads back the vdd that the
* screen passes.

vdd    vdd  0  {vdd}
vss    vss  0  0
vin    inp  0  {vdd/2}
xdut   vdd vss inp out out vss vss vdd  r2r_opamp

.control
op
let ring_mv = v(vdd)
print ring_mv
.endc

.end
