.. ============================================================================
.. tables.rst   device tables and gm/ID lookups
.. ============================================================================

=============
Device tables
=============

1 Sweep
=======

``clinch lut`` sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at each of the
five hv MOS corners and writes one table per type and corner to
build/lut/TYPE_CORNER.npz. Each ngspice run covers one type, corner and
length. It holds one single-finger device of each swept finger width on the
same nodes and reads the operating point of each device separately. The runs
are spread over the cores that the process may use, with one thread each.

The axes of a table are given below.

=============  ==============================================================
Axis           Points
=============  ==============================================================
finger width   1, 2, 5 and 10 um
temperature    -40, 27 and 125 C
length         0.45 (NMOS) or 0.4 (PMOS), 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um
VSB            0 to 3.0 V in 0.5 V steps
abs(VDS)       0.05 to 3.25 V in 0.1 V steps
abs(VGS)       0 to 3.3 V in 25 mV steps
=============  ==============================================================

Every point stores ID, gm, gds, cgg and the thermal and flicker noise
densities per um of width, and VDSAT and VTH.

2 Finger width
==============

The drain current per width of the hv devices depends on the width of each
finger, and not smoothly. In direct .op runs of single-finger devices (tt,
27 C, abs(VGS) 0.9 V, abs(VDS) 1 V, VSB 0), an NMOS of L 1 um carries 1.40
times the current per width at a 1 um finger that it carries at a 10 um
finger, and the ratio falls by 10 % between 1.2 and 1.5 um. At L 0.45 um the
same fall lies between 3 and 4 um, near W L = 1.3 um2. A PMOS of L 1 um
carries 1.10 times as much at 1 um as at 10 um. Interpolating between a few
swept widths would therefore miss by several percent near the NMOS bend.

Sizing therefore draws only the swept finger widths. For each width the tool
finds the unit width that the requested gm/ID needs and rounds it to a whole
number of fingers. It takes the widest finger that draws the unit within
10 % of that width, and otherwise the finger that comes nearest. A unit that
no finger draws within 25 % fails with its needed width, because its gm/ID
would be far from the request. The operating point is then looked up at the
drawn current density (ID over the drawn width), so the predicted VGS and gm
hold for the drawn device, and the sizing file records the resulting gm/ID
beside the requested one. A device that shares its gate with a reference
cannot move its VGS, so a width error becomes a current error. Such a device
takes the widest finger that draws it within 2 %, where one does.

3 Lookups between table points
==============================

Temperature, length and finger width are looked up on table points only.
Between points of VSB and VDS, the requested gm/ID (or current density) is
found on each neighbouring slice first, on the falling side of that slice's
gm/ID peak. The points so found are joined by the cubic through the four
nearest slices, first in VDS and then in VSB. Across VDS every quantity is
joined on a linear scale, because the triode current rises in proportion to
VDS. Across VSB, VGS, VDSAT and VTH are joined on a linear scale, and the
current, gm, gds, cgg and the noise densities on a log scale. A request above
the gm/ID peak of any slice used fails with the device, corner and peak.

The cubic is used because VGS at fixed gm/ID follows the body effect, which
bends most at low VSB. In 5 mV VGS sweeps at VSB 0 to 3 V in 50 mV steps (tt,
27 C, abs(VDS) 1.9 V), a straight line between points 0.5 V apart misses VGS
by up to 6.5 mV for a PMOS of L 1 um at gm/ID 18, which is 12 % of its
current. The cubic misses by 0.72 mV. A straight line between points 0.25 V
apart still misses by 2.0 mV.

4 Accuracy
==========

tests/test_tables.py holds the full tables against direct .op runs at the
predicted VGS, at VDS 1.9 V and VSB 0.25 and 1.25 V, which lie midway between
table points. It covers both types (NMOS L 3 um, PMOS L 1 um), gm/ID 18 and
10, and every swept finger width, and requires ID and gm within 3 %. In a run
of the same 32 cases that printed each point, the worst error was 0.78 % (ID
of the PMOS at gm/ID 18, VSB 0.25 V, 1 um finger).

A wider probe of 349 points (L from 0.4 to 10 um, tt at 27 C, ss at 125 C and
ff at -40 C, gm/ID 5, 12 and 20, VDS from 0.1 to 3.2 V and VSB from 0.25 to
2.75 V, all midway between table points) stayed within 1.6 % wherever VDS was
0.25 V or more. At VDS 0.1 V in weak inversion (gm/ID 20) seven points missed
3 %, the worst being gm of a PMOS of L 5 um at ff and -40 C, 4.6 % above the
.op. There the current still bends with exp(-VDS/UT), which 0.1 V steps of VDS
cannot follow. The case stays in tests/test_tables.py as an expected failure
and in signoff/pending as a miss.

The input pairs of the design file are sized as given below by
``clinch size designs/r2r_opamp.toml`` at tt and 27 C. The .op columns come
from a direct .op of each device at its predicted VGS, VDS and VSB, as
tests/test_tables.py runs it.

=======  ====  =====  ====  ==  ======  ======  ======  ======  ======  ======
Device   Type  gm/ID  W um  ng  Finger  VGS V   ID uA   ID uA   gm uS   gm uS
                                um              pred.   .op     pred.   .op
=======  ====  =====  ====  ==  ======  ======  ======  ======  ======  ======
M1, M2   nmos  18.18  24    12  2       0.8753  2.000   2.002   36.37   36.40
M3, M4   pmos  17.87  24    12  2       1.0731  2.000   2.002   35.75   35.80
=======  ====  =====  ====  ==  ======  ======  ======  ======  ======  ======

The gm/ID column is the value at the drawn width. The request was 18, and the
drawn widths lie 3.5 % above (NMOS) and 2.5 % below (PMOS) the widths that it
needs.

5 Cost
======

A full sweep is 100 ngspice runs (two types, five corners and ten lengths),
each of 21 DC sweeps of 4389 points over four devices. In the CI run of a
clean clone pinned to two cores (nproc 2), ``make tables`` took 396 s. The
tables are written without compression, which saves about 5 s a table, and
take 1.1 GB in build/lut.
