.. ============================================================================
.. design_review.rst   findings of the plan's reviews and their cover
.. ============================================================================

=============
Design review
=============

1 First review
==============

The plan of the op amp and the biquad was reviewed once before any design
work, for ordinary operation, for limits and mode changes, and for budgets.
Every finding changed the plan. The table below gives each finding with its
failing case, its severity, the fix taken into the plan, and the test or run
that covers it. A cover marked as planned names a part that is not built yet,
and its row stays in signoff/pending until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - With one current switch, the NMOS tail above 2.2 V common mode draws
       16 uA from each fold node against a 9 uA top source, so the PMOS
       cascodes cut off and the class-AB control loses its bias.
     - high
     - Top and bottom summing sources are sized for the switched state, at
       least twice the tail current plus the branch current on each side.
     - tests/test_opamp.py sweeps the follower input from 0 to 3.3 V after a
       supply ramp at tt, ss_wcs and ff_bcs, and requires at least 2 uA in
       each of M13 to M16. The least currents seen were 5.57 uA (ff_bcs),
       6.14 uA (tt) and 7.31 uA (ss_wcs), all in M13. The supply bench runs
       at 0.3, 1.65 and 3.0 V (section 5 of the op amp datasheet).
   * - DR2
     - Below 1.1 V the NMOS pair is off and nothing replaces its tail, so the
       input gm halves and the summing mismatch referred to the input doubles.
     - medium
     - A second, mirror-image current switch moves the NMOS tail into the
       PMOS pair. The mirror ratio k is chosen from the tables.
     - tests/test_size.py holds k against the square law (3) and an
       exponential law (1), and one table ratio between the two. The design
       file gives k_n = 1.87 and k_p = 1.78. The gmcm bench is not built
       yet (a stretch row).
   * - DR3
     - The reference current rises 1.75 times at ss_bcs and 125 C, and the
       switches add the diverted tail at the common-mode ends, so the supply
       current passes 150 uA where no bench looks.
     - high
     - The typical total is held to 80 uA in the worst common-mode state, and
       the supply bench prints the current at 0.3, 1.65 and 3.0 V.
     - The supply bench prints the current at 0.3, 1.65 and 3.0 V common
       mode at each of the 21 points of every sign-off run.
   * - DR4
     - With the output pole taken as gm_out/CL, the model misses the cascode
       output pole, so the loop keeps 58 deg with Cc halved and the cc_halved
       fault is not caught.
     - high
     - The model carries the cascode output pole, the cascode-node pole, the
       summing mirror pole and the class-AB control path, and predicts the
       margin at Cc/2 before the fault is planted.
     - ``make check-compensation`` holds the loop model of both forms
       against a loop-gain probe at tt (UGBW -0.8 %, PM -1.3 deg for the
       single-zero form) and prints the margin at Cc/2, which the model puts
       at 36.7 deg at ff_bcs and 125 C. The fault cc_halved is planted and
       caught by the phase margin row (33.3 deg measured there).
   * - DR5
     - M19 and M20 sized at equal current and gm/ID land within a few percent
       in gm, so a reverted control NMOS passes the 10 % check.
     - high
     - The first-pass gm ratio is measured and recorded, and where it lies
       within 10 % the fault is listed as a miss. The first pass is not
       skewed.
     - ``make check-gm-match`` and the first-pass ratio that ``clinch size``
       records in the sizing file: 1.464 (M20 over M19) at tt, so the fault
       control_nmos_unadjusted is planted, and the solve ends at 1.014.
   * - DR6
     - An array in parallel with the integrating capacitors adds capacitance
       as the code rises, so f0 falls and both trim rows fail.
     - medium
     - A unit is switched in while its bit is low, C = C_fixed +
       (15 - code) C_lsb, with C_lsb at least C_fixed / 38.
     - tests/test_biquad.py holds the span of the chosen capacitors at codes
       0, 8 and 15 to at least 16 % each way (+30.87 % and -21.21 %). The
       rows trim_up and trim_down are planned with the sign-off trim bench.
   * - DR7
     - gm/ID is not monotonic in VGS below its peak (18.9 rising to 20.7 at
       125 C), so a request of 20 has two solutions, and a request of 22 has
       none at 125 C while np.interp still returns a value.
     - medium
     - Lookups use the falling side of the peak only, and a request above the
       peak fails with the device, corner and peak value.
     - tests/test_lut.py: a request just above the peak, one inside the
       double-valued band at 125 C, one valid at 27 C and out of range at
       125 C, and a point against ngspice .op.
   * - DR8
     - The CI time was planned on 8 cores and scaled by three for 2 cores,
       which gives 78 minutes, more than the 60 allowed.
     - medium
     - CI is planned at 2 cores, faults rebuild only what their patch
       touches, and .ci/run prints nproc and the time of each step.
     - .ci/run prints nproc, every step's time and the total.
   * - DR9
     - With no filter layout, sign-off judges the sc_biquad rows on the
       schematic only, which fails.
     - medium
     - The biquad benches hold the tool's switch and capacitor network
       around two instances of the laid-out op amp until the filter has its
       own layout.
     - Planned: ``signoff run signoff/sc_biquad.toml`` on the extracted op
       amp.

2 Second review
===============

A second reading of the plan and the specification raised the cases below.
Nothing was simulated for them. Both concern parts that are not built yet, so
each is carried as a rule of the part and named in the reason of its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - R2.1
     - The reference has a stable zero-current state. A 10 us supply ramp
       couples enough charge into the bias gates to start it without the
       start-up branch, so a weak start-up passes the bench and the block
       stays off on a slow supply.
     - The startup bench also runs a 10 ms ramp and a start from the forced
       zero-current state at a steady 3.3 V, at all 21 points, requires the
       reference current to reach its value, and prints the longest settling
       time.
     - Not built yet: row r2r_opamp:spec:startup.
   * - R2.2
     - The binding rows run at trim code 4, but at ss_bcs and 125 C the trim
       picks a lower code, which lowers the output gm and pole and can take
       the phase margin under 55 deg once the block is trimmed.
     - At each point, loopgain and swing run at code 4 and at the code that
       the trim chooses there, the worse figure is printed, and Cc is sized
       over both codes.
     - Not built yet: rows r2r_opamp:spec:phase_margin and
       sizer:trim:code_per_corner.

3 Findings on the landed tables
===============================

The cases below were found after the first landing, by direct .op runs of the
sized input devices at their predicted bias. Both were mended in the tables
and the lookups, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - Between VSB points the lookup blended the curves at fixed VGS, where
       the current moves exponentially with the threshold. M3 at VSB 1.0 V
       drew 0.85 uA against 2.0 uA predicted, and M1 drew 1.45 uA.
     - high
     - The requested gm/ID is found on each neighbouring slice of VSB and VDS
       first, and those points are joined by the cubic through the four
       nearest slices. The VSB axis reaches 3.0 V.
     - tests/test_tables.py: both types at gm/ID 18 and 10, VDS and VSB
       midway between table points, ID and gm within 3 % of a direct .op.
       tests/test_lut.py: the same at VSB midway between the small tables'
       points.
   * - T2
     - The tables were swept at 5 um fingers while sizing drew fingers up to
       10 um. A 9.2 um NMOS finger at L 0.8 um and gm/ID 10 drew 4.6 % less
       than predicted.
     - medium
     - The tables are swept at finger widths of 1, 2, 5 and 10 um, and sizing
       draws only those widths. The operating point is looked up at the drawn
       current density.
     - tests/test_tables.py at every swept finger width, from the smallest
       (1 um) to the largest (10 um). tests/test_size.py for the choice of
       finger and its limits.

