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
carry 10 uA, one and a half times the tail plus the 4 uA branch current. The
NMOS pair draws its current from the fold nodes DN1 and DN2, and the switches
move that current from nothing at 0.3 V to (1 + k_n) times the tail at 3.0 V.
A replica of the NMOS tail at a fifth of its size (M57 for M7, M58 for M10,
and M59, on the gate of M23, for the part of the tail that M6 diverts) runs
the PMOS diode M60, and its copies M61 and M62 return half of the pair's
current to each fold node. The output and mirror branches therefore carry
the same 10 uA in every state of the switches, and with them the class-AB
control pair, whose current sets the quiescent current through the
translinear loops (section 9 and section 14 of the design review). The bottom
mirror M17 and M18 carries the branch and half of the PMOS pair's current,
which the mirror follows by itself. The output branch (A, B) takes the drains
DN1 and DP1, and the mirror branch (L1, L2) takes DN2 and DP2, with L2 as the
gate of the bottom mirror.

In the follower the input is also the common mode, so through a transition
the switches steer tail current with the signal. That current reaches both
branches alike, and the long bottom mirror passes its share to the output
late, which costs phase margin. The switches therefore run near moderate
inversion (M5 at gm/ID 12, M6 at 10), so that they steer less current for
each volt, and M60 to M62 are 1 um long, so that the current the replica
returns follows the pair's within the loop's band.

Each summing source is drawn as two halves of half its length in series, and
the node between the halves (SN1, SN2, SP1, SP2) carries the source current
but no input signal. The cascodes M13 to M16 are biased by self-cascode
structures, M48 and M49 for VB2 and M51 and M52 for VB3, whose long devices
run in triode at the 0.25 V (top) and 0.30 V (bottom) that the summing
sources are given.

The class-AB control pair M19 (PMOS) and M20 (NMOS) floats between the output
gates A and B. Its gates are held by the stacks M29 and M30 (VBP) and M31 and
M32 (VBN), so that the translinear loops through M29, M30, M19, M25 and
through M32, M31, M20, M26 set the quiescent current of the output pair M25
and M26. The stacks are fed from the trim branches: a 2 uA base sink (M27)
and sinks of 0.5, 1 and 2 uA (M36 to M38) switched by T0, T1 and T2 (M33 to
M35), mirrored into the VBN stack by M28. Code 4 gives the 4 uA of the stacks.
Each stack device is drawn at the length and gm/ID of the output or control
device that it faces in its loop (M29 and M25 at L 0.5 um, M30 and M19 at
L 1 um, M32 and M26 at L 1 um and gm/ID 13, M31 and M20 at L 2 um), so that
the process and the temperature move both alike.
The mirror branch holds the floating source M21, a PMOS on VBP like M19,
which carries the whole branch from L1 to the mirror gate L2. It has no NMOS
beside it, because one on VBN would take a current set by VBN over L2 and
starve M21 at 3.0 V and at the upper trim codes (section 5 and finding B6 of
the design review).

A constant-gm reference sets every current. M39 and M40 run at gm/ID 12 and
20, R1 (rppd, 41.4 kOhm) takes their VGS difference at 2 uA, and M41 and M42
close the loop. The start-up chain M45 to M47 pulls SU up while the reference
is off, so that M43 drives current from VBP0 into VBN0; once VBN0 rises, M44
pulls SU low. Cascode compensation places C1 from the output to the folding
node DN1 and C2 to DP1 (zero-pair form), 0.89 pF each (section 4).

Threshold mismatch of the summing sources reaches the input scaled by their
gm over that of the input pair, and the top sources carry five times the
current of an input device, the bottom mirror six times at mid-supply. The bottom mirror M17 and M18 is therefore drawn at L 5 um and
gm/ID 9, the top sources M11 and M12 at L 3 um, and the PMOS pair at L 2 um.
With the earlier lengths (2 um for the summing sources, 1 um for the PMOS
pair), the offset sigma was 4.65 mV at 0.3 V common mode in the sign-off run
of the previous revision. The long mirror loads L2 with more gate
capacitance and lowers the mirror pole, so the PMOS devices of the class-AB
control (M19, M21 and the stack device M30) are drawn at L 1 um to keep the
output gates A and B light.

The netlist holds the op amp as a subcircuit r2r_opamp with one instance of
each part, and every part is also written on its own (netlist/PART.spice) as
the schematic of its layout cell. Every net of a part is one of its ports, so
each net keeps its name at the top and a bench reaches it as xdut.NET. A
device inside a part is read in ngspice as
@n.xdut.xPART.xDEVICE.nMODEL[quantity]. The parts are given in the table
below, with their matched groups.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Devices
     - Matched groups
   * - r2r_input_pairs
     - M1 to M4
     - pair_n (M1, M2), pair_p (M3, M4)
   * - r2r_tails
     - M5 to M10, M23, M24
     - mirror_n (M9, M10), mirror_p (M23, M24)
   * - r2r_summing
     - M11 to M18, M57 to M62
     - sources_p (halves of M11 and M12), cascodes_p (M13, M14), cascodes_n
       (M15, M16), sources_n (halves of M17 and M18)
   * - r2r_class_ab
     - M19 to M21
     - control_p (M19, M21)
   * - r2r_trim
     - M27 to M38
     - mirror_p (M28, M29), sinks (M27, M36, M37, M38)
   * - r2r_reference
     - M39 to M47, R1
     - pair_n (M39, M40), pair_p (M41, M42), stack (M45 to M47)
   * - r2r_cascode_bias
     - M48 to M56
     - sources_p (M53, M55)
   * - r2r_output
     - M25, M26
     - none
   * - r2r_comp_caps
     - C1, C2
     - none

The part r2r_comp_caps is written by ``clinch size`` with the taps of the
design file and again by ``clinch compensate`` with the chosen form, whose
sizing with the chosen capacitors goes to build/r2r_opamp/compensated.json.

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
     - class-AB quiescent trim, 3.3 V logic, code 4 (T2 high) untrimmed; the
       loop and supply rows are held at codes 4 to 7, and at codes 0 to 2 the
       phase margin falls under 55 deg at ff_bcs, 125 C (section 9)

3 Sizing
========

``clinch size`` sizes every predicted device at its gm/ID, length and current
from the device tables, at the terminal voltages that the design file gives.
The switch ratios come from the tables at the tail current (k_n = 1.873,
k_p = 1.776). R1 is drawn as rppd, 0.5 um by 81.25 um, for 41.40 kOhm. C1 and
C2 take their value from the compensation (section 4). A device that shares
its gate with a reference takes any error of its drawn width as an error of
its current, so it is drawn within 2 % of the width that it needs where a
swept finger allows, against 10 % for a device sized by gm/ID. The replica of
the NMOS tail does not meet the 2 % bound in the sizing of this revision. M57
to M59, M61 and M62 are drawn 3.0 % to 10.4 % over the width of their current,
and M60 is drawn 7.1 % over the width that gm/ID 12 needs, within the 10 %
bound.

