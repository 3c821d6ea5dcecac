* ============================================================================
* op_mirror.spice   NMOS mirror fed through a PMOS, for the .op tests
* ============================================================================
* The ports are those of r2r_opamp, so the follower deck runs unchanged.
* VSENSE carries the current of XM3 for a second reading of it, and XM6
* adds its current to the output branch only while T2 is high.

.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
VSENSE VDD SP 0
XM3 A   INP SP  VDD sg13_hv_pmos w=1u   l=4u  ng=1
XM1 A   A   VSS VSS sg13_hv_nmos w=2u   l=2u  ng=1
XM2 OUT A   VSS VSS sg13_hv_nmos w=4u   l=2u  ng=2
XM5 OUT OUT VDD VDD sg13_hv_pmos w=4u   l=2u  ng=2
XM6 OUT T2  VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
.ends