4 Findings on the sized op amp
==============================

The cases below were found while the whole op amp was sized and simulated at
tt. The table gives the fix taken, or the open row where there is none.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Each current switch feeds the other pair's tail through a mirror of
       gain 1 + k, so the loop through M5, M9, M10, M6, M23 and M24 has a
       gain near 3.4. With both tails starved of their pairs it held itself,
       with the output at the rail and 151 uA of supply current. A plain .op
       at 3.0 V common mode landed there, while a supply ramp reached the
       follower state.
     - high
     - M6 takes its gate from its own reference VS3 (M54, M55), and the
       interlock M56 pulls VS3 low while M5 conducts, so the two switches
       never conduct together and the loop is broken.
     - tests/test_opamp.py, a plain .op and one seeded at the old latched
       state, at 3.0 and 0.3 V, each landing in the follower state.
   * - S2
     - A gate-sized device was looked up by blending the curves at fixed VGS
       between VSB slices, the fault of T1 in another lookup.
     - medium
     - The lookup finds the gm/ID whose VGS is asked, and interpolates at
       that gm/ID.
     - tests/test_tables.py, both types at VSB midway between table points,
       ID and gm within 3 % of a direct .op.
   * - S3
     - The mirror branch's floating source M21 and M22 copied the control
       pair, but the mirror gate L2 sits 35 mV below B, so M22 took the whole
       branch and M21 was off.
     - medium
     - M22 is sized at the VGS that VBN leaves above L2. Since B3 it carries
       a fifth of the mirror branch, so that it stays saturated at 3.0 V.
     - ``make check-sizing``, M21 and M22 within 10 % in ID.
   * - S4
     - The output current is set by the translinear loops, which move with
       the control solve, so a prediction at the 15 uA target missed by 15 %.
     - medium
     - M25 and M26 are predicted at the VGS of their loop, from the
       predicted VGS of the stack devices and of the solved control pair.
     - ``make check-sizing``, M25 and M26.
   * - S5
     - The offset sigma was 4.65 mV at 0.3 V common mode, against the 2 mV
       sigma that the offset row assumes, because the summing sources carry
       six times the current of an input device and were drawn at L 2 um.
     - high
     - M17 and M18 are drawn at L 5 um and gm/ID 8, M11 and M12 at L 3 um,
       and M3 and M4 at L 2 um. The longer mirror left 46.1 deg of phase
       margin with Cc at its 8 MHz provisional value (S8).
     - The offset bench, 40 samples at each of three common modes in every
       sign-off run, and the loopgain bench at the 21 points.
   * - S6
     - A device that shares a gate turns its width error into a current
       error, and the 10 % finger fit drew M11 and M12 5 % wide, so the
       mirror branch carried 0.8 uA more and M21 missed its current by 19 %.
     - medium
     - A device that shares a gate is drawn within 2 % of its width where a
       swept finger allows.
     - tests/test_size.py, the 2 % fit just inside and just past, in both
       orders, and ``make check-sizing``, M21.
   * - S7
     - The variant that the plan called the zero-pair form taps the mirror
       branch (DN2, DP2), where the mirror inverts the current fed back
       through Cc. No Cc makes it stable (-77.8 deg at its worst point in the
       model, -77.9 deg from the probe at tt). B1 below gives the cause in
       full and the forms that replaced it.
     - high
     - See B1.
     - See B1.
   * - S8
     - With the longer mirror, 60 deg at the worst point (ff_bcs, 125 C)
       needed 1.09 pF, which left 3.94 MHz at ss_wcs and 125 C, under the
       4 MHz row, in the loop model. The output gates A and B were loaded by
       the control pair M19 (40 um by 2 um) and its copy M21.
     - high
     - M19, M21 and the stack device M30 are drawn at L 1 um, which divides
       their area by four and keeps the translinear loop matched. Cc is then
       0.86 pF, with 60.1 deg and 5.09 MHz at the worst points in the model,
       and 60.9 deg and 5.12 MHz in the sign-off run.
     - The loopgain bench at the 21 points, and ``make check-sizing`` for the
       predicted currents of M19 to M26.


5 Findings of the third review
==============================

The third review read the landed op amp against the reproduction notes and
ran probes of its own at the corners and common-mode ends. The table gives
each finding with the fix taken on this revision and its cover. Figures of
the fixes are from ``make compensate``, ``make check-compensation`` and
``make check-regions`` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B1
     - The two compensation forms were built the wrong way round. The signed
       off taps DN1 and DP1 are folding nodes, into which M1 and M3 also
       drive, so signal passes forward through Cc and the loop carries the
       zero pair +/- sqrt(gmc gm2 / (Cc C1)). The variant on DN2 and DP2 is
       the mirror-branch tap of S7, and no single-zero form existed.
     - high
     - The zero-pair form taps DN1 and DP1. The single-zero form taps SN1
       and SP1, the nodes between the halves of the split summing sources
       M11 and M17 (M12 and M18 are split alike), which carry no input
       signal and cost no headroom. Each form takes its own Cc for 60 deg at
       the worst of 63 points, and the form with the most UGBW at its worst
       point among those that settle after a rail-to-rail step is signed
       off: the single-zero form at 1.20 pF. The mirror-branch tap is kept
       as a test of the model, which must read it unstable.
     - ``make check-compensation``: every form against the probe at tt, and
       the single-zero hand zeros g_tap / (Cc + Cx) against the zeros of
       the loop model within 10 %.
   * - B2
     - The trim moves the quiescent current, and at ff_bcs and 125 C only
       code 2 brings it into its band, where the phase margin that Cc was
       sized for at code 4 is not held.
     - high
     - Not fixed on this revision. The saturation margins are checked at
       code 2 as well as code 4, but Cc is still sized at code 4.
     - Open as sizer:trim:code_per_corner in signoff/pending.
   * - B3
     - The output cascodes M13 and M14 left saturation at ff_bcs and 125 C
       (VSD 0.173 V against VDSAT 0.199 V at 1.65 V), and the loop rows ran
       at mid-supply only.
     - medium
     - The summing sources sit at 0.25 V (vsd_top) and 0.30 V (vds_bottom),
       the cascodes and their bias replicas run at gm/ID 20 (PMOS) and 24
       (NMOS), the mirror M17, M18 at gm/ID 9, and the floating source M22
       carries a fifth of the mirror branch. Every marked device then keeps
       at least 50 mV over VDSAT at the 21 points, three common modes and
       codes 4 and 2. Split devices are sized with the current of their two
       halves, which is 12 % above that of the whole PMOS at L 3 um.
     - ``make check-regions``, and the loop rows at 0.3, 1.65 and 3.0 V.
   * - B4
     - supply.sp looped over the three common modes in one run and printed
       no figure for a point out of the normal state, so the row passed on
       the other two.
     - medium
     - loopgain.sp and supply.sp take the common mode from {vcm}, one point
       a run, so a run that cannot measure prints nothing and the row fails
       at that point.
     - The loop and supply rows at 63 points each in every sign-off run.


6 Review of the group layouts
=============================

