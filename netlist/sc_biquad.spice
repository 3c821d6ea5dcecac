* ============================================================================
* sc_biquad.spice         switched-capacitor biquad, generated
* ============================================================================
* Written by 'clinch filter designs/sc_biquad.toml' from the z-domain solve and the device tables;
* edit the design file.

.subckt sc_trim_array X OUT VCM D0 D1 D2 D3 D0B D1B D2B D3B VDD VSS
* bit 0, 2 units
XCT0_1 X G0 cap_cmim w=5.72u l=5.72u
XCT0_2 X G0 cap_cmim w=5.72u l=5.72u
XMN_IN0 G0 D0B OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_IN0 G0 D0 OUT VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_OUT0 G0 D0 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_OUT0 G0 D0B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
* bit 1, 4 units
XCT1_1 X G1 cap_cmim w=5.72u l=5.72u
XCT1_2 X G1 cap_cmim w=5.72u l=5.72u
XCT1_3 X G1 cap_cmim w=5.72u l=5.72u
XCT1_4 X G1 cap_cmim w=5.72u l=5.72u
XMN_IN1 G1 D1B OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_IN1 G1 D1 OUT VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_OUT1 G1 D1 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_OUT1 G1 D1B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
* bit 2, 8 units
XCT2_1 X G2 cap_cmim w=5.72u l=5.72u
XCT2_2 X G2 cap_cmim w=5.72u l=5.72u
XCT2_3 X G2 cap_cmim w=5.72u l=5.72u
XCT2_4 X G2 cap_cmim w=5.72u l=5.72u
XCT2_5 X G2 cap_cmim w=5.72u l=5.72u
XCT2_6 X G2 cap_cmim w=5.72u l=5.72u
XCT2_7 X G2 cap_cmim w=5.72u l=5.72u
XCT2_8 X G2 cap_cmim w=5.72u l=5.72u
XMN_IN2 G2 D2B OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_IN2 G2 D2 OUT VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_OUT2 G2 D2 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_OUT2 G2 D2B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
* bit 3, 16 units
XCT3_1 X G3 cap_cmim w=5.72u l=5.72u
XCT3_2 X G3 cap_cmim w=5.72u l=5.72u
XCT3_3 X G3 cap_cmim w=5.72u l=5.72u
XCT3_4 X G3 cap_cmim w=5.72u l=5.72u
XCT3_5 X G3 cap_cmim w=5.72u l=5.72u
XCT3_6 X G3 cap_cmim w=5.72u l=5.72u
XCT3_7 X G3 cap_cmim w=5.72u l=5.72u
XCT3_8 X G3 cap_cmim w=5.72u l=5.72u
XCT3_9 X G3 cap_cmim w=5.72u l=5.72u
XCT3_10 X G3 cap_cmim w=5.72u l=5.72u
XCT3_11 X G3 cap_cmim w=5.72u l=5.72u
XCT3_12 X G3 cap_cmim w=5.72u l=5.72u
XCT3_13 X G3 cap_cmim w=5.72u l=5.72u
XCT3_14 X G3 cap_cmim w=5.72u l=5.72u
XCT3_15 X G3 cap_cmim w=5.72u l=5.72u
XCT3_16 X G3 cap_cmim w=5.72u l=5.72u
XMN_IN3 G3 D3B OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_IN3 G3 D3 OUT VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_OUT3 G3 D3 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_OUT3 G3 D3B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
.ends

