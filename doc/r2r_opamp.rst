.. ============================================================================
.. r2r_opamp.rst   datasheet of the rail-to-rail class-AB op amp
.. ============================================================================

=========
r2r_opamp
=========

1 Design
========

r2r_opamp is a rail-to-rail input and output op amp of sg13_hv_nmos and
sg13_hv_pmos devices for a 3.3 V supply. Every device is sized by
``clinch size designs/r2r_opamp.toml`` from the device tables, and the
compensation by ``clinch compensate``, which writes the schematic netlist
netlist/r2r_opamp.spice. Device names below are those of the design file and
the netlist.

The input stage holds an NMOS pair (M1, M2) and a PMOS pair (M3, M4), each on
a 4 uA tail (M7, M8). Two current switches hold the input gm near constant
over the common-mode range. M5, with its gate on the PMOS cascode bias VB2,
takes the PMOS tail once the common mode nears VB2, and the mirror M9 and M10
adds k_n times that current to the NMOS tail. M6, on VB3, does the same for
the NMOS tail at the low end through M23 and M24. The ratios are chosen from
the tables so that one pair at (1 + k) times the tail gives the gm of both
pairs at the tail (k_n = 1.87, k_p = 1.78 at tt). Because each switch feeds
the other pair's tail through a gain above one, M6 takes its gate from its own
reference VS3 (M54, M55), which the interlock M56 pulls low while M5
conducts. The two switches never conduct together, so no state with both
tails starved of their pairs can hold itself.

The pairs feed a folded-cascode summing circuit. The top sources M11 and M12
and the bottom mirror M17 and M18 carry 12 uA, twice the tail plus the 4 uA
branch current, so that no branch starves while one pair runs on the switched
tail. The output branch (A, B) takes the drains DN1 and DP1, and the mirror
branch (L1, L2) takes DN2 and DP2, with L2 as the gate of the bottom mirror.
The cascodes M13 to M16 are biased by self-cascode structures, M48 and M49 for
VB2 and M51 and M52 for VB3, whose long devices run in triode at the 0.35 V
that the summing sources are given.

The class-AB control pair M19 (PMOS) and M20 (NMOS) floats between the output
gates A and B. Its gates are held by the stacks M29 and M30 (VBP) and M31 and
M32 (VBN), so that the translinear loops through M29, M30, M19, M25 and
through M32, M31, M20, M26 set the quiescent current of the output pair M25
and M26. The stacks are fed from the trim branches: a 2 uA base sink (M27)
and sinks of 0.5, 1 and 2 uA (M36 to M38) switched by T0, T1 and T2 (M33 to
M35), mirrored into the VBN stack by M28. Code 4 gives the 4 uA of the stacks.
The mirror branch holds a floating source of the same kind (M21, M22), sized
so that it splits its branch evenly.

A constant-gm reference sets every current. M39 and M40 run at gm/ID 12 and
20, R1 (rppd, 41.4 kOhm) takes their VGS difference at 2 uA, and M41 and M42
close the loop. The start-up chain M45 to M47 pulls SU up while the reference
is off, so that M43 drives current from VBP0 into VBN0; once VBN0 rises, M44
pulls SU low. Cascode compensation places C1 from the output to DN1 and C2 to
DP1 (single-zero form), 0.86 pF each (section 4).

Threshold mismatch of the summing sources reaches the input scaled by their
gm over that of the input pair, and they carry six times the current of an
input device. The bottom mirror M17 and M18 is therefore drawn at L 5 um and
gm/ID 8, the top sources M11 and M12 at L 3 um, and the PMOS pair at L 2 um.
With the earlier lengths (2 um for the summing sources, 1 um for the PMOS
pair), the offset sigma was 4.65 mV at 0.3 V common mode in the sign-off run
of the previous revision. The long mirror loads L2 with more gate
capacitance and lowers the mirror pole, so the PMOS devices of the class-AB
control (M19, M21 and the stack device M30) are drawn at L 1 um to keep the
output gates A and B light.

