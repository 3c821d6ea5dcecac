* wiring_small.spice   a flat extracted netlist in the form that signoff writes,
* written here for the tests of clinch/wiring.py. Net A lies in two pieces (A,
* A__1), net B in two (B, B__1). By hand: A 1 + 2 + 0.5 + 1 = 4.5 fF,
* B 0.5 + 3 = 3.5 fF, VSS 2 fF; all capacitors once 7.5 fF.
.subckt blk A B VSS
X0 A B__1 VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__1 10
Rw1 B B__1 20.5
C0 A 0 1f
C1 A__1 VSS 2f
C2 A B__1 0.5f
C3 B 0 3e-15
C4 A
+ A__1 1f
.ends
.subckt other A
C9 A 0 100f
.ends
