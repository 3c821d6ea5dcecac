* ============================================================================
* biquad_ideal.spice   ideal stand-ins for the biquad's second simulation
* ============================================================================
* The test includes these in place of the kit's models and the op amp, so that
* the network of netlist/sc_biquad.spice runs with ideal switches, ideal
* capacitors and op amps of gain 1e6. Gates are driven from 0 to 3.3 V, so
* each device is on or off by its gate voltage alone.

.model ideal_on_high sw vt=1.65 vh=0.1 ron=1 roff=1e12
.model ideal_on_low  sw vt=-1.65 vh=0.1 ron=1 roff=1e12

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
S1 d s g 0 ideal_on_high
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
S1 d s 0 g ideal_on_low
.ends

* area and edge terms of the kit's model card
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus {w*l*1.5e-3 + 2*(w+l)*40e-12}
.ends

.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
E1 OUT 0 INP INN 1e6
.ends
