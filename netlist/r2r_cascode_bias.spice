* ============================================================================
* r2r_cascode_bias.spice  schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_cascode_bias X2 VB2 VBN0 X3 VB3 VBP0 VS3 SWN VDD VSS
XM48 X2 VB2 VDD VDD sg13_hv_pmos w=3u l=3u ng=3
XM49 VB2 VB2 X2 VDD sg13_hv_pmos w=14u l=0.5u ng=14
XM50 VB2 VBN0 VSS VSS sg13_hv_nmos w=3u l=2u ng=3
XM51 X3 VB3 VSS VSS sg13_hv_nmos w=2u l=10u ng=1
XM52 VB3 VB3 X3 VSS sg13_hv_nmos w=10u l=1u ng=10
XM53 VB3 VBP0 VDD VDD sg13_hv_pmos w=6u l=2u ng=6
XM54 VS3 VS3 VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XM55 VS3 VBP0 VDD VDD sg13_hv_pmos w=6u l=2u ng=6
XM56 VS3 SWN VSS VSS sg13_hv_nmos w=4u l=1u ng=1
.ends