Drawing the op amp group by group changed its netlist and the units of
several matched devices. This review read the hierarchy and the re-sized
devices against the floor plan of the layout, and ran ``make sizing
compensate``, the four own checks and ``signoff run`` on this revision. The
table gives each finding with the fix taken and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - A flat netlist gives the layout no cell to check on its own, and a
       hierarchy with internal nets would hide nets that the benches, the
       nodesets and the checks name at the top (SU1, X2, P1 and others).
     - high
     - The op amp is one instance of each of nine parts, and every net of a
       part is one of its ports. A device is read inside its part
       (@n.xdut.xPART.xDEVICE.nMODEL[quantity]).
     - Unit tests of the partition, the port order and the vector path;
       lvs of every part cell against its own subcircuit.
   * - L2
     - Matched devices came out on unequal units, which cannot be
       interdigitated: M13 and M14 at 102 and 103 fingers, M15 and M16 at
       79 and 78, the diode M9 on one 10 um finger against 1 um fingers of
       M10, and M23 on 10 um fingers against 2 um fingers of M24.
     - medium
     - M13 to M16 are sized in six units, so each pair rounds to one count.
       M9 takes the 1 um finger of M10, M23 and M24 the 5 um finger, M41
       and M42 the 5 um finger in two units, and M27, M38, M28 and M29 the
       1 um finger. A matched set in the design file may name its unit
       (fingers).
     - ``make check-sizing`` (worst ID M49 -6.98 %), the groups file's
       arrangement of every set.
   * - L3
     - With M28 and M29 in one-finger units of their own counts (5 each)
       the least saturation margin fell to 48.4 mV (M13, ff_bcs, 125 C,
       0.3 V, code 2), and with M27, M38, M28 and M29 back on their first
       fingers the worst UGBW of the loop model fell to 3.92 MHz (ss_wcs,
       125 C, 3.0 V). The worst UGBW at 3.0 V follows the stack current
       more closely than the first-order model of the loop explains.
     - medium
     - M28 and M29 stay at two units of 2 fingers of 1 um (M29 18.8 % under
       the width its gm/ID asks), which gives 6.65 MHz in the loop model and
       51.7 mV of least margin. The cause of the sensitivity was found
       later, with finding B6 (section 8).
     - ``make check-regions`` and the UGBW row at 63 points.
   * - L4
     - The reference pair M39, M40 has a ratio of 1 to 5, which has no
       common centroid in one or two rows of one-finger units.
     - low
     - The pair is interdigitated (BBABBB), and the groups file says so.
     - The arrangement entry of the groups file.


7 Review of the large-signal behaviour
======================================

