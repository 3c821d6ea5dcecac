.. ============================================================================
.. layout.rst   layout of the op amp's matched cells
.. ============================================================================

======
Layout
======

1 Input pairs
=============

The cell ``r2r_input_pairs`` holds the two matched input pairs of the op amp:
an NMOS pair (M1, M2) and a PMOS pair (M3, M4). Each pair is a common-centroid
group of two rows, ABBA over BAAB, in which every device is drawn as ``units``
identical unit transistors of ``w_um/units`` width and ``ng/units`` fingers. A
dummy of the same geometry closes each row end, with its gate, source and drain
tied to the rail of its group. The NMOS group lies in a closed p+ ring on VSS,
and the PMOS group lies in an NWell with a closed n+ ring on VDD. The NMOS
group is placed at the bottom and the PMOS group above it. Every size is taken
from the sizing file, so the generator draws the cell for any sizing of the
same schema.

The ports of the cell are given in the table below.

=========  ==========================================
Port       Function
=========  ==========================================
INP, INN   gates of M1 and M3, and of M2 and M4
TAILN      common source of the NMOS pair
TAILP      common source of the PMOS pair
DN1, DN2   drains of M1 and M2
DP1, DP2   drains of M3 and M4
VDD        n+ ring, NWell and PMOS dummies
VSS        p+ ring, substrate and NMOS dummies
=========  ==========================================

2 Floor plan
============

The lower row of a group is the mirror image of the upper row about the
group's centre line, and the gates face outwards. Each gate is joined by a
poly bar with contacts beyond the Activ edge. Source and drain columns run in
Metal1 towards the centre line, where the Metal2 tracks lie: the common source
in the middle and one drain track of each device on either side. The gate
tracks run over the gate bars. In each row the device at the row ends takes
the tracks nearer to that row, and since the rows start with different
devices, the A and B nets have the same wire lengths and crossings over the
group.

Every Metal2 track runs out over the ring to Metal3 columns on both sides of
the cell. The columns of the gate nets run through both groups and join them.
The right side holds the columns in the reverse order of the left side, so
that A and B also see alike neighbours there. Port labels are placed on the
left Metal3 columns, and VDD and VSS on the Metal1 of their rings.

One ThickGateOx box covers each group with its ring, and the NWell of the PMOS
group encloses its ring by 0.62 um. The gap between the two rings is set by
the rules TGO.e and NW.f1.

3 Flow
======

The kit's PCells are drawn first by KLayout, then placed and wired by gdstk,
as ``make layout`` does:

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
     klayout -zz -r layout/pcells.py -rd sizing=build/r2r_opamp/sizing.json \
     -rd out=build/layout/pcells.gds
   python3 layout/r2r_input_pairs.py build/r2r_opamp/sizing.json \
     build/layout/pcells.gds build/gds/r2r_input_pairs.gds \
     build/layout/r2r_input_pairs.groups.json

``pcells.py`` writes one static cell per distinct unit, named after its PCell
and sizes (``nmosHV_w7p5_l5_ng1`` for w = 7.5 um, l = 5 um and one finger).
Both steps stop with a message that names the device and the value when the
sizing file is missing, lacks a key, or asks for a width per finger or a
length outside the model's range.

The files of the generator are listed below.

======================  =======================================================
File                    Contents
======================  =======================================================
layout/sizing.py        reading and checking of the sizing file, unit geometry
layout/pcells.py        KLayout script that draws the unit transistors
layout/drawing.py       layers, rules, via stacks, tap rings and labels
layout/r2r_input_pairs  placement, wiring and the groups file of the cell
======================  =======================================================

4 Groups file
=============

The groups file describes every matched group for the layout-intent check.
Its keys are given in the table below. Every box is [left, bottom, right, top]
in um.

===============================  ==============================================
Key                              Contents
===============================  ==============================================
cell, unit, bbox, area_um2       top cell, "um", its bounding box and area
groups[].name                    group name from the sizing file
groups[].device_type, model      nmos or pmos, and the model
groups[].unit_cell               the unit's cell in the GDS
groups[].devices                 device names of A and B
groups[].rows                    row patterns, row 0 being the upper row
groups[].ring                    type (ptap or ntap), net, outer and inner box
                                 of the ring's Activ, and width
groups[].units[]                 device, row, column (0 is the left dummy),
                                 box of the unit's Activ, and mirrored
groups[].dummies[]               row, column, box of the dummy's Activ, and net
===============================  ==============================================

5 Schematic form for LVS
========================

The sign-off LVS merges the parallel unit transistors of a device by adding
their widths, and it does not compare ``ng``. A schematic line with the total
width and the total finger count, such as
``XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12``, therefore matches
the drawn units. Note that a wrong finger count in the schematic is not caught
by LVS for the same reason.