.subckt sc_biquad VDD VSS VCM VIN VOUT PH1 PH1B PH2 PH2B D0 D1 D2 D3
* op amps at trim code 4
XA1 VDD VSS VCM X1 V1 VSS VSS VDD r2r_opamp
XA2 VDD VSS VCM X2 VOUT VSS VSS VDD r2r_opamp
* code bits' complements
XMN_INV0 D0B D0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_INV0 D0B D0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN_INV1 D1B D1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_INV1 D1B D1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN_INV2 D2B D2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_INV2 D2B D2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN_INV3 D3B D3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_INV3 D3B D3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* CIN, input, inverting, delay-free in PH2, 4 units
XCIN_1 CIN_CFB_TOP CIN_BOT cap_cmim w=5.72u l=5.72u
XCIN_2 CIN_CFB_TOP CIN_BOT cap_cmim w=5.72u l=5.72u
XCIN_3 CIN_CFB_TOP CIN_BOT cap_cmim w=5.72u l=5.72u
XCIN_4 CIN_CFB_TOP CIN_BOT cap_cmim w=5.72u l=5.72u
* CFB, feedback from VOUT, sampled in PH1, 4 units
XCFB_1 CIN_CFB_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCFB_2 CIN_CFB_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCFB_3 CIN_CFB_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCFB_4 CIN_CFB_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
* CC, coupling from V1, inverting in PH1, 14 units
XCC_1 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_2 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_3 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_4 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_5 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_6 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_7 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_8 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_9 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_10 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_11 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_12 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_13 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
XCC_14 CC_CD_TOP CC_BOT cap_cmim w=5.72u l=5.72u
* CD, damping of the second integrator, 11 units
XCD_1 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_2 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_3 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_4 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_5 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_6 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_7 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_8 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_9 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_10 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
XCD_11 CC_CD_TOP CFB_CD_BOT cap_cmim w=5.72u l=5.72u
* CA, first integrating capacitor, with its trim, 43 units
XCA_1 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_2 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_3 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_4 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_5 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_6 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_7 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_8 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_9 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_10 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_11 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_12 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_13 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_14 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_15 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_16 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_17 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_18 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_19 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_20 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_21 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_22 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_23 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_24 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_25 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_26 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_27 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_28 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_29 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_30 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_31 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_32 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_33 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_34 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_35 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_36 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_37 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_38 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_39 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_40 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_41 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_42 X1 V1 cap_cmim w=5.72u l=5.72u
XCA_43 X1 V1 cap_cmim w=5.72u l=5.72u
* CB, second integrating capacitor, with its trim, 43 units
XCB_1 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_2 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_3 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_4 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_5 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_6 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_7 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_8 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_9 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_10 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_11 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_12 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_13 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_14 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_15 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_16 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_17 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_18 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_19 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_20 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_21 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_22 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_23 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_24 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_25 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_26 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_27 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_28 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_29 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_30 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_31 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_32 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_33 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_34 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_35 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_36 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_37 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_38 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_39 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_40 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_41 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_42 X2 VOUT cap_cmim w=5.72u l=5.72u
XCB_43 X2 VOUT cap_cmim w=5.72u l=5.72u
* trim arrays
XT1 X1 V1 VCM D0 D1 D2 D3 D0B D1B D2B D3B VDD VSS sc_trim_array
XT2 X2 VOUT VCM D0 D1 D2 D3 D0B D1B D2B D3B VDD VSS sc_trim_array
* clocked switches
XMN_CIN_CFB_TOP_PH1 CIN_CFB_TOP PH1 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CIN_CFB_TOP_PH1 CIN_CFB_TOP PH1B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CIN_CFB_TOP_PH2 CIN_CFB_TOP PH2 X1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CIN_CFB_TOP_PH2 CIN_CFB_TOP PH2B X1 VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CIN_BOT_PH1 CIN_BOT PH1 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CIN_BOT_PH1 CIN_BOT PH1B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CIN_BOT_PH2 CIN_BOT PH2 VIN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CIN_BOT_PH2 CIN_BOT PH2B VIN VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CFB_CD_BOT_PH1 CFB_CD_BOT PH1 VOUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CFB_CD_BOT_PH1 CFB_CD_BOT PH1B VOUT VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CFB_CD_BOT_PH2 CFB_CD_BOT PH2 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CFB_CD_BOT_PH2 CFB_CD_BOT PH2B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CC_CD_TOP_PH1 CC_CD_TOP PH1 X2 VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMP_CC_CD_TOP_PH1 CC_CD_TOP PH1B X2 VDD sg13_hv_pmos w=4u l=0.4u ng=4
XMN_CC_CD_TOP_PH2 CC_CD_TOP PH2 VCM VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMP_CC_CD_TOP_PH2 CC_CD_TOP PH2B VCM VDD sg13_hv_pmos w=4u l=0.4u ng=4
XMN_CC_BOT_PH1 CC_BOT PH1 V1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CC_BOT_PH1 CC_BOT PH1B V1 VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMN_CC_BOT_PH2 CC_BOT PH2 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_CC_BOT_PH2 CC_BOT PH2B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=2
.ends
