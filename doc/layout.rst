.. ============================================================================
.. layout.rst   layout of the op amp's device groups
.. ============================================================================

======
Layout
======

1 Groups
========

Every part of the op amp is laid out as a cell of its own, with the part's
subcircuit as its schematic. The devices of one type lie in rows inside one
guard ring, which is called a section here: a closed p+ ring on VSS for the
NMOS devices, and an NWell with a closed n+ ring on VDD for the PMOS devices.
The NMOS section is placed at the bottom and the PMOS section above it. The
matched sets of a part occupy rows of their own, and its other devices share
rows. Every row is closed at both ends by a one-finger dummy of the unit
next to it, whose gate, source and drain are tied to the ring, so that LVS
drops it.

The cells are given in the table below, with the arrangement of each matched
set and the drawn size. The sizes and areas are those of ``make layout`` on
this revision.

.. list-table::
   :header-rows: 1
   :widths: 18 18 40 24

   * - Cell
     - Devices
     - Matched sets (rows, A is the first device)
     - Size
   * - r2r_input_pairs
     - M1 to M4
     - pair_n M1, M2 in units of 3 fingers and pair_p M3, M4 in units of
       7 fingers, both ABBA over BAAB, common centroid
     - 83.7 x 30.3 um, 2536 um2
   * - r2r_tails
     - M5 to M10, M23, M24
     - mirror_n M9, M10 in units of 2 fingers (BABABBBABAB), mirror_p
       M23, M24 in one-finger units (BABABBABBBABBABAB), both common centroid
     - 73.7 x 37.1 um, 2732 um2
   * - r2r_summing
     - M11 to M18 (12 instances), M57 to M62
     - sources_p and sources_n, the halves of M11 and M12 and of M17 and
       M18, each half one unit, AC over DB; cascodes_p M13, M14 in four
       units of five 5 um fingers each, ABABBABA; cascodes_n M15, M16 in six
       units each, ABA, BAB, BAB, ABA; all common centroid
     - 74.1 x 97.9 um, 7256 um2
   * - r2r_class_ab
     - M19 to M21
     - control_p M19, M21 in one-finger units (BBBABBBBBBBABBB, common
       centroid); M20 alone in its own ring
     - 42.3 x 23.7 um, 1002 um2
   * - r2r_trim
     - M27 to M38
     - mirror_p M28, M29 in units of 2 fingers (ABBA); sinks M27, M36,
       M37, M38 in one-finger units (ADCADBDACDA); both common centroid
     - 49.3 x 33.3 um, 1641 um2
   * - r2r_reference
     - M39 to M47, R1
     - pair_n M39, M40 in one-finger units (BBABBB, interdigitated, since a
       1 to 5 ratio has no common centroid in one row); pair_p M41, M42
       (ABBA, common centroid); stack M45, M46, M47 in one row (ABC)
     - 86.8 x 46.2 um, 4009 um2
   * - r2r_cascode_bias
     - M48 to M56
     - sources_p M53, M55 in units of 3 fingers (ABBA, common centroid)
     - 59.2 x 25.3 um, 1497 um2
   * - r2r_output
     - M25, M26
     - none
     - 38.3 x 14.5 um, 555 um2
   * - r2r_comp_caps
     - C1, C2
     - none, two MIM capacitors side by side
     - 56.1 x 30.6 um, 1715 um2

The nine cells hold 22942 um2 together. Section 9 places them in the whole op
amp.

.. image:: layout/r2r_summing.png
   :width: 90 %

The view above shows r2r_summing, with the NMOS section at the bottom. Views
of every cell are drawn by ``make views`` into doc/layout.

2 Floor plan
============

Below each row lies a channel of Metal2 tracks, one for each source and
drain net of the row, and above it a channel with one track for each gate
net. Every source and drain column of a unit runs down on Metal1 to the
track of its net, and the gate bar of each unit runs up to its gate track. In
odd rows the tracks come in the reverse order, so that the devices of a
matched set see alike wires over the group.

A track of the ring's net is tied to the ring at both ends. Every other
track runs out to the left over the ring to a Metal3 column of its net, and
the columns of all sections lie side by side on the left of the cell, in the
order of the cell's ports. Where a ring's net is also needed as a signal (the
gates of the start-up stack M45 to M47 on VSS), a Metal2 strap joins the
ring to the net's column. Every port is labelled on its Metal3 column, and
the ring nets VDD and VSS are labelled on the Metal1 of their ring.

