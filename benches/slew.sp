r2r_opamp follower steps
* ============================================================================
* slew.sp   slew, ring and settling of the follower after large steps
* ============================================================================

* Supplies and input. The follower is powered up first with its input at
* mid-supply, and the run of the steps then starts from its operating point,
* with the supply at its level (vstart). From 1 us (step, which lies past the
* end of the power-up until it is set) the input steps every 5 us with 10 ns
* edges.
.param vstart=0 step=100u
vdd    vdd  0  dc {vdd}  pwl(0 {vstart} 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {vdd/2}
+      pwl(0 {vdd/2} {step} {vdd/2} {step+10n} 0.3 {step+5u} 0.3 {step+5.01u} 3.0 {step+10u} 3.0
+          {step+10.01u} 0.3 {step+15u} 0.3 {step+15.01u} 3.0 {step+20u} 3.0 {step+20.01u} {vdd/2}
+          {step+25u} {vdd/2} {step+25.01u} {vdd/2+0.1} {step+30u} {vdd/2+0.1} {step+30.01u} {vdd/2})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
cl     out  0  5p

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
* normal state, the follower is powered up and the nodesets are taken from the
* end of the ramp.
op
let start_mv = 1000 * (v(out) - v(inp))
let start_n = v(xdut.swn) - v(xdut.vbn0)
let start_p = v(xdut.vbp0) - v(xdut.swp)
if (abs(start_mv) gt 50) or ((start_n gt -0.1) and (start_p gt -0.1))
  echo "operating point from the nodesets is not the normal state, so the follower is powered up"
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
tran 5n 36u 0 5n
let ended_us = 1e6 * time[length(time) - 1]

* state before the first step
let before_mv = 1000
if ended_us ge 35.99
  meas tran out_before find v(out) at=0.9u
  meas tran in_before find v(inp) at=0.9u
  let before_mv = 1000 * (out_before - in_before)
  print before_mv
end

if abs(before_mv) gt 50
  echo "transient stopped early or the follower was not in its normal state, so nothing is measured"
else
  * ring over the last 2 us of every hold
  let ring_mv = 0
  let hold = 0
  while hold lt 7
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

  * slew between 0.5 and 2.8 V on the first rising and falling edges
  meas tran rise_low when v(out)=0.5 rise=1 from=6u to=11u
  meas tran rise_high when v(out)=2.8 rise=1 from=6u to=11u
  meas tran fall_high when v(out)=2.8 fall=1 from=11u to=16u
  meas tran fall_low when v(out)=0.5 fall=1 from=11u to=16u
  let rise_vus = 2.3 / (1e6 * (rise_high - rise_low))
  let fall_vus = 2.3 / (1e6 * (fall_low - fall_high))
  let sr_vus = (rise_vus + fall_vus - abs(rise_vus - fall_vus)) / 2
  print rise_vus fall_vus sr_vus

  * settling after the 0.1 V step at 26 us, to within 1 mV of the level that
  * OUT holds over the last 0.5 us of the hold
  meas tran level avg v(out) from=30.5u to=31u
  let shift = abs(v(out) - level)
  meas tran settled when shift=1m cross=last from=26u to=31u
  let settle_ns = 1e9 * (settled - 26u)
  print settle_ns
end
.endc

.end
