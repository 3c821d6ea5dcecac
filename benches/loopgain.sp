r2r_opamp loop gain
* ============================================================================
* loopgain.sp   loop gain of the follower by a Tian probe
* ============================================================================

* Supplies and input
vdd    vdd  0  dc {vdd}    pwl(0 0 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {vcm}  pwl(0 0 20u 0 50u {vcm})

* Op amp, trim code 4
xdut   vdd vss inp inn out vss vss vdd  r2r_opamp
cl     out  0  5p

* Tian probe
vprobe inn  out  dc 0  ac 1
iprobe 0    inn  dc 0  ac 0

* The operating point must be the state that a supply ramp reaches. Where the
* nodesets at 0 V do not lead to it, they are filled in from a power-up
* transient, through which the input is held at 0 V and then moved to its
* level.
.include "$ROOT/benches/follower_nodes.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the power-up
* from stalling on a fold node of the extracted netlist.
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
* operating point
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0). The nodesets
* start at 0 V. Where the operating point from them is not the normal state,
* the follower is powered up and the nodesets are taken from the end of the
* ramp.
op
let start_mv = 1000 * (v(out) - v(inp))
let start_n = v(xdut.swn) - v(xdut.vbn0)
let start_p = v(xdut.vbp0) - v(xdut.swp)
if (abs(start_mv) gt 50) or ((start_n gt -0.1) and (start_p gt -0.1))
  echo "operating point from the nodesets is not the normal state, so the follower is powered up"
  tran 100n 60u uic
  let last = length(time) - 1
  foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
    let settled = v(xdut.$net)[last]
    alterparam ns_$net = $&settled
  end
  reset
  op
end
let follower_mv = 1000 * (v(out) - v(inp))
let switch_n = v(xdut.swn) - v(xdut.vbn0)
let switch_p = v(xdut.vbp0) - v(xdut.swp)
print follower_mv switch_n switch_p
if (abs(follower_mv) gt 50) or ((switch_n gt -0.1) and (switch_p gt -0.1))
  echo "operating point is not the normal state, so no loop gain is measured"
else
  * Each sweep solves its operating point again from scratch, which costs
  * more than the sweep on the extracted netlist, so each excitation is swept
  * once. The first plot's name is kept, because a failed operating point
  * before it shifts the numbers of the plots.

  * voltage injection
  ac dec 20 1m 1g
  set plot_v = $curplot
  let vx_v = v(inn)

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1m 1g
  let ip_i = -i(vprobe)

  * Tian's loop gain from the two excitations
  let tv = (1 - {$plot_v}.vx_v) / {$plot_v}.vx_v
  let ti = -ip_i / (ip_i + 1)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  meas ac gain_low find gain_db at=1m
  meas ac ugbw when gain_db=0 cross=1
  meas ac phase_ugbw find phase_deg when gain_db=0 cross=1
  let dc_gain_db = gain_low
  let ugbw_mhz = ugbw / 1e6
  let pm_deg = 180 + phase_ugbw
  print dc_gain_db ugbw_mhz pm_deg
end
.endc

.end
