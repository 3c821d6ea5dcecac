.. ============================================================================
.. sc_biquad.rst   datasheet of the switched-capacitor low-pass biquad
.. ============================================================================

=========
sc_biquad
=========

1 Design
========

sc_biquad is a Fleischer-Laker low-pass biquad in its low-Q form, built around
two r2r_opamp instances at trim code 4. The first integrator (op amp XA1,
inverting input X1, output V1) sums the input through CIN and the output
through CFB into CA. The second (XA2, X2, VOUT) takes V1 through CC into CB and
is damped by CD. Every capacitor is a whole number of one cap_cmim unit, and
every switch is a CMOS transmission gate of sg13_hv_nmos and sg13_hv_pmos.
``clinch filter designs/sc_biquad.toml`` (``make filter``) writes the
network as netlist/sc_biquad.spice and its prediction as
build/sc_biquad/prediction.json. The subcircuit holds no ideal element.

The filter runs from two non-overlapping phases and their complements. The
switched capacitors connect as the table below gives. CIN and CFB share their
top-plate node and its switches, as do CC and CD, and CFB and CD share their
bottom-plate node. The top plates face the virtual grounds and the bottom
plates, with their larger stray capacitance, face driven nodes.

.. table:: Plates of the switched capacitors in each phase

   ========  ===============  ===============  ===============  ===============
   Name      Top in PH1       Top in PH2       Bottom in PH1    Bottom in PH2
   ========  ===============  ===============  ===============  ===============
   CIN       VCM              X1               VCM              VIN
   CFB       VCM              X1               VOUT             VCM
   CC        X2               VCM              V1               VCM
   CD        X2               VCM              VOUT             VCM
   ========  ===============  ===============  ===============  ===============

The first integrator takes the input inverted and delay-free in PH2 and the
output sampled in PH1, so V1 settles at the end of PH2. The second takes V1
inverted in PH1, so VOUT settles at the end of PH1 and holds through PH2. The
loop of the two integrators is therefore negative, and the DC gain is
CIN / CFB. The ports are given in the table below, in the order of the
subcircuit.

.. table:: Ports

   =====================  =========  =================================================
   Port                   Direction  Function
   =====================  =========  =================================================
   VDD, VSS               supply     3.3 V and 0 V
   VCM                    input      signal ground, 1.65 V
   VIN                    input      filter input, sampled in PH2
   VOUT                   output     low-pass output, settled at the end of PH1 and
                                     held through PH2
   PH1, PH1B, PH2, PH2B   input      the two non-overlapping phases and their
                                     complements
   D0, D1, D2, D3         input      f0 trim code, 3.3 V logic, code 8 untrimmed
   =====================  =========  =================================================

2 Capacitors and prediction
===========================

The tool writes the charge conservation of each virtual ground in each phase
in sympy, solves the four equations for the op amp outputs, and takes H(z)
from VIN to VOUT. Its denominator is

   (CA CB + CA CD) z^2 - (2 CA CB + CA CD - CC CFB) z + CA CB

with CA = CB = C at every code, so CD / C sets the pole radius and CC CFB / C^2
the angle. The exact ratios for 10 kHz and Q 0.707 at 500 kHz are
CD / C = 0.1945 and CC CFB / C^2 = 0.01726. Each pole is mapped by
s = fs ln z, with f0 = ``|s| / (2 pi)`` and Q = ``|s| / (2 |Re s|)``.

The capacitors are chosen together in whole units. Of the sets within 1 % of
the target in f0 and Q whose trim spans at least 16 % each way, the tool takes
the least total of units with no capacitor under 4 units and with V1 peaking
no higher than VOUT, so that the first integrator swings no further than the
output. Without the last two rules the least set would be 36 units with a
2-unit input capacitor (110 units in all), and the set that the design
review found, 51 units with 5, 9 and 10 (163 units), lets V1 peak 1.14 times
higher than VOUT. The chosen set holds 179 units, 8.95 pF, and lies
-0.03 % off the target in f0 and +0.69 % in Q at code 8. The tables below are
those that ``make filter`` writes, copied to doc/sc_biquad/prediction.rst.

.. include:: sc_biquad/prediction.rst

The response at the lowest, the untrimmed and the highest code, from the same
prediction, is drawn below by ``make doc/sc_biquad/response.png``.

.. image:: sc_biquad/response.png

3 Trim
======

