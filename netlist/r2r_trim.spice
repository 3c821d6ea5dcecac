* ============================================================================
* r2r_trim.spice          schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_trim VBP VBN0 VBN P1 N1 T0 S0 T1 S1 T2 S2 VDD VSS
XM27 VBP VBN0 VSS VSS sg13_hv_nmos w=4u l=2u ng=4
XM28 VBN P1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XM29 P1 P1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XM30 VBP VBP P1 VDD sg13_hv_pmos w=15u l=1u ng=3
XM31 VBN VBN N1 VSS sg13_hv_nmos w=8u l=2u ng=8
XM32 N1 N1 VSS VSS sg13_hv_nmos w=4u l=1u ng=4
XM33 VBP T0 S0 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM34 VBP T1 S1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM35 VBP T2 S2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM36 S0 VBN0 VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XM37 S1 VBN0 VSS VSS sg13_hv_nmos w=2u l=2u ng=2
XM38 S2 VBN0 VSS VSS sg13_hv_nmos w=4u l=2u ng=4
.ends