A section of NMOS devices that is taller than the reach of its ring gets a
substrate tie across it: a ptap bar of the ring's width, with contacts and
Metal1, from ring side to ring side in a gap of 1.7 um between two rows. The
gap nearest the middle of the stretch that is out of reach is taken, until
every unit's Activ lies within 19 um of the ring or a tie, 1 um inside the
20 um of the kit's rule LU.b. Only the NMOS section of r2r_summing (two
groups and M57, M58 in seven rows) needs one. The groups file gives the ties
of each ring.

One ThickGateOx box covers each section with its ring. The NWell of a PMOS
section encloses its ring by 0.62 um, and one pSD box covers all its rows and
gate bars. The rings of two sections are 2 um apart, for the rules TGO.e and
NW.f1.

3 Arrangement
=============

A matched set takes the rows that the sizing file gives, or else the rows
are arranged from the units of each device. Each row is mirrored about its
centre, and each device's units are spread evenly over the half-row, while
the odd unit of a device goes to the middle. A set is split into as many
rows as keep it near 60 um wide, and a nearby row count that gives a common
centroid is taken in preference. The groups file records for every set
whether its arrangement is a common centroid, which is judged with the two
halves of a split device taken as one device.

Every device of a set is drawn in one unit, given by the set's fingers in
the design file, or else by ng / units of its sizing. Devices whose units
differ take the largest unit that divides all of them.

4 Passive devices
=================

R1 is drawn by the rppd PCell as one straight body of 81.25 um, laid along x
above the sections of r2r_reference. Its contact nearer the columns joins a
Metal2 track directly, and the far contact rises by 0.8 um on Metal1 so
that its track passes over the near contact.

C1 and C2 are drawn by the cmim PCell at the size that ``clinch
compensate`` chose, side by side with 3 um between their Metal5 bottom
plates. TopMetal1 fills the gap between the top plates, which share OUT, and
runs on below the plates. Each bottom plate drops on a Metal5 tab 1 um wide,
and the top plates on that TopMetal1 tab, to a via stack down to a Metal2 track
below the plates. The tracks run to Metal3 columns on the left of the cell, as
in every other cell, so that the block is wired to the capacitors in the
same way as to the transistors. The tracks lie 2.0, 3.2 and 4.4 um below the
plates, in the order of the tabs from the left (DN1, OUT, DP1 in the
signed-off form), so that no track passes under another net's tab.

5 Flow
======

The kit's PCells are drawn first by KLayout, then placed and wired by gdstk.
Each part is drawn from its own slice of the compensated sizing, which holds
the part's cell entry and its devices, and which ``layout/slices.py`` rewrites
only when its text changes, so that Make redraws only the parts whose devices
changed (a new Cc redraws r2r_comp_caps and the assembled op amp alone).
``make layout`` runs, for r2r_tails:

.. code-block:: sh

   python3 layout/slices.py build/r2r_opamp/compensated.json build/layout/slices
   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
     klayout -zz -r layout/pcells.py -rd sizing=build/layout/slices/r2r_tails.json \
     -rd out=build/layout/r2r_tails.pcells.gds -rd cells=r2r_tails
   python3 layout/r2r_tails.py build/layout/slices/r2r_tails.json \
     build/layout/r2r_tails.pcells.gds build/gds/r2r_tails.gds \
     build/layout/r2r_tails.groups.json

and the same for every other cell. ``pcells.py`` writes one static cell per
distinct unit, dummy and passive device, named after its PCell and sizes
(``nmosHV_w2_l2_ng2`` for w = 2 um, l = 2 um and two fingers). Both steps stop
with a message that names the device and the value when the sizing file is
missing, lacks a device or a key, or asks for a width per finger or a
length outside the model's range. ``make layout`` draws the nine
cells in 5.4 s on this machine (8 cores).

The files of the generators are listed below.

=========================  =====================================================
File                       Contents
=========================  =====================================================
layout/sizing.py           reading and checking of the sizing file, units
layout/pcells.py           KLayout script that draws the units and passives
layout/drawing.py          layers, rules, via stacks, tap rings and labels
layout/groups.py           rows, dummies, sections, tracks, columns, groups file
layout/r2r_*.py            one generator a cell
layout/r2r_opamp.py        the floor plan of the whole op amp (section 9)
layout/view.py             KLayout script that draws the PNG view of a cell,
                           or with -rd depth=1 its floor plan with named frames
=========================  =====================================================

6 Groups file
=============

The groups file describes every matched set and every other device for the
layout-intent check. Its keys are given in the table below. Every box is
[left, bottom, right, top] in um.

