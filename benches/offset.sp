r2r_opamp input offset
* ============================================================================
* offset.sp   input offset of the follower at one common mode
* ============================================================================

* Supplies and input
vdd    vdd  0  dc {vdd}  pwl(0 0 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {vcm}  pwl(0 0 20u 0 50u {vcm})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
cl     out  0  5p

* The nodesets are filled in from a power-up transient before any operating
* point is solved, so that the operating point is the state that a supply
* ramp reaches. The input is held at 0 V through the ramp and moved to its
* level afterwards.
.include "$ROOT/benches/follower_nodes.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up; a shunt of 1 TOhm on every node keeps the power-up
* from stalling on a fold node of the extracted netlist.
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
* power-up
tran 100n 60u uic
let last = length(time) - 1
foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
  let settled = v(xdut.$net)[last]
  alterparam ns_$net = $&settled
end
reset

* operating point
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0).
op
let switch_n = v(xdut.swn) - v(xdut.vbn0)
let switch_p = v(xdut.vbp0) - v(xdut.swp)
print switch_n switch_p
if (switch_n gt -0.1) and (switch_p gt -0.1)
  echo "both current switches conduct, so no offset is measured"
else
  let vos_mv = 1000 * (v(out) - v(inp))
  print vos_mv
end
.endc

.end
