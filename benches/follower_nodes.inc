* ============================================================================
* follower_nodes.inc   nodesets of the follower, set from a power-up run
* ============================================================================

.param ns_vbn0=0  ns_vbp0=0  ns_vr=0    ns_su=0    ns_su1=0   ns_su2=0
.param ns_vb2=0   ns_vb3=0   ns_x2=0    ns_x3=0    ns_tailn=0 ns_tailp=0
.param ns_dn1=0   ns_dn2=0   ns_dp1=0   ns_dp2=0   ns_a=0     ns_b=0
.param ns_l1=0    ns_l2=0    ns_vbp=0   ns_vbn=0   ns_p1=0    ns_n1=0
.param ns_swn=0   ns_swp=0   ns_s0=0    ns_s1=0    ns_s2=0    ns_vs3=0
.param ns_sn1=0   ns_sn2=0   ns_sp1=0   ns_sp2=0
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
.nodeset v(xdut.sn1)={ns_sn1}    v(xdut.sn2)={ns_sn2}    v(xdut.sp1)={ns_sp1}
.nodeset v(xdut.sp2)={ns_sp2}
