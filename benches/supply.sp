r2r_opamp supply current
* ============================================================================
* supply.sp   supply current of the follower at three common modes
* ============================================================================

.param common_mode=0.3

* Supplies and input
vdd    vdd  0  dc {vdd}    pwl(0 0 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {common_mode}  pwl(0 0 20u 0 50u {common_mode})

* Op amp, trim code 4, no load
xdut   vdd vss inp out out vss vss vdd  r2r_opamp

* The nodesets are filled in from a power-up transient before any operating
* point is solved, so that the operating point is the state that a supply
* ramp reaches. The input is held at 0 V through the ramp and moved to its
* level afterwards.
.param ns_vbn0=0  ns_vbp0=0  ns_vr=0    ns_su=0    ns_su1=0   ns_su2=0
.param ns_vb2=0   ns_vb3=0   ns_x2=0    ns_x3=0    ns_tailn=0 ns_tailp=0
.param ns_dn1=0   ns_dn2=0   ns_dp1=0   ns_dp2=0   ns_a=0     ns_b=0
.param ns_l1=0    ns_l2=0    ns_vbp=0   ns_vbn=0   ns_p1=0    ns_n1=0
.param ns_swn=0   ns_swp=0   ns_s0=0    ns_s1=0    ns_s2=0    ns_vs3=0
.nodeset v(xdut.vbn0)={ns_vbn0}  v(xdut.vbp0)={ns_vbp0}  v(xdut.vr)={ns_vr}
.nodeset v(xdut.su)={ns_su}      v(xdut.su1)={ns_su1}    v(xdut.su2)={ns_su2}
.nodeset v(xdut.vb2)={ns_vb2}    v(xdut.vb3)={ns_vb3}    v(xdut.x2)={ns_x2}
.nodeset v(xdut.x3)={ns_x3}      v(xdut.tailn)={ns_tailn} v(xdut.tailp)={ns_tailp}
.nodeset v(xdut.dn1)={ns_dn1}    v(xdut.dn2)={ns_dn2}    v(xdut.dp1)={ns_dp1}
.nodeset v(xdut.dp2)={ns_dp2}    v(xdut.a)={ns_a}        v(xdut.b)={ns_b}
.nodeset v(xdut.l1)={ns_l1}      v(xdut.l2)={ns_l2}      v(xdut.vbp)={ns_vbp}
.nodeset v(xdut.vbn)={ns_vbn}    v(xdut.p1)={ns_p1}      v(xdut.n1)={ns_n1}
.nodeset v(xdut.swn)={ns_swn}    v(xdut.swp)={ns_swp}    v(xdut.s0)={ns_s0}
.nodeset v(xdut.s1)={ns_s1}      v(xdut.s2)={ns_s2}      v(xdut.vs3)={ns_vs3}

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up. Unloaded, the power-up still stalls on DN1 at -40 C
* (time step too small), so every node gets a 10 fF shunt.
.option method=gear reltol=1e-4 cshunt=1e-14

.control
foreach input 0.3 1.65 3.0
  alterparam common_mode = $input
  reset

  * power-up
  tran 50n 100u uic
  let last = length(time) - 1
  foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
    let settled = v(xdut.$net)[last]
    alterparam ns_$net = $&settled
  end
  reset

  * operating point
  * A current switch counts as conducting when its mirror gate (SWN, SWP) lies
  * within 0.1 V of the reference diode of its type (VBN0, VBP0).
  op
  let follower_mv = 1000 * (v(out) - v(inp))
  let switch_n = v(xdut.swn) - v(xdut.vbn0)
  let switch_p = v(xdut.vbp0) - v(xdut.swp)
  print follower_mv switch_n switch_p
  if (abs(follower_mv) gt 50) or ((switch_n gt -0.1) and (switch_p gt -0.1))
    echo "operating point at $input V is not the normal state, so no supply current is measured"
  else
    let idd_ua = -1e6 * i(vdd)
    print idd_ua
  end
end
.endc

.end
