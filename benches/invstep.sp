r2r_opamp inverting steps
* ============================================================================
* invstep.sp   ring of an inverting stage of gain -1 after large steps
* ============================================================================

* Supplies and input. The stage is powered up first with its input at
* mid-supply, and the run of the steps then starts from its operating point,
* with the supply at its level (vstart). From 1 us (step, which lies past the
* end of the power-up until it is set) the input steps every 5 us with 10 ns
* edges, so that OUT steps to 0.3, 3.0, 1.65, 3.0, 0.3 and 1.65 V.
.param vstart=0 step=100u
vdd    vdd  0  dc {vdd}  pwl(0 {vstart} 10u {vdd})
vss    vss  0  0
vcm    cm   0  dc {vdd/2}
vin    in   0  dc {vdd/2}
+      pwl(0 {vdd/2} {step} {vdd/2} {step+10n} {vdd-0.3} {step+5u} {vdd-0.3} {step+5.01u} 0.3
+          {step+10u} 0.3 {step+10.01u} {vdd/2} {step+15u} {vdd/2} {step+15.01u} 0.3 {step+20u} 0.3
+          {step+20.01u} {vdd-0.3} {step+25u} {vdd-0.3} {step+25.01u} {vdd/2})

* Op amp, trim code 4, with the feedback factor of the filter's stages
xdut   vdd vss cm inn out vss vss vdd  r2r_opamp
rin    in   inn  200k
cin    in   inn  2p
rf     inn  out  200k
cf     inn  out  2p
cl     out  0    5p

* The nodesets and initial conditions are filled in from the operating point,
* or from a power-up where that is not the normal state, so that the run of
* the steps starts from the state that a supply ramp reaches.
.include "$ROOT/benches/follower_nodes.inc"
.include "$ROOT/benches/follower_ics.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the
* power-up from stalling on a fold node of the extracted netlist. The time
* step of the run after it is held to 5 ns, so that a limit cycle near 45 MHz
* is followed and not damped away by the integration.
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
* operating point
* The nodesets start at 0 V. Where the operating point from them is not the
* normal state, the stage is powered up and the nodesets are taken from the
* end of the ramp.
op
let start_mv = 1000 * (v(out) - v(cm))
let start_n = v(xdut.swn) - v(xdut.vbn0)
let start_p = v(xdut.vbp0) - v(xdut.swp)
if (abs(start_mv) gt 50) or ((start_n gt -0.1) and (start_p gt -0.1))
  echo "operating point from the nodesets is not the normal state, so the stage is powered up"
  tran 100n 30u uic
  let last = length(time) - 1
  foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
    let settled = v(xdut.$net)[last]
    alterparam ns_$net = $&settled
  end
  let supply = v(vdd)[last]
else
  foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
    let settled = v(xdut.$net)
    alterparam ns_$net = $&settled
  end
  let supply = v(vdd)
end
alterparam vstart = $&supply
alterparam step = 1u
reset

* steps
tran 5n 31u 0 5n
let ended_us = 1e6 * time[length(time) - 1]

* state before the first step
let before_mv = 1000
if ended_us ge 30.99
  meas tran out_before find v(out) at=0.9u
  meas tran cm_before find v(cm) at=0.9u
  let before_mv = 1000 * (out_before - cm_before)
  print before_mv
end

if abs(before_mv) gt 50
  echo "transient stopped early or the stage was not in its normal state, so no ring is measured"
else
  * ring over the last 2 us of every hold
  let ring_mv = 0
  let hold = 0
  while hold lt 6
    let from = 4u + 5u * hold
    let to = 6u + 5u * hold
    meas tran hold_least min v(out) from=$&from to=$&to
    meas tran hold_most max v(out) from=$&from to=$&to
    let spread = 1000 * (hold_most - hold_least)
    if spread gt ring_mv
      let ring_mv = spread
    end
    let hold = hold + 1
  end
  print ring_mv
end
.endc

.end
