* ============================================================================
* r2r_comp_caps.spice     schematic netlist, generated
* ============================================================================
* Written by 'clinch compensate designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_comp_caps OUT DN1 DP1
XC1 OUT DN1 cap_cmim w=24.31u l=24.31u
XC2 OUT DP1 cap_cmim w=24.31u l=24.31u
.ends