The devices of a matched group are drawn on one finger width and, where the
design file gives units, in units of one size, so that they can be
interdigitated. The devices that were re-sized for this are given in the table
below, from the sizing of this revision. M13 and M14 were first drawn on 1 um
fingers in six units, and are drawn on 5 um fingers for the wiring of the
output gate A (section 8). M24 and the trim sinks share the gate of their
reference, so their width error is a current error. M24 carries 3.7 % more
than k_p times the tail, and the sinks M27 and M38 carry 6.7 % and 6.9 % less
than their 2 uA, as M36 and M37 already did, so that the four sinks keep their
ratio of 1 to 2 to 4 to 4. The stacks, fed by M27 and M38, then carry 3.73 uA
at code 4 in place of 4.18 uA. M29 is drawn 18.8 % under the width that
gm/ID 11 needs, because two 1 um fingers a unit come nearest, and the
translinear loops predict 27.0 uA in M25 and 26.9 uA in M26 at tt and 27 C,
against the quiescent current of 22.5 uA for which M25 and M26 are sized
(30 um and 21 um).

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - Device
     - Before (W, ng)
     - After (W, ng, units)
     - Finger after
   * - M9
     - 10 um, 1
     - 8 um, 8, 2
     - 1 um
   * - M10
     - 16 um, 16
     - 14 um, 14, 2
     - 1 um
   * - M23
     - 30 um, 3
     - 30 um, 6, 1
     - 5 um
   * - M24
     - 50 um, 25
     - 55 um, 11, 1
     - 5 um
   * - M13, M14
     - 102 um, 102 and 103 um, 103
     - 100 um, 20, 4
     - 5 um
   * - M15, M16
     - 79 um, 79 and 78 um, 78
     - 78 um, 78, 6
     - 1 um
   * - M27, M38
     - 5 um, 1
     - 4 um, 4, 1
     - 1 um
   * - M28, M29
     - 6 um, 3
     - 4 um, 4, 2
     - 1 um
   * - M41, M42
     - 10 um, 1
     - 10 um, 2, 2
     - 5 um

The tables are swept on single devices, but two halves of L/2 in series do
not carry the current of one device of length L in this kit's models. For a
split device the sizer therefore runs an .op of the whole device and of its
two halves at the device's own bias and draws the width for the current of
the halves. The factor is 1.117 for the PMOS summing sources (L 3 um) and
0.912 for the NMOS mirror (L 5 um), and a split device that shares the gate
of a split device of its length takes that device's factor, so that M17 is
drawn exactly as M18.

The control pair is then solved for equal gm at the operating point that
ngspice finds for the follower at 1.65 V. The solve steps the finger count of
M20 and keeps M19. The first pass, with both devices at their table sizes,
gives a gm ratio M20/M19 of 0.948 at 11 fingers. The solve ends at 12 fingers,
at 1.042. Both ratios are recorded in build/r2r_opamp/sizing.json. M25 and M26
are then predicted at the VGS that their translinear loops leave, from the
predicted VGS of the stack devices and of the solved control pair.

The predictions are held against the ngspice operating point at tt by
``make check-sizing`` and ``make check-gm-match``. Each device is checked at
its own common mode: the switches, their mirrors and the replicas of these
(M58, M59) at the end of the range where they conduct, the replica diode M60
and its copies M61 and M62 at 3.0 V, where they carry the most current, the
trim sinks at the code that turns them on, and every other device at 1.65 V.
Devices drawn at a fixed size (the start-up chain, the trim switches and the
interlock) are printed, not judged. The worst errors of the run for this
revision are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - Worst device
     - Error
     - Limit
   * - Drain current
     - M49
     - -6.98 %
     - 10 %
   * - gm
     - M17
     - -7.43 %
     - 15 %
   * - gm M20/M19
     - M20
     - +4.15 %
     - 10 %

4 Compensation
==============

Two forms of cascode compensation are built, each with a capacitor from the
output to a tap on either side of the folded cascode. The single-zero form
taps SN1 and SP1, the nodes between the halves of the summing sources M11
and M17. The current fed back through Cc passes the drain-side half as a
common-gate stage into the folding node and on through the cascode, and no
input signal reaches the tap, so the loop gains one left-half-plane zero at
g_tap / (Cc + Cx). The zero-pair form taps the folding nodes DN1 and DP1,
into which M1 and M3 also drive, so signal passes forward through Cc and the
loop carries the zero pair +/- sqrt(gmc gm2 / (Cc C1)). A third variant taps
the mirror branch (DN2, DP2), where the mirror inverts the fed-back current.
It is kept only as a test of the loop model, which must read it unstable.

``clinch compensate`` sizes Cc from a loop model of the follower. At each of
the 63 points of the phase margin row (seven corners, -40, 27 and 125 C, and
common modes of 0.3, 1.65 and 3.0 V), at code 4 and at the code that
``clinch trim`` chose for the point with the codes beside it (216 models in
all), it takes the small-signal figures of every device from an ngspice
operating point after a supply ramp, with the whole intrinsic charge matrix of
each device and its overlap and junction capacitances, and solves the nodal
equations of the signal nets with the loop opened at INN. The bias nets are
taken as AC grounds. Cc is scaled at each point by the MIM corner, measured on
the drawn square (0.900 at bcs, 1.100 at wcs). Each form takes the least Cc,
on a 10 fF grid, at which its worst point keeps 63 deg. The model is the
schematic's, and the extracted block kept 4.2 deg less than the model at
its worst point (ff_bcs, 125 C, 1.65 V), because the wiring of the output gates lowers the output pole
(section 8 and finding A1 of the design review), so the model is held 8 deg
above the 55 deg row.

A form that keeps its margin in small signal can still hold a limit cycle
once a large disturbance has started one (section 7 and finding B5 of the
design review). The stable forms are therefore run through the kick bench of
the sign-off, most worst-case UGBW first, at the fourteen points where the
single-zero form was first seen to ring (tt, ss_wcs, ff_bcs and ff_wcs at
-40, 27 and 125 C, sf and fs at -40 C). A form fails at its first point that
rings by more than the kick_ring limit or prints no ring, and no further
point of it is started. The first point of a form runs alone, and the others
share the cores once it has settled, because a form that holds a limit cycle
rings there first. The first form that settles at every point is signed
off and written to netlist/r2r_opamp.spice, and every form is written as a
variant (netlist/r2r_opamp_single_zero.spice,
netlist/r2r_opamp_zero_pair.spice, netlist/r2r_opamp_mirror_tap.spice). A
form whose netlist, bench and points are those of its last screen takes that
screen's result.

The run of ``make compensate`` on this revision gave the figures in the
table below. The worst points are those of the loop model, and the screen
column gives the largest ring of the points that ran.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 22 22 18

   * - Form
     - Taps
     - Cc
     - Worst PM
     - Worst UGBW
     - Kick screen
   * - zero_pair (signed off)
     - DN1, DP1
     - 0.89 pF
     - 63.0 deg (ff_bcs, 125 C, 1.65 V)
     - 4.93 MHz (ss_wcs, 125 C, 1.65 V, code 7)
     - settles at 14 points, 0 mV
   * - single_zero
     - SN1, SP1
     - 1.19 pF
     - 63.2 deg (ff_bcs, 125 C, 1.65 V)
     - 7.58 MHz (ss_wcs, 125 C, 1.65 V, code 7)
     - rings at tt, 27 C, the first point, by 2062 mV
   * - mirror_tap
     - DN2, DP2
     - 0.89 pF
     - -77.0 deg (ss_wcs, 27 C, 0.3 V, code 7)
     - unstable
     - not run

