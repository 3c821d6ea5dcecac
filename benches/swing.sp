r2r_opamp output swing
* ============================================================================
* swing.sp   output swing of the follower into 10 kOhm
* ============================================================================

* The follower is powered up with its input at 0 V. The run of the ramp then
* starts from that state, with the supply at its level (vstart), and from
* 10 us (start, which lies past the end of the power-up until it is set) the
* input is ramped to VDD at 10 mV/us.
.param vstart=0 start=100u
vdd    vdd  0    dc {vdd}  pwl(0 {vstart} 10u {vdd})
vss    vss  0    0
vin    inp  0    dc 0  pwl(0 0 {start} 0 {start+330u} {vdd})
vmid   mid  0    dc {vdd/2}  pwl(0 {vstart/2} 10u {vdd/2})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
rl     out  mid  10k
cl     out  0    5p

* The nodesets are filled in from the power-up, so that the ramp starts from
* the state that a supply ramp reaches.
.include "$ROOT/benches/follower_nodes.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the power-up
* from stalling on a fold node of the extracted netlist.
.option method=gear reltol=1e-4 klu rshunt=1e12
.csparam half={vdd/2}

.control
* power-up
tran 100n 30u uic
let last = length(time) - 1
foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
  let settled = v(xdut.$net)[last]
  alterparam ns_$net = $&settled
end
let supply = v(vdd)[last]
alterparam vstart = $&supply
alterparam start = 10u
reset

* ramp, slow enough that the output follows it at every step of 0.5 us
tran 500n 340u
let error = v(out) - v(inp)
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0).
let switch_n = v(xdut.swn) - v(xdut.vbn0)
let switch_p = v(xdut.vbp0) - v(xdut.swp)
let weaker_switch = (switch_n + switch_p - abs(switch_n - switch_p)) / 2

* state over the ramp
meas tran t_mid when v(inp)=$&half
meas tran error_mid find error at=$&t_mid
meas tran weaker_max max weaker_switch from=10u to=340u
let follower_mv = 1000 * error_mid
print follower_mv

if (abs(follower_mv) gt 50) or (weaker_max gt -0.1)
  echo "ramp left the normal state, so no swing is measured"
else
  * edges
  let shift = abs(error - error_mid)
  meas tran out_low find v(out) when shift=0.01 cross=last from=10u to=$&t_mid
  meas tran out_high find v(out) when shift=0.01 cross=1 from=$&t_mid to=340u
  let swing_vpp = out_high - out_low
  print swing_vpp
end
.endc

.end
