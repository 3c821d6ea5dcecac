* ============================================================================
* r2r_comp_caps.spice     schematic netlist, generated
* ============================================================================
* Written by 'clinch compensate designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_comp_caps OUT SN1 SP1
XC1 OUT SN1 cap_cmim w=28.58u l=28.58u
XC2 OUT SP1 cap_cmim w=28.58u l=28.58u
.ends