The single-zero form gives 54 % more UGBW at its worst point, but it rings on
after the burst, so the zero-pair form is signed off and the single-zero form
stays a variant. Section 7 gives both forms through the sign-off benches.

The zeros of each form at tt, 27 C and 1.65 V, from the loop model and from
the hand expressions, are given in the table below. For the single-zero form,
g_tap is the conductance looking into the tap (gm + gmb + gds of the
drain-side half and gds of the source-side half, which runs in triode), and Cx
the capacitance of the tap. The zero-pair expression leaves out the class-AB
coupling of the output gates A and B, and is printed without a verdict. The
loop model of the zero-pair form has its right-half-plane zero at +57.61 MHz,
and its zeros in the left half plane nearest the origin at -23.17, -38.23 and
-46.03 MHz and -30.46 +/- 86.33j MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 12 40 16 16

   * - Form
     - Tap
     - Hand inputs
     - Hand
     - Model
   * - single_zero
     - SN1
     - g_tap 386.3 uS, Cc 1.19 pF, Cx 362.4 fF
     - -39.61 MHz
     - -39.70 MHz
   * - single_zero
     - SP1
     - g_tap 393.9 uS, Cc 1.19 pF, Cx 326.5 fF
     - -41.35 MHz
     - -39.70 MHz
   * - zero_pair
     - DN1
     - gmc 202.1 uS, gm2 289.7 uS, Cc 0.89 pF, C1 130.2 fF
     - +/-113.09 MHz
     - see below
   * - zero_pair
     - DP1
     - gmc 246.1 uS, gm2 339.5 uS, Cc 0.89 pF, C1 140.1 fF
     - +/-130.26 MHz
     - see below

``make check-compensation`` runs a loop-gain probe (Tian) on each variant at
tt, 27 C and 1.65 V, seeded from one power-up of the sizing's netlist, and
compares it with the model. Each stable form is probed again at the point and
code where the model puts its worst UGBW, from a power-up there, because the
bias of the floating source and of the summing branches there differs from
that at tt. It also holds each single-zero hand zero against the nearest zero
of the model within 10 %. Its run on this revision gave the figures in the
table below, against limits of 20 % in UGBW and 10 deg in phase margin.

.. list-table::
   :header-rows: 1
   :widths: 14 20 14 14 12 12 14

   * - Form
     - Point
     - UGBW, model
     - UGBW, probe
     - PM, model
     - PM, probe
     - Verdict
   * - single_zero
     - tt, 27 C, 1.65 V
     - 9.652 MHz
     - 9.945 MHz
     - 70.2 deg
     - 75.6 deg
     - pass
   * - zero_pair
     - tt, 27 C, 1.65 V
     - 6.311 MHz
     - 6.315 MHz
     - 67.5 deg
     - 68.6 deg
     - pass
   * - mirror_tap
     - tt, 27 C, 1.65 V
     - 6.330 MHz
     - 6.340 MHz
     - -73.9 deg
     - -76.3 deg
     - pass (unstable in both)
   * - single_zero
     - ss_wcs, 125 C, 1.65 V, code 7
     - 7.576 MHz
     - 7.663 MHz
     - 76.1 deg
     - 80.9 deg
     - pass
   * - zero_pair
     - ss_wcs, 125 C, 1.65 V, code 7
     - 4.934 MHz
     - 4.917 MHz
     - 71.2 deg
     - 72.1 deg
     - pass

With the NMOS floating source M22 of the earlier sizing in the mirror branch,
the model gave 4.55 MHz at ss_wcs, 125 C and 3.0 V for the zero-pair form at
0.87 pF and the quiescent current of 15 uA, and the sign-off probe 4.47 MHz
(section 5).

With Cc halved, the model predicts 40.4 deg for the signed-off zero-pair form
at its worst point (ff_bcs, 125 C, 1.65 V), and 29.9 deg for the single-zero
form (ff_bcs, 125 C, 0.3 V). The cc_halved fault plants the halved zero-pair
netlist and draws the layout with it, and the phase margin row of the sign-off
run of this revision catches it on the extracted netlist at 30.8 deg (ff_bcs,
125 C, 1.65 V), at every one of the 63 points under 55 deg.

5 Common-mode range and saturation
==================================

The summing branches must keep their current while one pair runs on the
switched tail. tests/test_opamp.py ramps the follower input from 0 to 3.3 V
after the supply ramp and records the least current in each of the cascodes
M13 to M16. The least currents of a run of that sweep on this revision are
given in the table below, against the 2 uA floor (half the 4 uA branch
current).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - Least current
     - Device
     - Floor
   * - tt, 27 C
     - 10.23 uA
     - M13
     - 2 uA
   * - ss_wcs, 125 C
     - 11.01 uA
     - M13
     - 2 uA
   * - ff_bcs, -40 C
     - 10.40 uA
     - M13
     - 2 uA

Every device that must stay saturated is marked in the design file, for all
three common modes or for those where it conducts (the input pairs, the tails,
the outputs M10 and M24 of the switch mirrors and the replica devices M57,
M58, M61 and M62). ``make check-regions`` takes VDS minus VDSAT of each marked
device from the operating point at the 21 points of the phase margin row, at 0.3, 1.65 and 3.0 V, at trim codes 4 and 2
and at the code that ``clinch trim`` chose at each point (5, 6 or 7) with the
codes beside it, and fails any device under 50 mV that signoff/pending does
not list. Of a split device, the drain-side half is judged, because the
source-side half runs in triode by design. The output cascodes share the gate
drive of the output devices with the summing sources: VSD of M13 is VSG of M25
less that of M11, and the fast hot corner at code 2, where the output pair
carries the least current, leaves the least of it. The least margins of the
run on this revision are given in the table below, with the margin of each
device before the re-size of the summing branches (summing sources at 0.35 V,
cascodes at gm/ID 12) for comparison.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Device
     - Least margin
     - Point
     - Before that re-size
   * - M26
     - 57.9 mV
     - ss_bcs, 125 C, 0.3 V, code 6
     - 69.1 mV
   * - M15
     - 58.5 mV
     - ff_bcs, 125 C, 3.0 V, code 2
     - -19.4 mV
   * - M11B
     - 60.2 mV
     - ss_wcs, 125 C, 3.0 V, code 2
     - 124.8 mV
   * - M12B
     - 60.5 mV
     - ss_wcs, 125 C, 3.0 V, code 2
     - not recorded
   * - M25
     - 67.4 mV
     - ss_bcs, 125 C, 3.0 V, code 6
     - 76.8 mV
   * - M17B
     - 68.6 mV
     - ff_wcs, 27 C, 0.3 V, code 2
     - 30.0 mV
   * - M18B
     - 69.2 mV
     - ff_wcs, 27 C, 0.3 V, code 2
     - not recorded
   * - M13
     - 90.4 mV
     - ff_bcs, 125 C, 0.3 V, code 2
     - -114.2 mV
   * - M61
     - 92.9 mV
     - ss_wcs, -40 C, 3.0 V, code 2
     - not drawn
   * - M62
     - 93.1 mV
     - ss_wcs, -40 C, 3.0 V, code 2
     - not drawn
   * - M16
     - 131.0 mV
     - ff_bcs, 125 C, 3.0 V, code 2
     - 24.1 mV
   * - M14
     - 174.4 mV
     - ff_wcs, 125 C, 3.0 V, code 2
     - -159.8 mV