2 Ports
=======

The block's ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - 0 V, substrate
   * - INP, INN
     - input
     - differential input, 0 to 3.3 V common mode
   * - OUT
     - output
     - rail-to-rail output
   * - T0, T1, T2
     - input
     - class-AB quiescent trim, 3.3 V logic, code 4 (T2 high) untrimmed

3 Sizing
========

``clinch size`` sizes every predicted device at its gm/ID, length and current
from the device tables, at the terminal voltages that the design file gives.
The switch ratios come from the tables at the tail current (k_n = 1.873,
k_p = 1.776). R1 is drawn as rppd, 0.5 um by 81.25 um, for 41.40 kOhm. C1 and
C2 take their value from the compensation (section 4). A device that shares its
gate with a reference takes any error of its drawn width as an error of its
current, so it is drawn within 2 % of the width that it needs where a swept
finger allows, against 10 % for a device sized by gm/ID.

The control pair is then solved for equal gm at the operating point that
ngspice finds for the follower at 1.65 V. The solve steps the finger count of
M20 and keeps M19. The first pass, with both devices at their table sizes,
gives a gm ratio M20/M19 of 1.464 at 11 fingers. The solve ends at 8 fingers,
at 1.014. Both ratios are recorded in build/r2r_opamp/sizing.json. M25 and
M26 are then predicted at the VGS that their translinear loops leave, from
the predicted VGS of the stack devices and of the solved control pair.

The predictions are held against the ngspice operating point at tt by
``make check-sizing`` and ``make check-gm-match``. Each device is checked at
its own common mode: the switches and their mirrors at the end of the range
where they conduct, the trim sinks at the code that turns them on, and every
other device at 1.65 V. Devices drawn at a fixed size (the start-up chain,
the trim switches and the interlock) are printed, not judged. The worst
errors of the run for this revision are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - Worst device
     - Error
     - Limit
   * - Drain current
     - M25
     - -6.73 %
     - 10 %
   * - gm
     - M25
     - -4.35 %
     - 15 %
   * - gm M20/M19
     - M20
     - +1.39 %
     - 10 %

4 Compensation
==============

``clinch compensate`` sizes Cc from a loop model of the follower. At each of
the 21 points of the phase margin row, it takes the small-signal figures of
every device from an ngspice operating point after a supply ramp, with the
whole intrinsic charge matrix of each device and its overlap and junction
capacitances, and solves the nodal equations of the signal nets (the folding
nodes DN1, DN2, DP1 and DP2, the output gates A and B, the mirror nodes L1
and L2, the tails and the output) with the loop opened at INN. The bias nets
are taken as AC grounds. The model so carries the dominant pole, the output
pole of cascode compensation, the cascode-node poles, the mirror pole and the
class-AB control path. Cc is scaled at each point by the MIM corner, measured
on the drawn square (0.900 at bcs, 1.100 at wcs). The hand expressions of
these poles and zeros at tt and 27 C are given in the table below, where C_A
is the capacitance of A and B together and C_X that of DN1.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Pole or zero
     - Expression
     - tt, 27 C
   * - Unity-gain frequency
     - gm1 / Cc
     - 6.9 MHz
   * - Output pole
     - gm_out Cc / (C_A (CL + Cc))
     - 114.6 MHz
   * - Cascode-node pole
     - gmc / C_X
     - 311.0 MHz
   * - Mirror pole
     - gm18 / C_L2
     - 18.8 MHz
   * - Class-AB control pole
     - (gm19 + gm20) / C_A
     - 145.0 MHz
   * - Zero, single-zero form
     - gmc / Cc
     - 22.8 MHz
   * - Zero pair, zero-pair form
     - sqrt(gmc gm_out / (Cc C_A))
     - 101.0 MHz

