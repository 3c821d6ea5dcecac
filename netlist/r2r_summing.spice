* ============================================================================
* r2r_summing.spice       schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_summing DN1 VBP0 SN1 DN2 SN2 A VB2 L1 B VB3 DP1 L2 DP2 SP1 SP2 VDD VSS
XM11A SN1 VBP0 VDD VDD sg13_hv_pmos w=85u l=1.5u ng=17
XM11B DN1 VBP0 SN1 VDD sg13_hv_pmos w=85u l=1.5u ng=17
XM12A SN2 VBP0 VDD VDD sg13_hv_pmos w=85u l=1.5u ng=17
XM12B DN2 VBP0 SN2 VDD sg13_hv_pmos w=85u l=1.5u ng=17
XM13 A VB2 DN1 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM14 L1 VB2 DN2 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM15 B VB3 DP1 VSS sg13_hv_nmos w=78u l=1u ng=78
XM16 L2 VB3 DP2 VSS sg13_hv_nmos w=78u l=1u ng=78
XM17A SP1 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM17B DP1 L2 SP1 VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18A SP2 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18B DP2 L2 SP2 VSS sg13_hv_nmos w=40u l=2.5u ng=4
.ends