M26 and M25 keep their least margin at code 6, the code above the one that
``clinch trim`` chose at ss_bcs and 125 C. Every other marked device keeps
more than 450 mV. M28 and M29 are drawn at 4 um, 19 % under the width of
gm/ID 11, because at that width (five 1 um units) M13 keeps only 48.4 mV at
ff_bcs, 125 C, 0.3 V and code 2. VBP then rises, and M25 runs with less VSG,
which M11 and M13 share.

The floating source M21 must carry its share of the mirror branch, the current
of the cascode M14, at every code the trim can choose, because the mirror half
stops passing signal above a few hundred kHz once it is cut off. The design
file gives it a least share of 0.3, and ``make check-regions`` also reads the
current of M21 and M14 at trim codes 0 to 7 at each of the same 63 points (504
operating points). One power-up at code 4 seeds each point, the other codes
are reached from it one code at a time, and a point whose steps fail is solved
again at each code from a power-up of its own. The shares before and after M22
was taken out are given in the table below at ss_wcs, 125 C and 3.0 V, where
the branch carried the least current before the replica of the NMOS tail was
added. The figures before come from an operating point of the netlist of
revision a0c4b71, which still held M22, and the figures after from the
operating points of ``make check-regions`` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Code
     - M21 before
     - M22 before
     - M21 after
     - M14 after
   * - 4
     - 0.80 uA (0.12)
     - 5.95 uA (0.88)
     - 11.28 uA (1.00)
     - 11.28 uA
   * - 7
     - 0.00 uA (0.00)
     - 6.75 uA (1.00)
     - 11.29 uA (1.00)
     - 11.28 uA

The run of ``make check-regions`` on this revision gives M21 a least share of
1.000 over the 504 operating points (9.08 of 9.08 uA at tt, -40 C, 0.3 V and
code 4, the first of them), against the bar of 0.3. The branch carries its
least current in that run at ff_wcs, -40 C and 1.65 V (7.89 uA in M14 at every
code). tests/test_regions.py holds the share that the check reads against the
drain currents of a hand-written deck.

6 Performance on the schematic
==============================

Each binding row was measured on the schematic netlist by ``signoff sim
signoff/r2r_opamp.toml BENCH --schematic`` for every bench on this revision,
at the 21 points (the seven corners, each at -40, 27 and 125 C), with the
zero-pair form at 0.89 pF. The loop and supply rows run once at each of the
three common modes, 63 points each, the offset row is taken from 40
fixed-seed mismatch samples at tt at each of its three common modes, and the
mismatch rows of the loop from 40 samples at each of their four points. The
row phase_margin_cm runs the loop bench at code 4 through the transitions of
both switches, at 0.05 V steps from 0.90 to 1.30 V and from 2.15 to 2.60 V
and at 2.41 V (420 points). The worst value of each row and the point that
gave it are given in the table below. Section 8 gives the same rows on the extracted netlist, which is the
sign-off.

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
     - 103.1 dB
     - ff_bcs, 125 C, 0.3 V
     - loopgain
   * - Unity-gain bandwidth
     - min 4 MHz
     - 4.93 MHz
     - ss_wcs, 125 C, 3.0 V
     - loopgain
   * - Phase margin
     - min 55 deg
     - 64.0 deg
     - ff_bcs, 125 C, 1.65 V
     - loopgain
   * - Phase margin through the transitions
     - min 55 deg
     - 60.4 deg
     - ff_bcs, 125 C, 2.45 V
     - loopgain
   * - Supply current
     - max 150 uA
     - 116.6 uA
     - ss_bcs, 125 C, 3.0 V
     - supply
   * - Output swing
     - min 2.9 V
     - 3.21 V
     - ss_bcs, 125 C
     - swing
   * - PSRR from VDD
     - min 60 dB
     - 79.1 dB
     - ff_wcs, 125 C
     - psrr
   * - PSRR from VSS
     - min 60 dB
     - 79.4 dB
     - ff_wcs, 125 C
     - psrr
   * - Offset, mean +/- 3 sigma
     - +/- 6 mV
     - 5.46 mV
     - tt, 0.3 V
     - offset
   * - Start-up settling
     - max 50 us
     - 10.0 us
     - ss_wcs, -40 C
     - startup
   * - Ring after follower steps
     - max 1 mV
     - 0.001 mV
     - tt, 125 C
     - slew
   * - Settling after a 0.1 V step
     - max 500 ns
     - 104.1 ns
     - fs, 125 C
     - slew
   * - Ring after a burst on OUT
     - max 1 mV
     - 0 mV
     - tt, -40 C
     - kick
   * - Ring of the inverting stage
     - max 1 mV
     - 0.272 mV
     - ff_wcs, -40 C
     - invstep
   * - UGBW over mismatch
     - min 4 MHz
     - 4.71 MHz
     - ss_wcs, 125 C, 3.0 V sample 18
     - loopgain
   * - Phase margin over mismatch
     - min 55 deg
     - 63.6 deg
     - ff_bcs, 125 C, 3.0 V sample 1
     - loopgain

Both mismatch rows hold at every one of their 160 samples. With the NMOS
floating source M22 of revision a0c4b71 in the mirror branch, 8 samples fell
under 4 MHz, the least at 1.70 MHz (ss_wcs, 125 C, 3.0 V, sample 34), where
mismatch cut M21 off (section 5 and finding B6 of the design review). The
supply current rose from 101.8 uA with the quiescent current of 15 uA to
116.6 uA (finding A1).

The worst figures of the loop and supply rows at each common mode of the same
runs are given in the table below, and those of the loop bench over the two
transition grids of phase_margin_cm, where the supply bench does not run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Common mode
     - DC gain
     - UGBW
     - Phase margin
     - Supply current
   * - 0.3 V
     - 103.1 dB (ff_bcs, 125 C)
     - 5.13 MHz (ss_wcs, 125 C)
     - 65.3 deg (ff_bcs, 125 C)
     - 112.8 uA (ss_bcs, 125 C)
   * - 1.65 V
     - 117.0 dB (ff_bcs, 125 C)
     - 4.94 MHz (ss_wcs, 125 C)
     - 64.0 deg (ff_bcs, 125 C)
     - 103.4 uA (ss_bcs, 125 C)
   * - 3.0 V
     - 105.4 dB (ff_bcs, 125 C)
     - 4.93 MHz (ss_wcs, 125 C)
     - 64.3 deg (ff_bcs, 125 C)
     - 116.6 uA (ss_bcs, 125 C)
   * - 0.90 to 1.30 V
     - 113.4 dB (ss_bcs, 125 C, 0.9 V)
     - 4.96 MHz (ss_wcs, 125 C, 1.3 V)
     - 61.0 deg (ff_bcs, 125 C, 1.05 V)
     - not run
   * - 2.15 to 2.60 V
     - 115.0 dB (ff_bcs, 125 C, 2.6 V)
     - 4.96 MHz (ss_wcs, 125 C, 2.15 V)
     - 60.4 deg (ff_bcs, 125 C, 2.45 V)
     - not run