The single-zero form was signed off on its small-signal margins, and a
follower step probe at the 21 points then found a limit cycle after a step
into mid-supply (finding B5 of the plan's review). This review ran the kick,
slew and inverting step benches of the sign-off on both forms, held the
single-zero form in its limit cycle at tt and 27 C to see what sustains it
(``make doc/review/limit_cycle.png``), and tried variants of the tap. The
table gives the finding with the fix taken and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B5
     - After a 2 mA burst at 45 MHz forced on OUT, the single-zero follower
       keeps oscillating near 45 MHz, 1.0 to 2.3 V peak to peak, at all 21
       points on the sizing of revision a0c4b71 and at 20 of them on this
       revision, while every small-signal row holds. On the earlier sizing
       the slew bench showed the same cycle after the 3.0 to 1.65 V step at
       tt -40 C and at ff_wcs at all three temperatures.
     - high
     - The zero-pair form, which settles at every point, is signed off, and
       ``clinch compensate`` chooses a form only after the kick bench has
       settled it at fourteen points. The single-zero form stays a variant.
     - The rows step_ring, step_settle, kick_ring and invert_ring at 21
       points in every sign-off run, the screen of ``make compensate``, and
       the fault unscreened_form, which takes the form with the most UGBW
       unscreened and is caught by kick_ring.

7.1 What holds the limit cycle
------------------------------

The figure below shows OUT and the two taps of the single-zero follower
through two periods of the cycle, about 3 us after a burst at tt and 27 C, drawn
by ``make doc/review/limit_cycle.png`` on this revision. The figures of this
section were printed by the same run, over the last whole period.

.. image:: review/limit_cycle.png

In the cycle the drain-side halves of the split sources, M11B and M17B, are
cut off for 70 % and 65 % of each 22.2 ns period. With nothing to hold them,
the taps follow OUT (SN1 from 1.76 to 3.46 V, SP1 from -0.26 to 1.47 V, OUT
from 0.91 to 2.80 V) and return current only near the peaks of OUT, where
SN1 has climbed back above DN1 (M11B up to 82.7 uA) or SP1 has fallen below
VSS (M17B up to 72.7 uA), past the clamp of the source-side half run in
reverse (M11A up to 74.1 uA). The first harmonic of the current that M13
returns into A lies 3.9 deg from OUT, and that which M15 draws from B
174.3 deg, where the current of Cc would lead OUT by a quarter period. The
loop through the output pair, Cc, the tap and the cascode has therefore lost
the phase lead that makes Cc compensate, and A and B swing together (0.98 to
2.73 V and 0.29 to 2.61 V), so that M25 and M26 take turns at 1.60 and
1.30 mA and the control pair M19 and M20 is cut off for 68 % and 49 % of
the period.

The zero-pair form returns the current of Cc through M13 and M15 alone, and
it settled from the same burst at every point of the kick bench. Three
variants that keep the split-source tap were run with the burst in the
review, each on the sizing of revision a0c4b71 at 1.23 pF: diode clamps of
10 um by 0.5 um from SN1 to VDD and from SP1 to VSS left the cycle at 1081
to 1260 mV at six points (tt at -40 and 27 C, ff_wcs 27 C, ss_wcs 125 C,
ff_bcs 125 C, fs -40 C), halves of 2.5 and 0.5 um in place of 1.5 and 1.5 um
left it at 1327 to 2126 mV at the same six points, and 2 kOhm in series with
each Cc raised it to 2203 to 2644 mV at tt 27 C, ff_wcs -40 C and ss_wcs
125 C. Two probes that return the current through one common-gate stage
settled: Cc on the node between the halves of M13 and of M15, each split in
two, at the same six points (3.51 MHz and 69.9 deg at ss_wcs, 125 C and
3.0 V), and half of each Cc moved to DN1 and DP1, at tt 27 C, ff_wcs -40 C
and ss_wcs 125 C. Both
carry input signal at the tap, so neither is a single-zero form, and the
zero-pair form, which is built, laid out and checked, is signed off.


8 Review of the floating source of the mirror branch
====================================================

The plan's review traced a cliff in the worst UGBW to the floating source of
the mirror branch (finding B6). This review read the currents of M21 and M22
at trim codes 0 to 7 at ss_wcs and 125 C, tt and 27 C, and ff_bcs and 125 C,
each at the three common modes, on the netlist of revision a0c4b71, ran the
mismatch rows of the loop on that netlist and again without M22, and drew
M28 and M29 at the width of their gm/ID. The table gives the finding with the
fix taken and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B6
     - At ss_wcs, 125 C and 3.0 V the NMOS floating source M22 took 5.95 of
       the 6.75 uA of the mirror branch at code 4, and all of it at code 7,
       so that M21 was cut off and the mirror half stopped passing signal.
       Mismatch reached the same state at code 4: 8 of 160 samples fell
       under 4 MHz, the least at 1.70 MHz (ss_wcs, 125 C, 3.0 V, sample 34),
       in the sign-off run of revision a0c4b71.
     - high
     - M22 is taken out, and M21 carries the whole branch, sized for it
       (130 um, gm/ID 18). ``make check-regions`` holds the current of M21
       to at least 0.3 of that of M14 at codes 0 to 7, and
       ``make check-compensation`` also probes each stable form where the
       model puts its worst UGBW.
     - The rows ugbw_mismatch and phase_margin_mismatch, 40 samples at
       ss_wcs and ff_bcs, 125 C, 0.3 and 3.0 V, in every sign-off run; the
       share of M21 in ``make check-regions``; the probe at ss_wcs, 125 C,
       3.0 V in ``make check-compensation``.

M22 took the current that the gate drive VBN over the mirror gate L2 sets,
and M21 the rest of the branch. VBN rises with the trim code, as the stack
current runs from 2 to 5.5 uA, and L2 falls with the mirror current, which
falls with the branch current at 3.0 V, where the NMOS pair on its switched
tail takes most of the current of the top source. Both move the share of M22
the same way, and at ss_wcs and 125 C it ran from 0.02 (0.3 V, code 0) to
1.00 (3.0 V, code 7), at tt and 27 C from 0.01 to 1.00. A width of M22 scales
all of these alike, so no width keeps both devices at 30 % of the branch.
M22 passes no signal from L1, whose current it does not see, and M21 alone
is the common-gate path from L1 to L2. With M22 taken out, M21 carries 6.75
of 6.75 uA at ss_wcs, 125 C, 3.0 V at both codes 4 and 7, the worst UGBW of
the loop model for the zero-pair form rises from 4.55 to 4.95 MHz at
0.87 pF, and the model follows the probe there within 0.3 % (4.953 against
4.937 MHz). This also explains finding L3: the width of M29 moved VBN and
with it the share of M21. Drawn at its gm/ID width (five 1 um units), M29
no longer moves the UGBW (4.91 against 4.95 MHz in the model), but it lowers
the margin of M13 to 48.4 mV at ff_bcs, 125 C, 0.3 V and code 2, so M28 and
M29 stay at 4 um. In the sign-off run of this revision every one of the 160
samples of each mismatch row holds, the least UGBW at 4.72 MHz (ss_wcs,
125 C, 3.0 V, sample 29) and the least phase margin at 59.8 deg (ff_bcs,
125 C, 0.3 V, sample 31).


9 Review of the assembled op amp
================================

Placing and wiring the nine group cells into the whole op amp (issue 05)
gave the first extracted netlist of the block, and sign-off now runs every
bench on it. This review ran ``signoff run`` on the assembled layout of
revision 4dde11b with the floor plan of this revision, read the extracted
netlist net by net (``clinch wiring``), laid the extracted wiring capacitance
of each pair of nets over the schematic as capacitors to find which nets
cost the phase margin, measured the distance of every N+ area to a substrate
tie, and timed single bench runs on the extracted netlist. The table gives
each finding with the fix taken and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - A1
     - The phase margin fell from 60.8 deg on the schematic to 53.6 deg on
       the extracted netlist (ff_bcs, 125 C, 0.3 V), and 6 of the 63 points
       fell under the 55 deg row, all at 125 C in ff_bcs and ss_bcs. The
       wiring puts about 150 fF on each output gate (A 148 fF, B 153 fF),
       mostly inside r2r_summing (105 fF each): coupling to the fold nodes
       of the cascodes M13 and M15 (DN1 54 fF, DN2 22 fF), to their gate
       bias (VB2, VB3 about 20 fF) and to the supplies. The output pole of
       cascode compensation falls with the gate capacitance.
     - high
     - M13 and M14 are drawn on 5 um fingers in four units instead of 1 um
       fingers in six, which takes the wiring of A from 148 to 80 fF. The
       quiescent current of M25 and M26 rises from 15 to 22.5 uA, so that
       the output gm keeps the pole, and the loop model, which is the
       schematic's, is held to 63 deg instead of 60. Cc rises from 0.87 to
       0.91 pF. The attempts are recorded below.
     - The phase margin, UGBW and mismatch rows on the extracted netlist in
       every sign-off run; ``make wiring`` for the gate capacitance.
   * - A2
     - The NMOS section of r2r_summing is 49.9 um tall, and the middle of its
       rows lay 24.45 um from its ring, beyond the 20 um of the kit's rule
       LU.b. The kit's deck passed it, because it flags only a transistor
       that lies wholly beyond the reach of every tie.
     - medium
     - A ptap bar crosses a section from ring side to ring side in a gap
       between two rows wherever a unit would lie beyond 19 um of the ring;
       the worst N+ area of the block now lies 12.75 um from a tie.
     - The tie tests, and ``make check-rules``, which measures the distance
       of every part of every N+ area to its nearest tie on every built
       layout (12.75 um on the block, doc/layout.rst section 11).
   * - A3
     - Magic's extracted netlist holds one transistor for each finger (778
       against 275 instances of the schematic), every wire's resistance and
       about 7100 equations. A loop-gain run took 85 s against 2.3 s on the
       schematic, each operating point about 660 Newton iterations, and each
       AC sweep solves its operating point again from scratch. In the
       sign-off run of revision 27941ea (615 transistors) the first 144 of
       the specification's 530 runs took 14 min at 8 cores, before the
       faults, which simulate rows again.
     - high
     - The benches run on the project's own netlist of the block (``clinch
       lumped``, ``extracted`` in the sign-off configuration): the schematic's
       devices with the capacitance of Magic's extraction summed between each
       pair of nets, 2241 of its 2253 fF (12 fF to a poly piece of the rppd
       head that meets no device is left out). Sign-off matches it against
       the schematic and holds its capacitance to Magic's. It leaves out the
       wire resistance, and read the phase margin 1.8 deg lower than Magic's
       netlist at ff_bcs, 125 C, 3.0 V (59.8 against 61.6 deg) and the UGBW
       the same at ss_wcs, 125 C, 3.0 V (4.644 MHz in both). Every bench
       also starts from an operating point found from its nodesets, and
       powers up only where that is not the normal state, and the loop gain
       is swept once for each excitation.
     - The comparison at those points (doc/layout.rst), the sign-off's
       match and capacitance check of the netlist in every run, and the CI
       step times.
   * - A4
     - On the extracted netlist the power-up stalled once ("timestep too
       small" on a piece of DN1) at fs and -40 C in the swing bench, a run
       that the schematic passed.
     - medium
     - Every bench adds a shunt of 1 TOhm from each node to ground (option
       rshunt), which carries 1.6 pA at mid-supply and let the same run
       pass.
     - Every bench at every point in every sign-off run.

The attempts on finding A1 are listed below. The figures of the
design-space runs are those of the schematic with the extracted wiring of
revision 4dde11b laid over it as capacitors between the nets that each
coupling joins. That overlay gave 51.7 deg at ff_bcs, 125 C, 0.3 V against
53.6 deg of the extracted netlist, which is 2 deg pessimistic.

1. The port columns of A and B were given a free column on each side in
   r2r_summing, r2r_class_ab and r2r_output. The gate capacitance moved
   from 148 to 147 fF (A) and from 153 to 154 fF (B), so the coupling does
   not lie in the columns, and the change was dropped.
2. Cc alone: at 1.2 times Cc the overlay gave 58.4 deg but a worst UGBW of
   4.16 MHz (ss_wcs, 125 C, 3.0 V), which mismatch would take under the
   4 MHz row.
3. The output devices alone at 1.5 and 2.0 times their width (and
   quiescent current) gave 58.0 and 61.5 deg with the UGBW unchanged
   (4.83 and 4.81 MHz). A quiescent current of 30 uA with a 64 deg target
   stalled the power-up of ``make compensate`` at sf, 27 C, 0.3 V, and
   22.5 uA with a 66 deg target needed 1.06 pF and left 4.15 MHz in the
   model.
4. 22.5 uA with a 63 deg target (0.92 pF), with M13 to M16 still on 1 um
   fingers, kept 60.1 deg (ff_bcs, 125 C, 3.0 V) and 4.61 MHz (ss_wcs,
   125 C, 3.0 V) in a sign-off run of the loop bench at ff_bcs, ss_bcs and
   ss_wcs on its extracted netlist.
5. M13 to M16 on 5 um fingers in four units took the wiring of A to 81 fF and
   of B to 103 fF, and the same run kept 62.7 deg and 4.61 MHz, but the
   tables then ask for 120 um of M15 and M16, and M16 kept only 46.9 mV over
   VDSAT (ff_bcs, 125 C, 3.0 V, code 2). On 2 um fingers (104 um) the
   power-up of ``make compensate`` stalled on DN1 at fs, -40 C, 0.3 V, which
   a run at a finer or a coarser step passes; the own checks now run a
   stalled power-up again at both.
6. M13 and M14 alone on 5 um fingers were taken, with 22.5 uA and 63 deg
   (0.91 pF). The sign-off run of this revision gives its figures in the
   datasheet.

The higher quiescent current costs supply current. The budget of the first
review (section 1) held the output branch at 15 uA; it is 22.5 uA here,
which the supply row absorbs (see the datasheet). The trim target is chosen
from this current (section 10).

10 Review of the trim
=====================

The trim choice was built as the plan asks, from the operating point of the
follower at 1.65 V and code 4, and the choice was worked through the
prediction of the current at every code, the loop model at every code of
five points at 125 C and -40 C, and the sign-off benches trim and trimloop
at ff_bcs. The figures are those of ``make trim``, ``make check-trim`` and
``make compensate`` on this revision unless a run is named. The table gives
each finding with the fix taken and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - At code 4 the quiescent current runs from 24.75 uA (ss_wcs, -40 C) to
       38.42 uA (ff_bcs, 125 C) at 1.65 V, and 29.63 uA at tt and 27 C. With
       the target at the typical current, the fast hot points would choose
       code 3 and be held at code 2 as well, where the phase margin falls
       (finding B2). In the loop model the phase margin rises with the code
       at every point tried (63.0 deg at code 4 to 63.9 deg at code 7 at
       ff_bcs, 125 C, 3.0 V), while the UGBW barely moves (4.75 to
       4.74 MHz at ss_wcs, 125 C, 3.0 V).
     - high
     - The target is the least current on a 0.5 uA grid at which every point
       chooses a code above 4, 42.5 uA, so that no point runs under code 4,
       at which Cc is sized. Codes 5 to 7 are chosen. Cc is sized over
       code 4 and the chosen codes with their neighbours and stays at
       0.910 pF. The supply current rises at the trim, at most to
       137.0 uA at ff_bcs, 125 C, 3.0 V and code 6, against 116.8 uA at code 4 and the 150 uA row.
     - The rows at the trim at 63 points and three codes in every sign-off
       run, and check-trim.
   * - T2
     - The first prediction held the VSB of every stack device and the VGS
       of the control device fixed. It read -22 % at code 0 and +7.5 % at
       code 7 against the simulated current, and the error grew with the
       distance from code 4 at every point.
     - medium
     - The upper stack device's VSB rises with the VGS of the one below it,
       and the control device, whose source is the output gate, sees its VSB
       move with the output's VGS, found by a fixed-point iteration. The
       prediction now lies within -6.3 % (code 0) and +2.2 % (code 7) of
       the simulated current.
     - ``make trim`` holds the prediction to 5 % at the chosen code at every
       point and to 8 % at every code at tt and 27 C.
   * - T3
     - At the chosen code the current at 3.0 V is 1.31 to 1.45 times that at
       1.65 V and at 0.3 V 0.78 to 0.82 times (finding B8), so the code
       chosen at 1.65 V leaves the current outside the band at 40 of the 63
       points, all at the common-mode ends.
     - medium
     - Not fixed in this review. The control-pair current would have to be
       made independent of the switch state, which changes the summing
       circuit. The replica of the NMOS tail does so later (section 14, Q1),
       and the row is met.
     - The trim bench at 63 points in every sign-off run.
   * - T4
     - The smallest devices of the translinear loops (M32 at 0.5 um2, M29
       and M26 at 2 and 3 um2) set the mismatch spread of the quiescent
       current (finding B7, 13.1 % sigma at code 4 on an earlier sizing).
     - medium
     - Not enlarged. A part is trimmed from its own current, and 40
       mismatch samples of the trim bench at tt, 27 C and 1.65 V (``signoff
       sim signoff/r2r_opamp.toml trim --corner tt --samples 40`` on revision
       48f3289) chose codes 5 to 7 and left the current -8.8 to +5.0 % from
       the target (sigma 3.9 %), every sample in the band. The rows at the
       trim hold at the codes beside the chosen one, which covers the code
       that mismatch moves.
     - The rows at the trim at three codes; no mismatch row runs at the
       trim.
   * - T5
     - CI of revision 48f3289 on a clean clone took 1952 s at 8 cores
       (tables 218 s, layout with compensation 273 s, tests and sign-off
       1442 s, of which the faults took 883 s and the specification 341 s).
       Its CPU time gives at least 6411 s on 2 cores, against the 60 min of
       the plan. Before the trim, revision 8a7f58f took 1181 s and at least
       3578 s on 2 cores. The trim benches add about 180 s of sign-off at
       8 cores, the compensation models about three times as many operating
       points, and each fault that compensates again pays for them.
     - medium
     - Fixed (section 11). Make reruns only the stages below a patched file,
       the operating points print their saved vectors at once, and the
       power-ups are shared between the commands. A clean clone of c5b18c6
       took 1060 s at 8 cores, with a bound of 2584 s on 2 cores.
     - The step, check and fault times that .ci/run prints, and one run on
       two cores.

11 Review of the CI time
========================

The CI time of the assembled and trimmed op amp was reviewed against section
7 of the plan after a clean clone of da398e8 took 1709 s at 8 cores, with a
bound of 5768 s on 2 cores (finding DR8 again). The CPU time of every step,
own check and fault was read from its run, and the repeated and oversized
work was cut without a row, point, common mode, code, sample, fault or check
being dropped. The table gives each finding with the fix taken and its cover.
Figures of c5b18c6 are those of its clean-clone CI run at 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - A fault rebuilt the whole flow below the compensation. cc_halved,
       unscreened_form and narrowed_input_offset each ran the trim, the loop
       models of 216 points and codes with a power-up each, the kick screen,
       ten layouts and the extraction (about 1470 CPU s), and
       control_nmos_unadjusted ran the trim and the compensation again before
       check-gm-match, although the .op does not see Cc.
     - high
     - The compensation runs in three make stages: the models
       (build/r2r_opamp/compensate/models.json), the choice of form and Cc with
       the kick screen, and the writer of the netlists and the compensated
       sizing. Each part is drawn from its own slice of the compensated
       sizing, which is rewritten only when its text changes. check-sizing and
       check-gm-match depend on the sizing alone. cc_halved now rebuilds the
       writer, r2r_comp_caps, the assembled op amp and the extraction in
       12.6 CPU s, unscreened_form the choice and the same in 36 CPU s,
       control_nmos_unadjusted the sizing in 12 CPU s, and
       narrowed_input_offset, whose patch changes the sizer, the whole flow in
       477 CPU s.
     - The fault table that .ci/run prints names the stages that each fault
       rebuilt. Each fault is caught by the same check as before.
   * - C2
     - An operating point printed each device figure with a let and a print,
       which took 4.8 of the 5.3 s of a model run at four codes. The .op
       itself took 0.5 s.
     - medium
     - The device figures are saved, and printed whole after each .op under a
       line that names the code. One function (op.run_codes) runs the codes of
       a point for clinch trim, the models, check-trim and check-regions. A reset forgets the saved list, so the list
       follows each reset again. The figures are equal to the last printed
       digit at tt, 27 C, 1.65 V and codes 4 to 7, and at the eight codes of
       check-trim at tt and 27 C.
     - test_op.py (the block of each code, in both orders, and the saves
       after a reset), and check-trim and check-regions, whose figures equal
       those of the flow of da398e8.
   * - C3
     - The same power-up ran in clinch trim, the compensation models,
       check-trim and check-regions, whose netlists hold the same text, and the
       models powered up again at every code of a point.
     - medium
     - Power-ups are kept in build/cache, keyed by the deck and the content of
       the netlist. The models reach the codes of a point from one power-up at
       code 4 (63 power-ups in place of 216), as check-trim and check-regions
       did already, and clinch trim reaches the chosen code from its power-up
       at code 4. check-regions runs on the netlist of clinch trim, which
       differs from the compensated one only by the capacitors. The loop
       figures stay within 0.02 % at the chosen Cc and within 0.07 % at half
       of it (phase margin at ff_wcs, 125 C, 0.3 V and code 6, 74.641 against
       74.627 deg and 45.496 against 45.463 deg), and the current of clinch trim at
       the chosen code within 0.1 % (tt, 125 C, 39.879 against 39.915 uA),
       inside the tolerance of the .op.
     - test_op.py (a hit at another path, a miss at another netlist, point or
       code, a garbled file), and the figures of check-trim and check-regions.
   * - C4
     - The kick screen started a point on every core at once, so a form that
       rings ran eight transients of about 31 s where the first one decides.
     - low
     - The first point of a form runs alone, and the others share the cores
       once it has settled. The single-zero form now stops after tt, 27 C
       (2248 mV).
     - test_compensate.py (no point is started after the first fails, at one
       core and at three).

The steps of CI are compared with section 7 of the plan in the table below.
The bound on 2 cores of a step is the greater of its wall time and half its
CPU time at 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 18

   * - Step
     - da398e8 at 8 cores (wall, CPU)
     - c5b18c6 at 8 cores (wall, CPU)
     - Planned at 2 cores
     - Bound of c5b18c6 at 2 cores
   * - installs
     - 18 s, 17 s
     - 9 s, 8 s
     - 1 min
     - 9 s
   * - tables
     - 132 s, 982 s
     - 146 s, 1094 s
     - 8 min
     - 547 s
   * - sizing
     - 10 s, 10 s
     - 13 s, 13 s
     - 0.2 min
     - 13 s
   * - layout (trim, compensation, ten layouts)
     - 231 s, 1470 s
     - 198 s, 540 s
     - 10 min
     - 270 s
   * - test: unit tests, own checks and extraction
     - about 180 s wall
     - 132 s, 389 s
     - 8 min
     - 1745 s for the whole test step
   * - test: sign-off, 20 items and 10 faults
     - 277 s and 840 s wall
     - 248 s and 307 s wall, 3098 s CPU
     - 23 min
     -
   * - total
     - 1709 s
     - 1060 s
     - 50 min and 10 min for the filter
     - 2584 s (43 min)

What still takes more than 5 % of the bound is the sign-off of the op amp
(1549 s of it on 2 cores, of which the specification takes 248 s and the
faults 307 s of wall time at 8 cores), the tables (547 s) and the layout step
(270 s, mostly the compensation models, 181 CPU s, and the choice with its
kick screen, 202 CPU s). Of the faults, narrowed_input_offset rebuilds the
whole flow because its patch changes the sizer, and the rows of cc_halved
and unscreened_form take 108 s and 138 s of wall time to judge, which is
sign-off's own work on the phase-margin and kick rows.

12 Review of the filter plan
============================

Before the filter was built, its plan was reviewed by one reviewer who had
only the requirements and the plan. The reviewer built the planned network
around two copies of the signed-off op amp netlist at transistor level, with
switch sizes of its own, ran it in ngspice at tt, ss_wcs and ff_bcs, and
fitted the samples as the plan describes. Light loading of the op amp in the
filter was checked and is no fault (phase margin 65.8 deg at 5 pF and 70.6 deg
at 0.3 pF, ff_bcs and 125 C). The table gives each finding with its failing
case, the fix taken into the plan, and the test or run that covers it. The
runs named there are those of ``make filter-runs`` and ``clinch filter-step``
on the revision that built the filter, around two schematics of the op amp.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - At the default reltol the sampled output leaves an exact second-order
       recursion by 135 to 220 uV rms, and the response decays in about 11
       samples, so f0 moved by +0.04, +1.05 and +9.85 % as the fit window
       started 0, 10 and 20 periods after the step (tt, 27 C, code 8).
     - high
     - The step bench runs at reltol 1e-4 and steps once both op amps have
       left the rails. The fit starts at the third sample after the step,
       prints its rms residual and refuses one over 50 uV.
     - tests/test_fit.py: poles at Q 0.707, 0.4 and 5 with 20 uV rms of
       noise within 0.1 % (at the test's fixed seed), 150 uV refused, and
       windows 0 and 10 periods late within 0.5 % on synthetic samples and
       on the tt 27 C run (tests/cases/biquad_step_tt.txt, 10005.3 and
       9984.6 Hz). That run left a residual of 21.2 uV. The sign-off step
       and trim benches integrate by gear after a power-up of both op amps
       and left residuals of 2.6 to 5.6 uV at every corner and code of the
       sign-off run (section 6 of the filter's datasheet).
   * - F2
     - At ss_wcs, -40 C and code 8, with the complements of the code bits
       made by inverters inside the filter, a run stopped at 15 us with
       "timestep too small" on the complement of D3.
     - medium
     - The slow and cold case is run before the benches are frozen, with no
       ideal element in the filter.
     - The ss_wcs -40 C run at code 8, with the inverters inside the filter,
       completed (f0 +0.188 % and Q -0.088 % against the prediction, a
       residual of 17.2 uV; section 5 of the filter's datasheet). Around
       the extracted op amp, the sign-off step bench's deck run at ss_wcs
       and -40 C by make filter-runs completed too (f0 +0.089 %, Q
       -0.013 %, 3.5 uV). The stretch rows at ss_wcs and ff_bcs, 125 and
       -40 C, completed in the sign-off run of section 6 of the filter's
       datasheet.
   * - F3
     - The span rule C_lsb >= C_fixed / 38 came from the 1 / C estimate. On
       the exact mapping s = fs ln z, 38 fixed units with a 1-unit LSB span
       only -14.6 % down.
     - medium
     - The LSB is chosen from the z-domain solve at codes 0 and 15, with at
       least one point over 15 %.
     - tests/test_biquad.py: 38 fixed units with a 1-unit LSB fail the span
       (-14.66 %), the chosen set spans +30.87 % and -21.21 %, and the 1 / C
       estimate by hand for 32 fixed units and a 1-unit LSB lies within 2
       points of the exact span.
   * - F4
     - Rounded to whole units at 39 units, the damping and coupling
       capacitors (7.59 and 5.12 units needed) give 9.79 kHz and Q 0.745
       against 10 kHz and 0.707.
     - medium
     - The integrating capacitor at code 8, the coupling, damping and input
       capacitors and the LSB are chosen together, for f0 and Q within 1 %
       of the target and a span of at least 16 % each way.
     - tests/test_biquad.py: the case at 39 units, and the chosen set, 57
       units at code 8 with 4, 4, 14 and 11 units and a 2-unit LSB
       (-0.03 % in f0 and +0.69 % in Q).

The choice among the sets that meet F3 and F4 was not in the plan. The tool
takes the least total of units, with no capacitor under 4 units and with the
first integrator's peak gain no higher than the output's. The least set
without these two rules has a 2-unit input capacitor, and the review's set of
51 units lets V1 peak 1.14 times higher than VOUT. The chosen set takes 179
units against 163 for the review's.

13 Review of the input noise
============================

The noise and gmcm benches measured the stretch rows input_noise and
gm_spread for the first time. gm_spread is met at all 21 points (worst
14.67 % at ss_bcs, -40 C; section 11 of the op amp's datasheet). input_noise
misses at 13 of its 21 points, and three changes of the design were tried
against it, each on a scratch copy of the revision with the noise bench, as
the table gives. The noise figures at ss_wcs and 125 C, the row's worst
point, come from ``signoff sim signoff/r2r_opamp.toml noise --corner ss_wcs
--at temp=125`` on each copy (with ``--schematic`` where the copy has no
layout); the predictions at tt and 27 C from ``clinch noise``; the margins
from ``clinch check-regions`` at the 21 points and codes 0 to 7, against its
bar of 50 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - The input-referred density at 100 kHz runs from 33.68 nV/rtHz
       (ff_bcs, -40 C) to 53.20 nV/rtHz (ss_wcs, 125 C) on the extracted
       netlist, against the specification's 40 nV/rtHz, and misses at every point at
       125 C and at every point at 27 C except ff_bcs. The prediction at tt
       and 27 C gives 78 % of the noise power to the summing sources M11,
       M12 (37.6 %) and the summing mirror M17, M18 (40.9 %), which carry
       2 tail + branch, 12 uA, six times the current of an input device,
       and 90 % of the power to thermal noise.
     - low
     - Not fixed: none of attempts N2 to N4 meets the row without costing
       another. The row stays listed in signoff/pending with its worst
       point. The density falls as the square root of the current if the
       whole first stage is scaled, and the supply current and the area
       leave no room for that (N2); it falls with less gm in the summing
       devices at the same current only if their headroom grows, which the
       output cascodes and the output swing hold (N3).
     - The noise bench at 21 points in every sign-off run; make
       check-noise.
   * - N2
     - Attempt 1: the tail from 4 to 8 uA, the input devices at half the
       tail and gm/ID 18, the summing devices with it (20 uA). Predicted
       27.72 nV/rtHz at tt and 27 C; 35.33 nV/rtHz at ss_wcs and 125 C on
       the extracted netlist of a full flow (make sizing compensate trim
       layout extracted). The supply current at code 4 reached 145.81 uA
       (ff_bcs, 125 C, 0.3 V; ``signoff sim ... supply``). The trim adds up
       to 20.2 uA on this revision (116.8 to 137.0 uA), which would put the
       copy near 166 uA at the trim, over the specification's 150 uA of the
       binding row supply_current_at_trim; the rows at the trim were not run
       on the copy. The layout's bounding box grew to 58158 um2
       against the specification's 30000 um2 of the area row, which this
       revision meets at 29416 um2.
     - low
     - Not taken.
     - Recorded here; no test.
   * - N3
     - Attempt 2: the summing mirror M17 and M18 from gm/ID 9 to 6 at the
       same current and L 5 um (W 40 to 14 um). Predicted 39.36 nV/rtHz at
       tt and 27 C (the mirror's share falls from 40.9 to 32.7 %);
       50.79 nV/rtHz at ss_wcs and 125 C on the schematic. check-regions
       missed: M17B kept -59.3 mV over VDSAT (fs, 125 C, 0.3 V, code 2) and
       M18B -57.0 mV (ss_wcs, 125 C, 0.3 V, code 2). At gm/ID 9 they keep
       60.2 mV, and the top sources M11B and M12B 52.8 mV, so neither side
       has headroom to give. Raising vds_bottom by the 0.11 V that the
       mirror would need takes it from the NMOS cascode M15, which keeps
       125.7 mV in the same run (ff_bcs, 125 C, 1.65 V, code 2), and from
       the low swing of the output gate B; this was read from the margins
       and not simulated.
     - low
     - Not taken.
     - Recorded here; no test.
   * - N4
     - Attempt 3: both input pairs from gm/ID 18 to 24 at the same current
       and lengths (M1, M2 W 24 to 80 um; M3, M4 W 56 to 240 um), with the
       switch ratios the tables then give (k_n 1.873 to 1.489, k_p 1.776 to
       1.333) and M10 on 1 um fingers to match M9. Predicted 32.20 nV/rtHz
       at tt and 27 C; 41.21 nV/rtHz at ss_wcs and 125 C on the schematic,
       still over the row. check-regions passed (least M11B 52.8 mV), but
       make compensate found no form that settles at every point of its
       screen (single_zero at tt, 27 C; zero_pair at ss_wcs, -40 C), so the
       flow stopped before the layout.
     - low
     - Not taken.
     - Recorded here; no test.

The best figure of the design therefore stays that of this revision:
53.20 nV/rtHz at ss_wcs and 125 C. Of the attempts, only the doubled first
stage meets the row at its worst point, at twice the area and over the
supply budget of the plan (section 3.4, Budgets, holds the typical total to
80 uA so that the worst point stays near 140 uA).

14 Review of the replica of the NMOS tail
=========================================

The trimmed quiescent current missed the stretch row trimmed_quiescent at
40 of its 63 points, all at the common-mode ends (finding B8 of the first
review). The top summing sources carried twice the tail plus the branch,
and the NMOS pair drew from them a current that the switches move from
nothing at 0.3 V to (1 + k_n) times the tail at 3.0 V. The output branch,
and with it the class-AB control pair, therefore carried less current at
3.0 V and more at 0.3 V, and the translinear loops moved the output current
against it. Of the two remedies that the plan names, a copy of the switched
current added to the top sources was chosen, because the control pair then
keeps its place between the output gates and the loops keep their form. A
replica of the NMOS tail at a fifth of its size (M57 for M7, M58 for M10,
and M59 for the part of the tail that M6 diverts) runs the diode M60, and
M61 and M62 return half of the pair's current to each fold node. The top
sources drop to 1.5 tail plus the branch, 10 uA. A control pair biased from
a current that never passes the fold nodes would have needed its own mirror
and a new way to set the branch, and was not tried.

The figures below come from the sign-off run ``signoff run
signoff/r2r_opamp.toml`` of the revision before this review (9294339, in its
CI run) and of this revision, the margins from ``make check-regions`` and
the trim from ``make trim`` and ``make check-trim``, each on the copy that
the finding names. The currents of the replica and the noise at 0.3 and
3.0 V were read from operating-point and noise runs of the follower at code
4, outside sign-off, on the schematic and the extracted netlist of this
revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - Q1
     - Before the replica, the trimmed current lay 0.78 to 0.82 times its
       value at 1.65 V at 0.3 V and 1.31 to 1.45 times at 3.0 V, -26.5 to
       +45.2 % from the target of 42.5 uA (worst ss_bcs, -40 C, 3.0 V).
     - medium
     - The replica M57 to M62, the top sources at 1.5 tail plus the
       branch. With the fixes Q2 to Q4 the row is met at all 63 points,
       from -12.10 % (ff_bcs, -40 C, 0.3 V) to +8.67 % (ff_bcs, 125 C,
       1.65 V), against the target of 41.5 uA. The current at 0.3 V is
       0.933 to 0.959 times that at 1.65 V, and at 3.0 V 0.980 to 1.024
       times. The control pair carries 10.31, 10.28 and 10.51 uA at 0.3,
       1.65 and 3.0 V at tt and 27 C.
     - The trim bench at 63 points in every sign-off run.
   * - Q2
     - Attempt 1, the replica alone, missed the row at 10 of 63 points
       (-18.44 % at ff_bcs, -40 C, 0.3 V). M26 was 0.5 um long, and at
       0.3 V its drain sits at 0.3 V, so channel-length modulation moved its
       current against that at 1.65 V. Attempt 2, M26 at L 1 um with its
       loop partner M32 left at 0.5 um, missed at 4 of 63 points (-22.20 %
       at ff_wcs, -40 C, 0.3 V): the code-4 current then spread from 22.92
       to 41.37 uA over the corners, against 24.75 to 38.42 uA before,
       and no code brought ff_wcs at -40 C into the band even at 1.65 V
       (-18.0 % at code 7).
     - medium
     - M32 is drawn at the length and gm/ID of M26 (L 1 um), so that the
       process and the temperature move both alike. The code-4 current
       spreads from 24.07 to 37.49 uA, and the target falls from 45.5 to
       41.5 uA.
     - The trim bench; make trim at 21 points.
   * - Q3
     - check-regions held the margins at codes 4 and 2 only. At the codes
       the trim now chooses, with the codes beside them, M26 kept 14.7 mV
       over VDSAT at 0.3 V (ss_bcs, 125 C, code 6) in attempt 2, and 27.8,
       48.6 and 57.8 mV with M26 and M32 at gm/ID 11, 12.5 and 13. At
       gm/ID 14, M15, whose drain is the gate B of M26, kept 40.0 mV at
       code 2 (ff_bcs, 125 C, 3.0 V).
     - medium
     - check-regions also runs every point at the code that
       build/r2r_opamp/trim.json chose and at the codes beside it, and
       records them. M26 and M32 are drawn at gm/ID 13: M26 keeps 57.8 mV
       and M15 58.5 mV.
     - make check-regions; tests of the chosen and margin codes in
       test_regions.py.
   * - Q4
     - check-trim missed at ss_bcs, -40 C: the prediction named code 5
       (38.27 against 45.18 uA predicted for code 6, target 41.5 uA), but
       the simulated currents, 37.90 and 44.44 uA, put code 6 nearer. The
       prediction runs 0.6 % a code high above code 4 (-6.04 % at code 0 to
       +2.07 % at code 7 at tt and 27 C), enough to swap two codes that
       straddle the target nearly equally.
     - low
     - The trim simulates the predicted code and its neighbour toward the
       target, and keeps the nearer of the two by simulated current, in
       make trim and in the sign-off benches trim and trimloop. At
       ss_bcs, -40 C this takes code 6; every other point keeps the
       predicted code. The prediction is still held within 5 % of the
       current at the code it names.
     - Tests of the step toward the target, of the choice in both orders
       and of a garbled current in test_trim.py; make check-trim.
   * - Q5
     - With M60 sized for (1 + k_n) tail / 5, check-sizing missed M60 to
       M62 by -11.5 %. M58 is drawn over a fifth of M10 (3 um for
       14 / 5 um), and M57 runs 3 to 20 % over a fifth of M7, whose drain
       sits at 0.8 V or less where that of M57 sits at 2.4 V. The replica
       returns 1.06 to 1.14 times the pair's current at 1.65 and 3.0 V (tt,
       27 C; ss_wcs, 125 C; ff_bcs, -40 C) and 0.42 to 0.60 uA at 0.3 V,
       where the pair is off.
     - low
     - M60 is sized at the current that M57 and M58 are drawn to carry, so
       check-sizing holds it (-2.7 %). The surplus is not trimmed out of
       the replica. The PMOS cascodes carry 1.4 to 5.0 % more than the top
       sources because of it, and the row is met with 2.9 points of margin.
     - make check-sizing.
   * - Q6
     - The noise bench runs at 1.65 V. At 3.0 V, M61 and M62 carry the
       whole pair's current and give 18.4 % of the output noise power at
       100 kHz. The density at 100 kHz is 44.5 nV/rtHz at tt and 27 C and
       55.6 nV/rtHz at ss_wcs and 125 C, against 42.7 and 53.9 nV/rtHz at
       1.65 V, and 42.6 and 52.8 nV/rtHz at 0.3 V. The prediction of
       clinch noise left M61 and M62 out at first and lay 5.0 % under the
       bench at 100 kHz, against 1.0 % before.
     - low
     - clinch noise takes M61 and M62 at the share of M57 in M60, the
       current they carry at 1.65 V, and lies 0.09 % under the bench at
       100 kHz (9.6 % of the power). The rise at 3.0 V is not fixed: the
       row input_noise is held at 1.65 V, where it misses at 14 of 21
       points (worst 53.94 nV/rtHz), and stays listed (N1 to N4).
     - The noise bench at 21 points; make check-noise within its 20 %.
   * - Q7
     - The offset sigma rises at every common mode, most at 3.0 V, where
       M61 and M62 carry the most current: 1.732, 1.371 and 1.325 mV at
       0.3, 1.65 and 3.0 V at tt, against 1.673, 1.279 and 1.177 mV
       before (40 samples each). The 3-sigma figure is 5.441 mV (before
       5.273 mV), against the specification's 6 mV.
     - low
     - Not fixed. M61 and M62 are drawn as single devices, not as a
       matched group.
     - The offset bench at 40 samples in every sign-off run.
   * - Q8
     - The rows at the trim, against the run before: DC gain 100.81 dB
       (93.82), UGBW 4.871 MHz (4.613), phase margin 58.66 deg (59.79),
       supply current 134.33 uA (137.04) at ff_bcs, 125 C, 3.0 V, against
       the specification's 150 uA. At code 4 the supply current reaches
       116.91 uA (ss_bcs, 125 C, 3.0 V).
     - none
     - None needed. M26 at L 1 um raises the DC gain.
     - The trimloop bench at 177 runs.
   * - Q9
     - With the six new devices, the greedy choice of the block router,
       which takes the shortest column first and never undoes a choice,
       finds no free stub height for VBP on the column of r2r_class_ab.
     - low
     - The router searches the heights with forward checking: a choice
       that leaves a later stub without a free height is undone, a gap of
       exactly one pitch is offered even off the step grid, and the search
       gives up with the stub's name after 200000 choices. The block's box
       is 29934.4 um2, against the specification's 30000 um2.
     - Tests of an off-grid gap, an undone choice and the give-up in
       test_layout_block.py; the area row.
   * - Q10
     - The fault control_nmos_unadjusted keeps the first pass of the
       control solve. On this revision that pass gives M20/M19 a gm ratio
       of 0.948 at 11 fingers, within the 10 % of check-gm-match, so the
       fault is not caught. The solve takes 12 fingers (1.041).
     - low
     - Not fixed: the check is not eased and the design is not moved to
       catch the fault. Listed in signoff/pending.
     - The faults check of every sign-off run.
   * - Q11
     - The new node NR has no entry in the nodesets of the benches'
       follower (benches/follower_nodes.inc), as the other bias nodes do.
     - low
     - Not fixed: every bench of the sign-off run converged without it.
     - The sign-off run.
   * - Q12
     - Through the switch transitions the follower kept 52.99 deg (ff_bcs,
       125 C, 2.41 V).
     - medium
     - M60 to M62 at L 1 um, M5 and M6 at gm/ID 12 and 10.
     - The row phase_margin_cm.