================================  =============================================
Key                               Contents
================================  =============================================
cell, unit, bbox, area_um2        top cell, "um", its bounding box and area
groups[].name, devices            matched set from the sizing file, instances
groups[].device_type, model       nmos or pmos, and the model
groups[].unit_cell, letters       the unit's cell, and the letter of each device
groups[].rows, arrangement        row patterns from the bottom, and common
                                  centroid or interdigitated
groups[].ring                     type (ptap or ntap), net, outer and inner box
                                  of the ring's Activ, and width
groups[].units[]                  device, row, column (0 is the left dummy),
                                  cell, box of the unit's Activ, and mirrored
groups[].dummies[]                row, column, cell, box of the Activ, and net
singles[]                         the same keys for each unmatched device
passives                          names of the passive devices
ports                             net: layer, x, low, high and width of the
                                  Metal3 column of each port
rings[]                           every ring with its type, net, outer and inner
                                  box, width and device kind
================================  =============================================

The groups file of the whole op amp, build/layout/r2r_opamp.groups.json,
holds the cell's bounding box and area, the channel's width, and for every
group cell its side, origin and outline in the block, the trunk of each
routed net, each stub and each supply strap. It also holds the groups and
singles of every group cell, named CELL/GROUP, with their units, dummies and
rings moved to the block's coordinates, so that the layout-intent check
(section 11) runs on the assembled block as well as on each cell.

7 Schematic form for LVS
========================

The sign-off LVS merges the parallel unit transistors of a device by adding
their widths, and it does not compare ``ng``. A schematic line with the total
width and the total finger count, such as
``XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12``, therefore matches
the drawn units. Note that a wrong finger count in the schematic is not caught
by LVS for the same reason.

8 Sign-off
==========