Every bench runs at trim code 4. The loop model of ``make compensate`` on
this revision runs each point at code 4 and also at the code that clinch trim
chose and the codes beside it. At code 4 it gave 63.0 deg for the zero-pair
form at the worst point of the phase margin above (ff_bcs, 125 C, 1.65 V)
and 4.96 MHz at the worst point of the UGBW (ss_wcs, 125 C, 3.0 V), so it
reads the phase margin 1.0 deg low and the UGBW 0.5 % high there. Its worst
UGBW over all codes is 4.93 MHz, at code 7 of ss_wcs, 125 C and 1.65 V. The
loop model runs at the three common modes only, so the transitions are held
by the loop bench alone. The offset sigma of the same runs is 1.74, 1.43 and
1.63 mV at 0.3, 1.65 and 3.0 V common mode.

7 Large-signal settling
=======================

Three benches check that the follower settles after large disturbances, each
at the 21 points. The follower and the inverting stage are powered up first,
and each later run starts from the operating point that the supply ramp
reached.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Stimulus
     - Figures
   * - slew
     - follower, CL 5 pF, input stepped from 1.65 V to 0.3, 3.0, 0.3, 3.0,
       1.65, 1.75 and 1.65 V, each held 5 us, 10 ns edges
     - sr_vus (lesser of the rising and falling slew between 0.5 and
       2.8 V), ring_mv (largest peak-to-peak of OUT over the last 2 us of
       a hold), settle_ns (from the 0.1 V step to the last time OUT lies
       1 mV from its level)
   * - kick
     - follower at 1.65 V, CL 5 pF, 2 mA at 45 MHz forced into OUT for
       0.5 us, then a 5 us hold
     - ring_mv over the last 2 us of the hold
   * - invstep
     - inverting stage of gain -1, 200 kOhm and 2 pF in each arm, input
       common mode 1.65 V, CL 5 pF, OUT stepped to 0.3, 3.0, 1.65, 3.0, 0.3
       and 1.65 V, each held 5 us
     - ring_mv over the last 2 us of every hold

Each run starts from the operating point that the nodesets lead to, or from
a power-up where that is not the normal state. Its time step is held to
5 ns, so that a limit cycle near 45 MHz is followed. A run that starts
outside the normal state of the follower, or stops before the window of its
ring, prints no figure. A kick run that still draws more than 1 mA from the supply 3 us
after the burst is held in a limit cycle, and is stopped 0.1 us into the
window of its ring, whose peak-to-peak is then read over that part. Such a
ring can only be smaller than the ring over the whole window. The worst
figures on the schematic of the runs of section 6 are given in the table
below, and section 8 gives them on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - Slew
     - Ring
     - Settling
   * - slew
     - 3.26 V/us (ff_wcs, -40 C)
     - 0.001 mV (tt, 125 C)
     - 104.1 ns (fs, 125 C)
   * - kick
     - not measured
     - 0 mV (tt, -40 C)
     - not measured
   * - invstep
     - not measured
     - 0.272 mV (ff_wcs, -40 C)
     - not measured

The two forms are compared in the table below. The zero-pair figures are
those on the schematic of section 6. The single-zero figures of the loop
are those of the loop model of ``make compensate`` on this revision, whose
probe at the worst UGBW point reads 7.663 MHz and 80.9 deg (section 4), and
its ring is the largest of the kick screen of ``make compensate``, which ran
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 24 26

   * - Form
     - Cc
     - Worst UGBW
     - Worst PM
     - Worst ring after the burst
   * - zero_pair (signed off)
     - 0.89 pF
     - 4.93 MHz (ss_wcs, 125 C, 3.0 V)
     - 64.0 deg (ff_bcs, 125 C, 1.65 V)
     - 0 mV (tt, -40 C)
   * - single_zero
     - 1.19 pF
     - 7.58 MHz (ss_wcs, 125 C, 1.65 V, code 7)
     - 63.2 deg (ff_bcs, 125 C, 1.65 V)
     - 2062 mV (tt, 27 C), the one point of the screen that ran

On the extracted netlist the single-zero form settles after the burst at all
21 points (0 mV, the unscreened_form fault of the sign-off run of this
revision), so the limit cycle that decided the form is seen on the schematic
only. The zero-pair form stays signed off, because it settles on both.

8 Layout and extraction
=======================

The nine group cells are placed and wired into the cell r2r_opamp by
layout/r2r_opamp.py (doc/layout.rst, sections 9 and 10). The floor plan below
is drawn from the GDS in the kit's layer colours by ``make views`` with the
klayout Python module (doc/layout/r2r_opamp_floor.png, from
layout/view.py), with each group cell as a named frame over the block's own
wiring.

.. image:: layout/r2r_opamp_floor.png
   :width: 80 %

The block is 169.6 x 176.5 um (29934 um2), and it passes the kit's DRC deck,
LVS with sizes against its hierarchical schematic, and extraction with
resistance and capacitance in ``signoff run signoff/r2r_opamp.toml`` on this
revision. Magic extracts 2355 fF of wiring capacitance. The wiring
capacitance of the signal nets, each coupling counted on both of its nets, is
given in the table below, from ``make wiring`` on Magic's netlist of this
revision.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Wiring capacitance
   * - DN1
     - 148.4 fF
   * - DN2
     - 124.9 fF
   * - DP1
     - 211.6 fF
   * - DP2
     - 191.2 fF
   * - A
     - 77.7 fF
   * - B
     - 157.5 fF
   * - L1
     - 65.4 fF
   * - L2
     - 231.0 fF
   * - SN1
     - 54.0 fF
   * - SN2
     - 38.1 fF
   * - SP1
     - 45.7 fF
   * - SP2
     - 32.3 fF
   * - OUT
     - 39.5 fF
   * - INP
     - 114.5 fF
   * - INN
     - 138.9 fF

The fold nodes of a side differ by 17 % (DN1 against DN2) and 10 % (DP1
against DP2), because DN1 and DP1 also run to the compensation capacitors.
B carries 80 fF more than A, because the NMOS cascodes M15 and M16 stay on
1 um fingers.

The benches run on the project's lumped netlist of that extraction, which
reads the phase margin 1.4 to 2.0 deg lower than Magic's netlist at the
worst points of the loop rows (doc/layout.rst, section 10). The worst figure of every binding row on the
schematic (section 6) and on the extracted netlist, from ``signoff run
signoff/r2r_opamp.toml`` on this revision, are given in the table below with
their points. Every binding row is met after extraction, and the phase
margin keeps at least 55.39 deg (ff_bcs, 125 C, 2.45 V) at all 420 points of
phase_margin_cm through the switch transitions, where the UGBW rises to
7.77 MHz against 7.24 MHz at 1.65 V.

