* ============================================================================
* r2r_input_pairs.spice   schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_input_pairs INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS
XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM2 DN2 INN TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM3 DP1 INP TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
XM4 DP2 INN TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
.ends