Every cell, and the whole op amp, passed drc (the kit's KLayout deck), lvs
with sizes, and pex in ``signoff run signoff/r2r_opamp.toml`` on this
revision. The extracted wiring
capacitance of each cell is given in the table below.

=================  ==================
Cell               Wiring capacitance
=================  ==================
r2r_input_pairs    332.4 fF
r2r_tails          209.5 fF
r2r_summing        815.4 fF
r2r_class_ab       108.8 fF
r2r_trim           176.6 fF
r2r_reference      201.5 fF
r2r_cascode_bias   162.6 fF
r2r_output         40.4 fF
r2r_comp_caps      31.9 fF
r2r_opamp          2354.6 fF (Magic), 2342.5 fF (lumped)
=================  ==================

The areas of section 1 are those of the groups file, and sign-off measures
the same areas from the GDS on its own (CELL.area_um2 in its report).

9 The whole op amp
==================

layout/r2r_opamp.py places the nine group cells and wires them into the cell
r2r_opamp from the compensated sizing and the groups files alone. The cells
stand in two columns, 1 um apart, with a routing channel of 9.0 um between
the columns. The left column holds r2r_reference, r2r_summing and
r2r_input_pairs from the bottom up, and is mirrored, so that the port columns
of every cell face the channel. The right column holds r2r_cascode_bias,
r2r_tails, r2r_trim, r2r_class_ab, r2r_output and r2r_comp_caps. The input
pairs sit on the summing circuit, the class-AB control and the output devices
lie beside it, and the compensation capacitors lie between the output stage
and the fold nodes that they tap. The floor plan below shows the block's own
wiring, with each group cell as a named frame.

.. image:: layout/r2r_opamp_floor.png
   :width: 80 %

Every net that joins two or more cells, and every signal port of the block
(INP, INN, OUT, T0 to T2), leaves each of its cells on a Metal4 stub from its
Metal3 port column to a Metal3 trunk in the channel. A stub lies at a height
within its column at least 0.6 um from every other stub of the block, as near
as it can to the middle of its net's columns.

The heights are chosen by a depth-first search with forward checking, in
which the shortest columns choose first. Each stub tries the free heights of
its column in order of their distance from that middle, on a step of 0.1 um
and also exactly 0.6 um from each stub already placed, because a gap of one
pitch between two placed stubs can lie off the step. After each choice every
later stub must still find a free height in its column. A choice that leaves
one without is undone and the next height is tried, and a stub that runs out
of heights undoes the choice before it. The search gives up after 200000
choices, and when no heights fit it stops with the name of the stub that
found no room.

The trunks are packed into thirteen slots of 0.6 um by the left-edge rule.
25 nets are routed in this way, with 56 stubs. Every port of the block is
labelled on its trunk, VSS on the Metal5 spine and VDD on the TopMetal1
spine.

Every ring is fed from the top side of its far corner, away from the port
columns, where no track of another net lies. Vias climb from the ring's
Metal1 over 2 um of its side to a strap 2 um wide, Metal5 for a ptap ring on
VSS and TopMetal1 for an ntap ring on VDD, which runs to a spine 2 um wide of
its layer down the middle of the channel. The two spines lie over the trunks
on layers that the signal wiring does not use. The straps of one layer either
touch or keep the layer's wide-metal space, which the generator checks.

The block is 169.6 x 176.5 um (29934 um2), against the 30000 um2 of the
specification's stretch row. The worst N+ area lies 17.00 um from a substrate
tie, in the NMOS section of r2r_summing (section 11).

10 Extraction
=============

Sign-off extracts r2r_opamp with Magic, with the resistance of every wire
(parasitics "rc"). That netlist holds 645 transistors (one for each finger
of the units and 68 for dummies), 4171 resistors and 1410 capacitors, and a
bench runs about ten times longer on it than on the schematic. Each operating
point takes about 660 Newton iterations there, and each AC sweep solves its
operating point again.

The benches therefore run on the project's own netlist of the block, which
``make extracted`` writes to build/extracted/r2r_opamp_lumped.spice. ``signoff
extract`` writes Magic's netlist to build/magic, and ``clinch lumped`` sums
its capacitors between each pair of nets, the pieces of a net taken as one,
and adds them to the schematic's devices, flattened out of their parts. A capacitor to a
piece of metal that meets no device is left out (12.1 fF to a poly piece at
the head of the rppd R1). The lumped netlist holds 2343 fF of the 2355 fF
that Magic extracted, and sign-off matches it against the schematic in LVS
and holds its capacitance to Magic's on every run.

The lumped netlist leaves out the resistance of the wires. The loop bench was
run on both netlists at ff_bcs and ss_wcs, each at the three temperatures and
common modes, and the worst figures are given in the table below. This
comparison was written with commit e8dad4c and has not been repeated on this
revision.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Magic, resistance and capacitance
     - Lumped capacitance
     - Point
   * - Phase margin
     - 61.6 deg
     - 59.8 deg
     - ff_bcs, 125 C, 3.0 V
   * - UGBW
     - 4.644 MHz
     - 4.644 MHz
     - ss_wcs, 125 C, 3.0 V
   * - DC gain
     - 96.00 dB
     - 96.09 dB
     - ff_bcs, 125 C, 0.3 V

The lumped netlist reads the phase margin 1.8 deg low, because a coupling
capacitor between the pieces of two nets is lumped to their ends. On this
revision, ``signoff run signoff/r2r_opamp.toml`` reads on the lumped netlist a
worst phase margin of 58.84 deg (ff_bcs, 125 C, 1.65 V), a least UGBW of
4.855 MHz (ss_wcs, 125 C, 3.0 V) and a least DC gain of 103.07 dB (ff_bcs,
125 C, 0.3 V). At ff_bcs and 125 C the loop bench on Magic's netlist of this
revision (``signoff sim signoff/r2r_opamp.toml loopgain -D lumped=``) gave
60.46 deg at 1.65 V, and 56.95 and 57.39 deg at 1.00 and 2.45 V in the switch
transitions, where the lumped netlist reads 58.84, 55.50 and 55.39 deg.

``make wiring`` gives the wiring capacitance of each signal net from Magic's
netlist. Its sum over all capacitors, each counted once, is 2354.6 fF on this
revision. Sign-off simulates the lumped netlist for the cell and reports its
2342.5 fF as wiring_fF.

11 Own checks of the layout
===========================

Two checks of the project's own read the built GDS files with the klayout
Python module. ``make check-layout`` holds each layout against its groups
file, and ``make check-rules`` measures two of the kit's rules. Both print
one line a group or rule, end with a PASS or MISS line, and fail on a
missing or garbled GDS or groups file. A miss that signoff/pending lists as
miss:layout:CELL:GROUP or miss:rules:CELL:RULE is printed as listed.

The layout-intent check flattens the cell and confirms the following for
every group and single of the groups file.

- Each unit's Activ is drawn at the box that the file gives, crossed by a gate.
- The units and dummies lie in the holes of one closed tap ring, p+ (Activ
  under pSD, outside the NWell) around NMOS and n+ (Activ in the NWell,
  without pSD) around PMOS, and the ring's outline is the file's.
- The ring is on VSS (NMOS) or VDD (PMOS). Nets are traced from the ring's
  Activ through the contacts, metals and vias to the labels. The poly under
  PolyRes and the MIM plate are left out, so that a resistor or a capacitor
  does not join its two nets.
- Every PMOS unit lies inside the NWell, and no NMOS unit touches one.
- In a matched set, the nearest Activ within 1 um of each row end is a dummy.
  It has the finger width and the gate length of the unit beside it, and its
  gate and every diffusion piece are on the ring's net, so LVS drops it.

It runs on the nine cells and on r2r_opamp, whose groups file carries every
cell's groups in the block's coordinates. r2r_comp_caps holds no transistor
and has no group. On this revision all 86 groups pass, 43 in the cells and
43 in the block. The faults missing_guard_ring and missing_dummy leave the
n+ ring of the PMOS input pair out, or the left dummy of the first row of
the NMOS input pair, and check-layout fails on each in sign-off.

The rule check measures the figures below on every layout.

================  ===============================================================
Rule              Measured figure
================  ===============================================================
LU.b              the greatest distance from any point of N+ Activ outside the
                  NWell to the nearest substrate tie (Activ under pSD outside the
                  NWell, with a contact), at most 20 um
Metal1.e          the least space from Metal1 wider than 0.3 um to other Metal1
                  facing it over a run above 1 um, at least 0.22 um
Metal2.e to 5.e   the same for Metal2 to Metal5 wider than 0.39 um, at least 0.24 um
Metal1.f to 5.f   width and run both above 10 um, at least 0.6 um
TopMetal2.bR      TopMetal2 wider than 5 um, run above 50 um, at least 5 um
================  ===============================================================

LU.b is found by bisection, to 1 nm, on the distance by which the ties are
grown, each tie piece by a polygon inscribed in a circle, so that a figure is
never too small. A wide part is found as in the kit's deck, by shrinking the
metal by half the width and growing it back. The spaces are searched up to
2 um beyond the limit (10 um for TopMetal2) in the projection metric, the run
is the overlap of the two facing edges, and the limits of width and run are
strict. The figures of the run of ``make check-rules`` on this revision are
given in the table below. Every other rule had nothing to judge, because no
metal of the layer is that wide, or no wide metal has a neighbour within the
search distance. No layout has TopMetal2.

==================  ========================  ===================================
Cell                LU.b, worst (place)       Metal1.e, least (place, run)
==================  ========================  ===================================
r2r_input_pairs     4.45 um (-16.26, 4.95)    0.605 um (-37.90, 19.68), 1.95 um
r2r_tails           7.05 um (1.23, 7.55)      0.605 um (-29.36, 22.57), 4.95 um
r2r_summing         17.00 um (-6.11, 39.40)   0.605 um (-29.70, 64.38), 4.95 um
r2r_class_ab        2.15 um (0.00, 2.65)      0.605 um (-17.78, 15.88), 9.95 um
r2r_trim            4.85 um (-4.73, 11.15)    0.810 um (-4.93, 31.50), 3.94 um
r2r_reference       12.05 um (-0.44, 12.75)   0.605 um (-12.42, 6.08), 4.95 um
r2r_cascode_bias    5.45 um (-9.41, 5.95)     0.605 um (25.97, 6.17), 3.95 um
r2r_output          2.15 um (0.00, 2.65)      0.605 um (-8.63, 10.68), 1.95 um
r2r_comp_caps       no N+ area                no Metal1
r2r_opamp           17.00 um (-49.02, 86.86)  0.605 um (14.32, 114.81), 9.95 um
==================  ========================  ===================================

On r2r_opamp the least Metal2.e space is 2.12 um (37.62, 138.29) over a run
of 2.0 um, and the least Metal5.e space 2.10 um (39.56, 141.00) over 1.4 um,
the same as in r2r_comp_caps. The worst LU.b place of the block is the N+
area of r2r_summing in the mirrored left column. The 0.605 um figures of
Metal1.e are notches, a ring's side facing a tie strap of its own polygon.
Counted between separate shapes only, the least Metal1.e space is 0.81 um.

The checks leave every other rule to the kit's deck, which sign-off runs.
Note two differences from the deck. Its LU.b flags only an N+ FET that lies
wholly beyond 20 um of every tie, while this check holds every part of the
N+ area. Its wide-metal rules run KLayout's two-layer separation with
shielding, in which the edge of the wide copy hides the line it was taken
from, so two wide lines closer than the wide-metal space are not flagged
(a probe with two 0.4 um Metal1 lines 0.2 um apart, run by ``klayout -b``,
gave no marker, and one for a 0.2 um line at the same space). This check runs
without shielding and counts notches as well.

