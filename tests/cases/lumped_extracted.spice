* lumped_extracted.spice   a flat extracted netlist in the form that signoff
* writes, for the tests of clinch lumped. MID lies in two pieces, and the metal
* piece net_n1_2 meets no device. By hand: IN-VSS 1.5 fF, MID-OUT 2 fF,
* MID-VSS 1 fF, OUT-VDD 0.5 fF; 0.25 fF to net_n1_2 is left out.
.subckt blk VDD VSS IN OUT
X0 mid__a1 IN VSS VSS sg13_hv_nmos w=1u l=1u
X1 mid__a1 IN VSS VSS sg13_hv_nmos w=1u l=1u
X2 OUT mid__a2 VDD VDD sg13_hv_pmos w=2u l=1u
X3 OUT mid__a2 VDD VDD sg13_hv_pmos w=2u l=1u
X4 OUT mid__a2 cap_cmim w=10u l=10u
Rw0 mid__a1 mid__a2 12.5
Cw0 IN VSS 1f
Cw1 VSS IN 0.5f
Cw2 mid__a1 OUT 2e-15
Cw3 mid__a2 VSS 1f
Cw4 OUT VDD 0.5f
Cw5 mid__a1 mid__a2 3f
Cw6 VSS net_n1_2 0.25f
.ends
