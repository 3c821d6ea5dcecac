* ============================================================================
* r2r_class_ab.spice      schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_class_ab B VBP A VBN L2 L1 VDD VSS
XM19 B VBP A VDD sg13_hv_pmos w=20u l=1u ng=2
XM20 A VBN B VSS sg13_hv_nmos w=12u l=2u ng=12
XM21 L2 VBP L1 VDD sg13_hv_pmos w=130u l=1u ng=13
.ends
