* lumped_schematic.spice   a hierarchical schematic in the form that clinch
* writes, for the tests of clinch lumped: two parts whose nets are all ports.
.subckt part_a IN MID VDD VSS
XM1 MID IN VSS VSS sg13_hv_nmos w=2u l=1u ng=2
.ends
.subckt part_b MID OUT VDD VSS
XM2 OUT MID VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XC1 OUT MID cap_cmim w=10u l=10u
.ends
.subckt blk VDD VSS IN OUT
Xpart_a IN MID VDD VSS part_a
Xpart_b MID OUT VDD VSS part_b
.ends
