r2r_opamp_single_zero limit cycle
* ============================================================================
* limit_cycle.sp   the single-zero follower held in its limit cycle
* ============================================================================

* Supplies, input and burst as in the kick bench
.param vstart=0 kick=0
vdd    vdd  0  dc {vdd}  pwl(0 {vstart} 10u {vdd})
vss    vss  0  0
vin    inp  0  dc {vdd/2}
ikick1 0  out  sin(0 {kick} 45meg 1u)
ikick2 0  out  sin(0 {kick} 45meg 1.5u)

* Single-zero variant, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp_single_zero
cl     out  0  5p

.include "$ROOT/benches/follower_nodes.inc"
.include "$ROOT/benches/follower_ics.inc"
.option method=gear reltol=1e-4

.control
* power-up
tran 50n 30u uic
let last = length(time) - 1
foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
  let settled = v(xdut.$net)[last]
  alterparam ns_$net = $&settled
end
let supply = v(vdd)[last]
alterparam vstart = $&supply
alterparam kick = 2m
reset

* burst and hold, of which the last 150 ns are kept on a 0.2 ns grid
save out xdut.sn1 xdut.sp1 xdut.dn1 xdut.dp1 xdut.a xdut.b i(vdd)
+ @n.xdut.xr2r_summing.xm11a.nsg13_hv_pmos[ids] @n.xdut.xr2r_summing.xm11b.nsg13_hv_pmos[ids]
+ @n.xdut.xr2r_summing.xm17a.nsg13_hv_nmos[ids] @n.xdut.xr2r_summing.xm17b.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_summing.xm13.nsg13_hv_pmos[ids] @n.xdut.xr2r_summing.xm15.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_class_ab.xm19.nsg13_hv_pmos[ids] @n.xdut.xr2r_class_ab.xm20.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_output.xm25.nsg13_hv_pmos[ids] @n.xdut.xr2r_output.xm26.nsg13_hv_nmos[ids]
tran 0.2n 4.6u 4.45u 0.5n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cycle.txt out xdut.sn1 xdut.sp1 xdut.dn1 xdut.dp1 xdut.a xdut.b i(vdd)
+ @n.xdut.xr2r_summing.xm11a.nsg13_hv_pmos[ids] @n.xdut.xr2r_summing.xm11b.nsg13_hv_pmos[ids]
+ @n.xdut.xr2r_summing.xm17a.nsg13_hv_nmos[ids] @n.xdut.xr2r_summing.xm17b.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_summing.xm13.nsg13_hv_pmos[ids] @n.xdut.xr2r_summing.xm15.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_class_ab.xm19.nsg13_hv_pmos[ids] @n.xdut.xr2r_class_ab.xm20.nsg13_hv_nmos[ids]
+ @n.xdut.xr2r_output.xm25.nsg13_hv_pmos[ids] @n.xdut.xr2r_output.xm26.nsg13_hv_nmos[ids]
.endc

.end
