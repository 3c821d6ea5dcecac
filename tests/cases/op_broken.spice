* ============================================================================
* op_broken.spice   follower cell with an undefined device model
* ============================================================================
* The ports are those of r2r_opamp. XM1 names the subcircuit nokit_nmos, which
* no library defines, so every run of it stops with an ngspice error.

.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
XM3 OUT INP VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XM1 OUT OUT VSS VSS nokit_nmos   w=2u l=2u ng=1
.ends
