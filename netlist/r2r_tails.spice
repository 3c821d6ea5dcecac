* ============================================================================
* r2r_tails.spice         schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_tails SWN VB2 TAILP SWP VS3 TAILN VBN0 VBP0 VDD VSS
XM5 SWN VB2 TAILP VDD sg13_hv_pmos w=15u l=1u ng=3
XM6 SWP VS3 TAILN VSS sg13_hv_nmos w=2u l=1u ng=2
XM7 TAILN VBN0 VSS VSS sg13_hv_nmos w=10u l=2u ng=2
XM8 TAILP VBP0 VDD VDD sg13_hv_pmos w=20u l=2u ng=4
XM9 SWN SWN VSS VSS sg13_hv_nmos w=8u l=2u ng=8
XM10 TAILN SWN VSS VSS sg13_hv_nmos w=14u l=2u ng=14
XM23 SWP SWP VDD VDD sg13_hv_pmos w=30u l=2u ng=6
XM24 TAILP SWP VDD VDD sg13_hv_pmos w=55u l=2u ng=11
.ends
