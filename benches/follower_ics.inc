* ============================================================================
* follower_ics.inc   initial conditions of the follower from a power-up run
* ============================================================================
* The values are the parameters of follower_nodes.inc. A transient without
* uic holds these nets at them while it solves its first operating point.
* From the nodesets alone that solve fell back to stepping at ss_bcs, -40 C.

.ic      v(xdut.vbn0)={ns_vbn0}  v(xdut.vbp0)={ns_vbp0}  v(xdut.vr)={ns_vr}
.ic      v(xdut.su)={ns_su}      v(xdut.su1)={ns_su1}    v(xdut.su2)={ns_su2}
.ic      v(xdut.vb2)={ns_vb2}    v(xdut.vb3)={ns_vb3}    v(xdut.x2)={ns_x2}
.ic      v(xdut.x3)={ns_x3}      v(xdut.tailn)={ns_tailn} v(xdut.tailp)={ns_tailp}
.ic      v(xdut.dn1)={ns_dn1}    v(xdut.dn2)={ns_dn2}    v(xdut.dp1)={ns_dp1}
.ic      v(xdut.dp2)={ns_dp2}    v(xdut.a)={ns_a}        v(xdut.b)={ns_b}
.ic      v(xdut.l1)={ns_l1}      v(xdut.l2)={ns_l2}      v(xdut.vbp)={ns_vbp}
.ic      v(xdut.vbn)={ns_vbn}    v(xdut.p1)={ns_p1}      v(xdut.n1)={ns_n1}
.ic      v(xdut.swn)={ns_swn}    v(xdut.swp)={ns_swp}    v(xdut.s0)={ns_s0}
.ic      v(xdut.s1)={ns_s1}      v(xdut.s2)={ns_s2}      v(xdut.vs3)={ns_vs3}
.ic      v(xdut.sn1)={ns_sn1}    v(xdut.sn2)={ns_sn2}    v(xdut.sp1)={ns_sp1}
.ic      v(xdut.sp2)={ns_sp2}
