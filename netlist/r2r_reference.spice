* ============================================================================
* r2r_reference.spice     schematic netlist, generated
* ============================================================================
* Written by 'clinch size designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_reference VBN0 VBP0 VR SU SU1 SU2 VDD VSS
XM39 VBN0 VBN0 VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XM40 VBP0 VBN0 VR VSS sg13_hv_nmos w=25u l=2u ng=5
XM41 VBP0 VBP0 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM42 VBN0 VBP0 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM43 VBP0 SU VBN0 VSS sg13_hv_nmos w=1u l=1u ng=1
XM44 SU VBN0 VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XM45 SU1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XM46 SU2 VSS SU1 VDD sg13_hv_pmos w=0.5u l=10u ng=1
XM47 SU VSS SU2 VDD sg13_hv_pmos w=0.5u l=10u ng=1
XR1 VR VSS VSS rppd w=0.5u l=81.25u
.ends
