r2r_opamp start-up
* ============================================================================
* startup.sp   settling of bias and output after the supply ramp
* ============================================================================

* Supplies and input
vdd    vdd  0  pwl(0 0 10u {vdd})
vss    vss  0  0
vin    inp  0  pwl(0 0 10u {vdd/2})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
cl     out  0  5p

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the power-up
* from stalling on a fold node of the extracted netlist. The step is held to
* 50 ns, because the free step control stalled on DN1 near 1.9 V of the ramp
* at tt and 27 C.
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
tran 100n 100u 0 50n uic
let idd = -i(vdd)

* final state
meas tran out_final find v(out) at=100u
meas tran in_final find v(inp) at=100u
meas tran idd_final find idd at=100u
meas tran vbn0_final find v(xdut.vbn0) at=100u
meas tran swn_final find v(xdut.swn) at=100u
meas tran swp_final find v(xdut.swp) at=100u
meas tran vbp0_final find v(xdut.vbp0) at=100u
let follower_mv = 1000 * (out_final - in_final)
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0).
let switch_n = swn_final - vbn0_final
let switch_p = vbp0_final - swp_final
print follower_mv switch_n switch_p

if (abs(follower_mv) gt 50) or ((switch_n gt -0.1) and (switch_p gt -0.1))
  echo "op amp did not reach the normal state, so no settling time is measured"
else
  * Settling is counted from the start of the ramp, and ends at the last
  * time that either OUT leaves 10 mV or the supply current leaves 1 % of its
  * final value.
  let out_shift = abs(v(out) - out_final)
  let idd_shift = abs(idd / idd_final - 1)
  meas tran out_settled when out_shift=0.01 cross=last
  meas tran idd_settled when idd_shift=0.01 cross=last
  let t_settle_us = 1e6 * max(out_settled, idd_settled)
  print t_settle_us
end
.endc

.end