.. list-table::
   :header-rows: 1
   :widths: 24 14 31 31

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - DC gain
     - min 80 dB
     - 103.1 dB (ff_bcs, 125 C, 0.3 V)
     - 103.1 dB (ff_bcs, 125 C, 0.3 V)
   * - Unity-gain bandwidth
     - min 4 MHz
     - 4.93 MHz (ss_wcs, 125 C, 3.0 V)
     - 4.86 MHz (ss_wcs, 125 C, 3.0 V)
   * - Phase margin
     - min 55 deg
     - 64.0 deg (ff_bcs, 125 C, 1.65 V)
     - 58.8 deg (ff_bcs, 125 C, 1.65 V)
   * - Phase margin through the transitions
     - min 55 deg
     - 60.4 deg (ff_bcs, 125 C, 2.45 V)
     - 55.4 deg (ff_bcs, 125 C, 2.45 V)
   * - Supply current
     - max 150 uA
     - 116.6 uA (ss_bcs, 125 C, 3.0 V)
     - 116.6 uA (ss_bcs, 125 C, 3.0 V)
   * - Output swing
     - min 2.9 V
     - 3.21 V (ss_bcs, 125 C)
     - 3.21 V (ss_bcs, 125 C)
   * - PSRR from VDD
     - min 60 dB
     - 79.1 dB (ff_wcs, 125 C)
     - 78.8 dB (ff_wcs, 125 C)
   * - PSRR from VSS
     - min 60 dB
     - 79.4 dB (ff_wcs, 125 C)
     - 79.5 dB (ff_wcs, 125 C)
   * - Offset, mean +/- 3 sigma
     - +/- 6 mV
     - 5.46 mV (tt, 0.3 V)
     - 5.46 mV (tt, 0.3 V)
   * - Start-up settling
     - max 50 us
     - 10.0 us (ss_wcs, -40 C)
     - 10.3 us (ss_wcs, -40 C)
   * - Ring after follower steps
     - max 1 mV
     - 0.001 mV (tt, 125 C)
     - 0.0001 mV (ss_wcs, 125 C)
   * - Settling after a 0.1 V step
     - max 500 ns
     - 104.1 ns (fs, 125 C)
     - 122.4 ns (ff_wcs, 125 C)
   * - Ring after a burst on OUT
     - max 1 mV
     - 0 mV (tt, -40 C)
     - 0 mV (tt, -40 C)
   * - Ring of the inverting stage
     - max 1 mV
     - 0.272 mV (ff_wcs, -40 C)
     - 0.410 mV (ff_wcs, -40 C)
   * - UGBW over mismatch
     - min 4 MHz
     - 4.71 MHz (ss_wcs, 125 C, 3.0 V, sample 18)
     - 4.64 MHz (ss_wcs, 125 C, 3.0 V, sample 18)
   * - Phase margin over mismatch
     - min 55 deg
     - 63.6 deg (ff_bcs, 125 C, 3.0 V, sample 1)
     - 58.6 deg (ff_bcs, 125 C, 0.3 V, sample 17)
   * - Slew rate (stretch)
     - min 3 V/us
     - 3.26 V/us (ff_wcs, -40 C)
     - 3.08 V/us (ff_wcs, -40 C)
   * - Area (stretch)
     - max 30000 um2
     - not drawn
     - 29934 um2

The extraction costs 5.2 deg of phase margin at the worst point at the three
common modes, 5.0 deg through the transitions, and 1.6 % of UGBW. The
settling after the 0.1 V step and the ring of the inverting stage grow, and
stay well within their limits.

9 Trim
======

The trim code is chosen once for each point, from operating points of the
follower at 1.65 V. ``make trim`` (``clinch trim``) runs the operating point
at code 4 at the 21 points and predicts the quiescent current of M25 and M26
at every code from it and from the tables. A code adds its value, in units of
a quarter of the current of the T2 switch, to the VBP stack, which M28 copies
into the VBN stack. The VGS of each stack device is looked up at its new
current, with its VSB raised by the VGS of the stack device below it, and the
change of the stack's VGS moves the VGS of the output device. The control
device (M19, M20), whose source is the output gate, sees its VSB move with it
and takes back part of the change. The code whose predicted mean of the two
output currents lies nearest the target is named, and of two equally near
the higher one, which gives the output stage more gm.

The prediction runs about 0.6 % a code high above code 4, so where two codes
straddle the target nearly equally it can name the farther one. The trim
therefore simulates the named code and its neighbour toward the target, and
keeps the code whose simulated current lies nearer the target (finding Q4 of
the design review). The sign-off benches trim and trimloop choose the code in
the same way, from the operating points at 1.65 V of the netlist under
sign-off.

The target is 41.5 uA. It is the least current, on a 0.5 uA grid, at which
every point names a code above 4, so that the code below the chosen one,
at which the rows at the trim are also held, is never below code 4. Under
code 4 the output pair carries too little current for the loop. The loop
bench at ff_bcs, 125 C and 1.65 V on the extracted netlist of this revision,
run outside sign-off at that point only, gave 45.2, 51.2 and 54.8 deg at
codes 0, 1 and 2, under the row's 55 deg, and 57.2 and 58.8 deg at codes 3
and 4. At code 4 the current spreads from 24.09 uA (ss_wcs, -40 C) to 37.49 uA
(ff_bcs, 125 C), and code 4 is the code at which Cc is sized and every
binding row runs. The sinks add 0.5, 1 and 2 uA to the 2 uA base sink, and
one code moves the current by 20.65 to 21.94 % about code 4. Codes 5 to 7
then reach the band at every point. The point with the least current at code
7, ss_wcs at -40 C, reaches 39.05 uA (-5.90 %).

Cc is sized over code 4 and over the chosen code and the codes one above and
one below it at each of the 63 points of the phase-margin row (216 models).
The phase margin rises with the code, so code 4 sets Cc, at 0.890 pF. The
loop model's worst UGBW lies at code 7 at ss_wcs, 125 C, 1.65 V (4.93 MHz).

The choice at each point is given in the table below, from ``make trim`` on
this revision. The prediction lies 0.39 to 2.49 % above the current
simulated at the code it names, within the 5 % that ``make trim`` holds it
to. At tt and 27 C it lies -6.04 % (code 0) to +2.07 % (code 7) from the
simulated current at every code, within 8 %. The simulated neighbour moved
the code at one point, ss_bcs at -40 C, from 5 (37.93 uA, -8.60 %) to 6
(44.48 uA, +7.17 %).

.. include:: trim/choice.rst

``make check-trim`` simulates all eight codes at every point and compares
the chosen code with the code whose current lies nearest the target. The
chosen code was the best one at all 21 points in the run of this revision.
The quiescent current against the code is drawn below from that run, with
the chosen code circled and the band shaded.

.. image:: trim/quiescent.png
   :width: 100 %

