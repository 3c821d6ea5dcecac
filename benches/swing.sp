r2r_opamp output swing
* ============================================================================
* swing.sp   output swing of the follower into 10 kOhm
* ============================================================================

* The input is held at 0 V through power-up and then ramped to VDD at
* 10 mV/us, so that the output is followed from the state that a supply ramp
* reaches.
vdd    vdd  0    pwl(0 0 10u {vdd})
vss    vss  0    0
vin    inp  0    pwl(0 0 100u 0 430u {vdd})
vmid   mid  0    pwl(0 0 10u {vdd/2})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
rl     out  mid  10k
cl     out  0    5p

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up.
.option method=gear reltol=1e-4
.csparam half={vdd/2}

.control
tran 100n 430u uic
let error = v(out) - v(inp)
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0).
let switch_n = v(xdut.swn) - v(xdut.vbn0)
let switch_p = v(xdut.vbp0) - v(xdut.swp)
let weaker_switch = (switch_n + switch_p - abs(switch_n - switch_p)) / 2

* state over the ramp
meas tran t_mid when v(inp)=$&half
meas tran error_mid find error at=$&t_mid
meas tran weaker_max max weaker_switch from=100u to=430u
let follower_mv = 1000 * error_mid
print follower_mv

if (abs(follower_mv) gt 50) or (weaker_max gt -0.1)
  echo "ramp left the normal state, so no swing is measured"
else
  * edges
  let shift = abs(error - error_mid)
  meas tran out_low find v(out) when shift=0.01 cross=last from=100u to=$&t_mid
  meas tran out_high find v(out) when shift=0.01 cross=1 from=$&t_mid to=430u
  let swing_vpp = out_high - out_low
  print swing_vpp
end
.endc

.end