Cc is chosen as the least value, on a 10 fF grid, at which the worst point
keeps 60 deg. The single-zero form needs 0.86 pF on each of C1 and C2, and
keeps 60.1 deg at ff_bcs and 125 C with 5.09 MHz at ss_wcs and 125 C, in the
model. The zero-pair form taps DN2 and DP2, so the current fed back through
Cc passes the mirror and reaches A and B with the opposite sign. Its loop has
a pole in the right half plane and no Cc makes it stable (-77.8 deg at its
worst point). The single-zero form is therefore signed off, and the
zero-pair form stays as the variant netlist/r2r_opamp_zero_pair.spice.

``make check-compensation`` runs a loop-gain probe (Tian) on each variant at
tt and 27 C and compares it with the model. Its run for this revision gave
the figures in the table below, against limits of 20 % in UGBW and 10 deg in
phase margin.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Form
     - UGBW, model
     - UGBW, probe
     - PM, model
     - PM, probe
     - Verdict
   * - single_zero
     - 6.640 MHz
     - 6.695 MHz
     - 67.7 deg
     - 69.0 deg
     - pass
   * - zero_pair
     - 6.445 MHz
     - 6.478 MHz
     - -76.2 deg
     - -77.9 deg
     - pass

With Cc halved, the model predicts 46.5 deg at tt and 27 C and 36.7 deg at
ff_bcs and 125 C. The sign-off run with the cc_halved fault planted measured
33.3 deg at ff_bcs and 125 C, so the fault is caught by the phase margin row.

5 Common-mode range
===================

The summing branches must keep their current while one pair runs on the
switched tail. tests/test_opamp.py ramps the follower input from 0 to 3.3 V
after the supply ramp and records the least current in each of the cascodes
M13 to M16. The least currents are given in the table below, against the
2 uA floor (half the 4 uA branch current).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - Least current
     - Device
     - Floor
   * - tt, 27 C
     - 6.15 uA
     - M13
     - 2 uA
   * - ss_wcs, 125 C
     - 7.31 uA
     - M13
     - 2 uA
   * - ff_bcs, -40 C
     - 5.57 uA
     - M13
     - 2 uA

6 Performance on the schematic
==============================

Each binding row was measured on the schematic netlist at the 21 points (the
seven corners, each at -40, 27 and 125 C) by ``signoff run
signoff/r2r_opamp.toml`` on this revision. The offset row is taken from 40
fixed-seed mismatch samples at tt at each of its three common modes. The
worst value of each row and the point that gave it are given in the table
below, with Cc at 0.86 pF.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 24 20

   * - Row
     - Limit
     - Worst
     - Point
     - Bench
   * - DC gain
     - min 80 dB
     - 98.9 dB
     - ff_bcs, 125 C
     - loopgain
   * - Unity-gain bandwidth
     - min 4 MHz
     - 5.12 MHz
     - ss_wcs, 125 C
     - loopgain
   * - Phase margin
     - min 55 deg
     - 60.9 deg
     - ff_bcs, 125 C
     - loopgain
   * - Supply current
     - max 150 uA
     - 103.0 uA
     - ss_bcs, 125 C
     - supply
   * - Output swing
     - min 2.9 V
     - 3.13 V
     - ss_bcs, 125 C
     - swing
   * - PSRR from VDD
     - min 60 dB
     - 80.5 dB
     - ss_wcs, 125 C
     - psrr
   * - PSRR from VSS
     - min 60 dB
     - 80.4 dB
     - ss_wcs, 125 C
     - psrr
   * - Offset, mean +/- 3 sigma
     - +/- 6 mV
     - +4.31 mV
     - tt, 0.3 V
     - offset
   * - Start-up settling
     - max 50 us
     - 10.0 us
     - ff_wcs, -40 C
     - startup

The offset sigma of the same run is 1.43, 1.07 and 1.09 mV at 0.3, 1.65 and
3.0 V common mode.

7 Open items
============

The op amp is not laid out, so every row above holds on the schematic alone
and stays open in signoff/pending. The lut_swapped fault is not
caught by ``make check-sizing``, because the sizer with swapped tables stops
at M49 (a 0.446 um finger under the 1 um drawing limit) before any check
runs.