A binary array of 2, 4, 8 and 16 units lies in parallel with each integrating
capacitor, and the code word D3 to D0 drives both arrays, so that
C = 43 + (15 - code) 2 units. A group is switched in while its bit is low,
so f0 rises with the code. A group that is switched out has its bottom plate
tied to VCM, so it loads the virtual ground with a fixed capacitance and holds
no signal charge. The complements of the code bits are made by four inverters
inside the filter.

On the exact mapping the trim moves f0 by +30.87 % at code 15 and by -21.21 %
at code 0, against +32.56 % and -21.92 % on the 1 / C estimate. Q moves from
0.705 at code 0 to 0.722 at code 15.

4 Switches and clocks
=====================

The clocks are two phases of 1 us less a non-overlap of 50 ns between their
half-supply points, with 5 ns edges, from 0 to 3.3 V. Every switch is sized
so that its on-resistance times the capacitance that it carries is at most
half of 1 % of the half period (5 ns), the other half being left to the
second switch in the capacitor's path. The on-resistance is read from the
tables at 50 mV across the gate, at every signal voltage from 0.85 to 2.45 V,
at each of the five corners and three temperatures, and the worst point
counts. A device below its gm/ID peak there is counted as off. The gates use
the least length of each device, 1 um fingers and twice the NMOS width in
PMOS. Every gate's worst point is ss at 125 C and 2.25 V, where a gate of
1 um NMOS and 2 um PMOS reads 5.28 kOhm. A direct .op of that gate there
gives 5.09 kOhm (tests/test_network.py), so the tables err 3.8 % on the safe
side.

5 Measurement
=============

The step bench (``clinch filter-step``) runs the filter from ideal clocks at
reltol 1e-4, steps VIN from VCM by 0.4 V in PH1 of period 30 (60.5 us), once
both op amps have left the rails, and reads VOUT 10 ns before PH2 falls in
each of the next 130 periods. V1 and VOUT must lie within 1.2 V of VCM in
the four periods before the step, or the run prints no figure. The fit
(``clinch fit``) takes the recursion y[n] = a1 y[n-1] + a2 y[n-2] + c by least
squares over a window from the third sample after the step, prints its rms
residual, and refuses a residual over 50 uV, a pole outside the unit circle
or on its negative axis, and a transient that has not fallen to 1 % by the
end of the window.

The first runs at transistor level were made by ``make filter-runs`` on this
revision, with the network around two
schematics of r2r_opamp (build/netlist/r2r_opamp.spice), outside CI. Their
figures are given in the table below, against the prediction at the same
code. Sign-off on the extracted op amp is not built yet.

.. table:: Step runs around the op amp schematic

   ===============  ====  =========  =========  ========  ========  ========  =====
   Corner           Code  f0 (Hz)    f0 error   Q         Q error   Residual  Run
   ===============  ====  =========  =========  ========  ========  ========  =====
   tt, 27 C         8     10005.3    +0.087 %   0.71200   +0.012 %  21.2 uV   214 s
   tt, 27 C         0     7875.1     -0.015 %   0.70621   +0.148 %  16.4 uV   208 s
   tt, 27 C         15    13108.4    +0.195 %   0.72120   -0.077 %  26.6 uV   187 s
   ss_wcs, -40 C    8     10015.5    +0.188 %   0.71129   -0.088 %  17.2 uV   227 s
   ===============  ====  =========  =========  ========  ========  ========  =====

Every run completed. The slow and cold run, with the complements of the code
bits made by the inverters inside the filter, did not stop where the design
review saw a run stop (finding F2). At tt and 27 C the trim moved f0 by
+31.01 % at code 15 and by -21.29 % at code 0.

6 Second computations
=====================

Each figure of this datasheet that sign-off does not simulate is held against
a second computation by a unit test, as listed below.

- The poles of the sympy H(z) agree within 1e-6 with the eigenvalues of the
  period map of a direct numpy time-stepping of the charge equations at code
  8 (tests/test_biquad.py).
- The written network with ideal switches, ideal capacitors and op amps of
  gain 1e6 (tests/cases/biquad_ideal.spice), stepped and sampled as the step
  bench does, gives f0 and Q within 0.1 % of the prediction at code 8
  (tests/test_network.py). Its run on this revision gave -0.00007 % in f0 and
  -0.00009 % in Q.
- The 1 / C estimate of the span, worked by hand for 32 fixed units and a
  1-unit LSB (+21.9 % and -17.0 %), lies within 2 points of the exact span
  (+20.89 % and -16.48 %), and 38 fixed units with a 1-unit LSB span only
  -14.66 % (tests/test_biquad.py).
- The worst on-resistance of the tables is held against a direct .op of the
  gate within 10 % (section 4).
