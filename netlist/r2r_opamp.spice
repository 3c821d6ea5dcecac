* ============================================================================
* r2r_opamp.spice         schematic netlist, generated
* ============================================================================
* Written by 'clinch compensate designs/r2r_opamp.toml' from the device tables; edit the design file.

.subckt r2r_input_pairs INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS
XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM2 DN2 INN TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM3 DP1 INP TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
XM4 DP2 INN TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
.ends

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

.subckt r2r_summing DN1 VBP0 SN1 DN2 SN2 A VB2 L1 B VB3 DP1 L2 DP2 SP1 SP2 NR VBN0 SWN SWP VDD VSS
XM11A SN1 VBP0 VDD VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM11B DN1 VBP0 SN1 VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM12A SN2 VBP0 VDD VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM12B DN2 VBP0 SN2 VDD sg13_hv_pmos w=70u l=1.5u ng=14
XM13 A VB2 DN1 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM14 L1 VB2 DN2 VDD sg13_hv_pmos w=100u l=0.5u ng=20
XM15 B VB3 DP1 VSS sg13_hv_nmos w=78u l=1u ng=78
XM16 L2 VB3 DP2 VSS sg13_hv_nmos w=78u l=1u ng=78
XM17A SP1 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM17B DP1 L2 SP1 VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18A SP2 L2 VSS VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM18B DP2 L2 SP2 VSS sg13_hv_nmos w=40u l=2.5u ng=4
XM57 NR VBN0 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XM58 NR SWN VSS VSS sg13_hv_nmos w=3u l=2u ng=3
XM59 NR SWP VDD VDD sg13_hv_pmos w=6u l=2u ng=3
XM60 NR NR VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XM61 DN1 NR VDD VDD sg13_hv_pmos w=25u l=1u ng=5
XM62 DN2 NR VDD VDD sg13_hv_pmos w=25u l=1u ng=5
.ends

.subckt r2r_class_ab B VBP A VBN L2 L1 VDD VSS
XM19 B VBP A VDD sg13_hv_pmos w=20u l=1u ng=2
XM20 A VBN B VSS sg13_hv_nmos w=12u l=2u ng=12
XM21 L2 VBP L1 VDD sg13_hv_pmos w=130u l=1u ng=13
.ends

.subckt r2r_trim VBP VBN0 VBN P1 N1 T0 S0 T1 S1 T2 S2 VDD VSS
XM27 VBP VBN0 VSS VSS sg13_hv_nmos w=4u l=2u ng=4
XM28 VBN P1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XM29 P1 P1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XM30 VBP VBP P1 VDD sg13_hv_pmos w=15u l=1u ng=3
XM31 VBN VBN N1 VSS sg13_hv_nmos w=8u l=2u ng=8
XM32 N1 N1 VSS VSS sg13_hv_nmos w=4u l=1u ng=4
XM33 VBP T0 S0 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM34 VBP T1 S1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM35 VBP T2 S2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM36 S0 VBN0 VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XM37 S1 VBN0 VSS VSS sg13_hv_nmos w=2u l=2u ng=2
XM38 S2 VBN0 VSS VSS sg13_hv_nmos w=4u l=2u ng=4
.ends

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

.subckt r2r_output OUT A B VDD VSS
XM25 OUT A VDD VDD sg13_hv_pmos w=30u l=0.5u ng=15
XM26 OUT B VSS VSS sg13_hv_nmos w=21u l=1u ng=21
.ends

.subckt r2r_comp_caps OUT DN1 DP1
XC1 OUT DN1 cap_cmim w=24.31u l=24.31u
XC2 OUT DP1 cap_cmim w=24.31u l=24.31u
.ends

.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
Xr2r_input_pairs INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS r2r_input_pairs
Xr2r_tails SWN VB2 TAILP SWP VS3 TAILN VBN0 VBP0 VDD VSS r2r_tails
Xr2r_summing DN1 VBP0 SN1 DN2 SN2 A VB2 L1 B VB3 DP1 L2 DP2 SP1 SP2 NR VBN0 SWN SWP VDD VSS r2r_summing
Xr2r_class_ab B VBP A VBN L2 L1 VDD VSS r2r_class_ab
Xr2r_trim VBP VBN0 VBN P1 N1 T0 S0 T1 S1 T2 S2 VDD VSS r2r_trim
Xr2r_reference VBN0 VBP0 VR SU SU1 SU2 VDD VSS r2r_reference
Xr2r_cascode_bias X2 VB2 VBN0 X3 VB3 VBP0 VS3 SWN VDD VSS r2r_cascode_bias
Xr2r_output OUT A B VDD VSS r2r_output
Xr2r_comp_caps OUT DN1 DP1 r2r_comp_caps
.ends