The figures of the rows at the trim are given in the table below, from
``signoff run signoff/r2r_opamp.toml`` on this revision, each at the worst of
the chosen code and the codes beside it, against the same rows at code 4.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Row
     - At code 4
     - At the trim
     - Point and code of the figure at the trim
   * - DC gain
     - 103.07 dB
     - 100.78 dB
     - ss_bcs, 125 C, 0.3 V, code 6 (chosen 5)
   * - UGBW
     - 4.855 MHz
     - 4.832 MHz
     - ss_wcs, 125 C, 3.0 V, code 7 (chosen 6)
   * - Phase margin
     - 58.84 deg
     - 58.84 deg
     - ff_bcs, 125 C, 1.65 V, code 4 (chosen 5)
   * - Supply current
     - 116.6 uA
     - 134.0 uA
     - ff_bcs, 125 C, 3.0 V, code 6 (chosen 5)

All four rows at the trim hold at every one of their 177 runs (63 points,
at three codes each except where the chosen code is 7). The phase margin at
the trim is never below that at code 4, because no point runs under code 4.
The higher current lowers the gain of the output stage and costs up to
2.3 dB of DC gain and 17.5 uA of supply current.

The replica of the NMOS tail (section 1) holds the current of the class-AB
control pair over the common mode, so one code holds the band at all three
common modes. In the trim bench of the same run, the current at 0.3 V is
0.932 to 0.957 times that at 1.65 V, and at 3.0 V 0.980 to 1.025 times. The
error to the target lies within -6.1 and +8.7 % at 1.65 V, -12.2 and +3.6 %
at 0.3 V, and -6.8 and +8.0 % at 3.0 V, so the stretch row trimmed_quiescent
is met at all 63 points, worst at ff_bcs, -40 C, 0.3 V (-12.17 %). The
revision before the replica (9294339) missed it at 40 of 63 points, from
-26.5 % at 0.3 V to +45.2 % at 3.0 V (section 14 of the design review). The
current at 0.3, 1.65 and 3.0 V at each corner at -40 and 125 C is given in
the table below, against the target of 41.5 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Point
     - Code
     - 0.3 V
     - 1.65 V
     - 3.0 V
     - Error range
   * - tt, -40 C
     - 6
     - 36.76 uA
     - 39.16 uA
     - 39.80 uA
     - -11.4 to -4.1 %
   * - tt, 125 C
     - 5
     - 37.49 uA
     - 39.24 uA
     - 38.68 uA
     - -9.7 to -5.4 %
   * - ss_wcs, -40 C
     - 7
     - 36.79 uA
     - 39.05 uA
     - 39.61 uA
     - -11.4 to -4.5 %
   * - ss_wcs, 125 C
     - 6
     - 38.83 uA
     - 40.58 uA
     - 39.93 uA
     - -6.4 to -2.2 %
   * - ff_bcs, -40 C
     - 5
     - 36.45 uA
     - 38.96 uA
     - 39.67 uA
     - -12.2 to -4.4 %
   * - ff_bcs, 125 C
     - 5
     - 42.97 uA
     - 45.09 uA
     - 44.42 uA
     - +3.6 to +8.7 %
   * - ss_bcs, -40 C
     - 6
     - 42.05 uA
     - 44.48 uA
     - 44.83 uA
     - +1.3 to +8.0 %
   * - ss_bcs, 125 C
     - 5
     - 42.72 uA
     - 44.63 uA
     - 43.74 uA
     - +3.0 to +7.5 %
   * - ff_wcs, -40 C
     - 7
     - 37.65 uA
     - 40.40 uA
     - 41.40 uA
     - -9.3 to -0.2 %
   * - ff_wcs, 125 C
     - 6
     - 39.22 uA
     - 41.20 uA
     - 40.77 uA
     - -5.5 to -0.7 %
   * - sf, -40 C
     - 6
     - 36.86 uA
     - 39.21 uA
     - 39.81 uA
     - -11.2 to -4.1 %
   * - sf, 125 C
     - 5
     - 37.52 uA
     - 39.26 uA
     - 38.67 uA
     - -9.6 to -5.4 %
   * - fs, -40 C
     - 6
     - 36.63 uA
     - 39.07 uA
     - 39.77 uA
     - -11.7 to -4.2 %
   * - fs, 125 C
     - 5
     - 37.43 uA
     - 39.20 uA
     - 38.66 uA
     - -9.8 to -5.5 %

10 Noise
========

The input-referred noise is set by the first stage. The drain noise currents
of the input pairs M1 to M4, the summing sources M11 and M12, the summing
mirror M17 and M18 and the replica's outputs M61 and M62 reach the output
current with unit weight, and are referred to the input by the
transconductance of both pairs, gm_n + gm_p (72.9 uS at tt and 27 C). The cascodes M13 to M16 and the floating source
M21 add almost nothing, because the fold node at their source has a high
impedance. The tails and the current switches split their noise alike
between the two devices of a pair, and the summing mirror cancels that
common-mode current, as it does the noise of VBP0 on M11 and M12 and the
noise of the replica M57 to M60, which M61 and M62 copy alike.

``clinch noise`` predicts the density from the sizing and the tables. Each
device is looked up at the gm/ID of its predicted operating point, and a
stacked device (M11, M12, M17, M18) is taken as one device of its whole
length. M61 and M62 are sized at 3.0 V, where their diode M60 carries the
copies of the tail and of the switch mirror, so they are looked up at the
share of the tail's copy M57 in M60, the current they carry at the bench's
1.65 V. The PSP model gives the thermal current density and the flicker
current density at 1 Hz, and the flicker density is carried to other
frequencies with the exponent of the kit's model card (1.0 for the NMOS,
1.152 for the PMOS).

The noise bench runs the unity follower at 1.65 V with CL 5 pF and trim
code 4, and gives the density at 100 kHz for the stretch row input_noise
(at most 40 nV/rtHz). At tt and 27 C it is 43.28 nV/rtHz on the extracted
netlist, in the sign-off run of this revision (``signoff run
signoff/r2r_opamp.toml``), and 43.28 nV/rtHz on the schematic, in ``make
check-noise`` on this revision. Over the 21 points of the row in that
sign-off run it lies between 34.76 nV/rtHz (ff_bcs, -40 C) and
54.58 nV/rtHz (ss_wcs, 125 C), and the row misses at 14 points, at every
point at 27 C and at 125 C. Thermal noise gives 89 % of the predicted noise
power at 100 kHz, and alone comes to 40.8 nV/rtHz at tt and 27 C, so the
row can be met at 27 C and 125 C only with less gm in the summing sources
and mirror, or more in the input pairs. Three such changes were tried on
revision f3819a7 (section 13 of the design review): a first stage on twice
the current met the row at its worst point (35.33 nV/rtHz) but doubled the
area and left no room in the supply current at the trim; the summing mirror
at gm/ID 6 lost its saturation margin at 0.3 V; and both pairs at gm/ID 24
still gave 41.21 nV/rtHz at ss_wcs and 125 C and could not be compensated.
The row stays listed in signoff/pending with its worst point.

The bench holds the common mode at 1.65 V. Copies of its deck at 0.3 and
3.0 V, run with ngspice on the extracted netlist of this revision outside
sign-off, gave 42.7 and 46.5 nV/rtHz at 100 kHz at tt and 27 C, and 53.0
and 58.1 nV/rtHz at ss_wcs and 125 C. The rise at 3.0 V comes from M61 and
M62, which carry the most current there (finding Q6 of the design review).

