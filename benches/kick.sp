r2r_opamp burst on the output
* ============================================================================
* kick.sp   ring of the follower after a burst forced on OUT
* ============================================================================

* Supplies and input. The follower is powered up first, and the run of the
* burst then starts from its operating point, with the supply at its level
* (vstart) and the burst switched on (kick).
.param vstart=0 kick=0
vdd    vdd  0  dc {vdd}  pwl(0 {vstart} 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {vdd/2}

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
cl     out  0  5p

* A 2 mA burst at 45 MHz, near the period of the oscillation that a large
* step can leave, is forced into OUT from 1 us for 22.5 periods. The second
* source starts at 1.5 us in antiphase and cancels the first, so that the
* burst ends on a zero crossing and both of its ends are breakpoints of the
* transient.
ikick1 0  out  sin(0 {kick} 45meg 1u)
ikick2 0  out  sin(0 {kick} 45meg 1.5u)

* The nodesets and initial conditions are filled in from the operating point,
* or from a power-up where that is not the normal state, so that the run of
* the burst starts from the state that a supply ramp reaches.
.include "$ROOT/benches/follower_nodes.inc"
.include "$ROOT/benches/follower_ics.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the
* power-up from stalling on a fold node of the extracted netlist. The time
* step of the burst run is held to 5 ns, so that a limit cycle near 45 MHz is
* followed and not damped away by the integration.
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
alterparam kick = 2m
reset

* burst and hold
* A follower that still draws more than 1 mA 3 us after the burst is held in
* a limit cycle, which the rest of the hold would only repeat. Its run is
* stopped there, 0.1 us into the window of the ring, and ring_mv is read over
* the part of the window that ran, which cannot exceed the ring over all of
* it.
stop when time > 4.6u when i(vdd) < -1m
tran 5n 6.5u 0 5n
let last = length(time) - 1
let ended_us = 1e6 * time[last]
let stopped = (ended_us lt 6.49) and (i(vdd)[last] lt -1m)

if ended_us lt 4.6
  echo "transient stopped at $&ended_us us, before the window of the ring, so no ring is measured"
else
  * state before the burst
  meas tran out_before find v(out) at=0.9u
  meas tran in_before find v(inp) at=0.9u
  let before_mv = 1000 * (out_before - in_before)
  print before_mv

  * The ring is read over the last 2 us of the 5 us hold after the burst.
  meas tran out_least min v(out) from=4.5u to=6.5u
  meas tran out_most max v(out) from=4.5u to=6.5u
  let ring_mv = 1000 * (out_most - out_least)
  if abs(before_mv) gt 50
    echo "follower was not in its normal state before the burst, so no ring is measured"
  else
    if stopped
      echo "stopped at $&ended_us us in a limit cycle, ring read from 4.5 us to there"
      print ring_mv
    else
      if ended_us lt 6.49
        echo "transient stopped at $&ended_us us, so no ring is measured"
      else
        * A follower stuck away from its input rings on nothing.
        meas tran out_after find v(out) at=6.5u
        meas tran in_after find v(inp) at=6.5u
        let follower_mv = 1000 * (out_after - in_after)
        print follower_mv
        if (ring_mv lt 50) and (abs(follower_mv) gt 50)
          echo "follower was not in its normal state at the end of the hold, so no ring is measured"
        else
          print ring_mv
        end
      end
    end
  end
end
.endc

.end
