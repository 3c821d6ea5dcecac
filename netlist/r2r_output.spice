* ============================================================================
* r2r_output.spice        schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_output OUT A B VDD VSS
XM25 OUT A VDD VDD sg13_hv_pmos w=30u l=0.5u ng=15
XM26 OUT B VSS VSS sg13_hv_nmos w=21u l=1u ng=21
.ends