``make check-noise`` runs the bench at tt and 27 C on the schematic netlist
and holds the prediction to it within 20 % at 1, 10 and 100 kHz. Its run on
this revision gave the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - Prediction
     - Bench
     - Error
   * - 1 kHz
     - 161.07 nV/rtHz
     - 162.80 nV/rtHz
     - -1.06 %
   * - 10 kHz
     - 61.98 nV/rtHz
     - 62.14 nV/rtHz
     - -0.27 %
   * - 100 kHz
     - 43.22 nV/rtHz
     - 43.28 nV/rtHz
     - -0.15 %

The density of that run is drawn below from 10 Hz to 10 MHz with the
prediction (``make doc/noise/density.png``). Above 1 MHz, as the loop gain
falls towards the unity-gain frequency, the bench rises above the
prediction, which holds the first stage alone.

.. image:: noise/density.png
   :width: 80 %

The share of each device group in the predicted noise power at 100 kHz is
given in the table below, from ``clinch noise`` on this revision. The
summing sources and mirror carry five and up to six times the current of an
input device, and give most of the noise.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Devices
     - Share at 100 kHz
   * - NMOS input pair
     - M1, M2
     - 10.3 %
   * - PMOS input pair
     - M3, M4
     - 10.0 %
   * - Summing sources
     - M11, M12
     - 29.3 %
   * - Summing mirror
     - M17, M18
     - 38.7 %
   * - Replica returns
     - M61, M62
     - 11.8 %

11 Input-stage gm over the common mode
======================================

The stretch row gm_spread holds the transconductance of the input stage
within 15 % over the common-mode range: 100 (Gm_max - Gm_min) / Gm_min over
0 to 3.3 V. The bench gmcm (``clinch gmcm-bench``, which signoff runs as a
command at each of the 21 points of the row) copies the netlist under
sign-off with a 0 V source in series with the drain of each input device,
M1 to M4, and reads Gm as the small-signal current that the two pairs
deliver into the summing circuit for a differential input of 1 V,
i1 - i2 - i3 + i4 in the sense of each device's conduction current. A DC
servo on INN, through a pole at 1 uHz, holds OUT at mid-supply, and OUT
carries 1 F, so that it stands still at AC and Cc returns no current to the
fold nodes. The common mode runs from 0 to 3.3 V in 67 steps of 50 mV, each
point starting from the solution of the one before; a point that is not in
the normal state (OUT more than 50 mV from mid-supply, or both current
switches conducting) is powered up again at its common mode, and a point
that still is not fails the sweep.

Gm is read at 1 MHz and checked a decade lower. Below the first stage's pole,
near 3 kHz at tt, the output gates A and B move by thousands of volts for
each volt of input, the cascodes pass a part of that back to the drains of
the pairs, and the reading at 100 Hz lay 4 % under the .op's gm at 1.65 V
and 25 % under it at 3.3 V. From 100 kHz up the gates are held by Cc and
their own capacitance, and a point whose readings at 100 kHz and 1 MHz
differ by more than 0.5 % fails the sweep. None did.

The second computation, ``make check-gmcm``, runs the bench on the
schematic at tt and 27 C and holds it against half the sum of the gm of M1
to M4 from the follower's .op at 0.3, 1.65 and 3.0 V. Its run on
this revision gave:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Common mode
     - Bench
     - .op
     - Error
   * - 0.3 V
     - 74.900 uS
     - 74.943 uS
     - -0.06 %
   * - 1.65 V
     - 74.242 uS
     - 74.289 uS
     - -0.06 %
   * - 3.0 V
     - 75.049 uS
     - 75.032 uS
     - +0.02 %

The sign-off run of this revision (``signoff run signoff/r2r_opamp.toml``,
extracted netlist) meets the row at all 21 points. The table gives the
spread at each point, with the common modes of the least and the greatest
Gm. The worst is 14.39 % at ss_bcs, -40 C, between 81.51 uS at 2.50 V and
93.24 uS at 1.15 V. Over all points Gm lies between 62.81 uS (ss_wcs,
125 C) and 95.35 uS (ff_bcs, -40 C); each sweep took 12.5 to 17.5 s.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 11.64 % (2.55 / 1.05 V)
     - 8.58 % (1.30 / 1.00 V)
     - 8.62 % (1.40 / 1.00 V)
   * - ss_wcs
     - 11.56 % (2.50 / 1.05 V)
     - 9.01 % (1.30 / 1.05 V)
     - 9.00 % (1.45 / 1.05 V)
   * - ff_bcs
     - 11.32 % (2.60 / 1.00 V)
     - 8.42 % (1.25 / 1.00 V)
     - 8.31 % (1.40 / 1.00 V)
   * - ss_bcs
     - 14.39 % (2.50 / 1.15 V)
     - 10.45 % (2.60 / 1.10 V)
     - 10.01 % (2.70 / 1.15 V)
   * - ff_wcs
     - 9.72 % (1.15 / 0.95 V)
     - 8.70 % (1.20 / 0.95 V)
     - 8.90 % (1.30 / 0.90 V)
   * - sf
     - 13.62 % (2.60 / 1.05 V)
     - 10.02 % (2.65 / 1.05 V)
     - 9.50 % (2.80 / 1.05 V)
   * - fs
     - 9.42 % (2.55 / 1.00 V)
     - 8.14 % (1.25 / 1.00 V)
     - 8.10 % (1.35 / 1.00 V)

The greatest Gm lies just above the transition of M6, the switch that moves
the NMOS tail into the PMOS tail as the common mode falls (0.92 to 1.18 V
over the 21 points), at every point. Above M6's transition the PMOS pair
already runs on part of the switched current while the NMOS pair still conducts, and with
pairs at gm/ID 18 gm grows more slowly than the current, so the sum passes
through a bump. M5, the switch that moves the PMOS tail into the NMOS tail,
conducts from 2.21 to 2.45 V. At 27 and 125 C the least Gm lies between the
transitions, where both pairs run on their own tails; at -40 C (except at
ff_wcs) and at ss_bcs and sf it lies just above the transition of M5, where the NMOS pair
alone at (1 + k_n) times the tail gives less than both pairs did. The
ratio k_n is chosen from the tables at tt and 27 C.

``make doc/gmcm/gm.png`` draws Gm over the common mode at the seven
corners at 27 C on the extracted netlist, from ``clinch gmcm-bench --corner
CORNER --temp 27`` on this revision, with the transition of each
switch marked.

.. image:: gmcm/gm.png
   :width: 80 %

12 Open items
=============

The fault unscreened_form is not caught on the extracted netlist, because
the single-zero form settles there (section 7), and is listed in
signoff/pending. The fault control_nmos_unadjusted is not caught on this
revision, because the first pass of the control solve already gives M20 and
M19 gm within 5.2 % of each other, inside the 10 % of check-gm-match
(finding Q10 of the design review), and is listed too. The smallest devices
of the translinear loops (M29 at 2 um2 and M32 at 4 um2) have not been
enlarged further, because the trim takes up their mismatch at 1.65 V
(finding T4 of the design review), and the rows at the trim are not run with
mismatch.

The stretch row input_noise misses at 14 of its 21 points, worst at
ss_wcs and 125 C (section 10), and is listed in signoff/pending.
