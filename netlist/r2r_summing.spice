* ============================================================================
* r2r_summing.spice       schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_summing DN1 VBP0 SN1 DN2 SN2 A VB2 L1 B VB3 DP1 L2 DP2 SP1 SP2 NR VBN0 SWN SWP VDD VSS
XM11A SN1 VBP0 VDD VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM11B DN1 VBP0 SN1 VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM12A SN2 VBP0 VDD VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM12B DN2 VBP0 SN2 VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM13 A VB2 DN1 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM14 L1 VB2 DN2 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM15 B VB3 DP1 VSS sg13_hv_nmos w=78u l=1u ng=78
XM16 L2 VB3 DP2 VSS sg13_hv_nmos w=78u l=1u ng=78
XM17A SP1 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM17B DP1 L2 SP1 VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18A SP2 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18B DP2 L2 SP2 VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM57 NR VBN0 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XM58 NR SWN VSS VSS sg13_hv_nmos w=3u l=2u ng=3
XM59 NR SWP VDD VDD sg13_hv_pmos w=6u l=2u ng=3
XM60 NR NR VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XM61 DN1 NR VDD VDD sg13_hv_pmos w=25u l=1u ng=5
XM62 DN2 NR VDD VDD sg13_hv_pmos w=25u l=1u ng=5
.ends
