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

The sign-off benches step and trim (``clinch filter-bench``, run by
``signoff run signoff/sc_biquad.toml``) drive the network from ideal clocks
and VCM at reltol 1e-4. The supply, VCM, VIN and the code bits rise from 0 V
over 10 us and the transient starts from that state, because the filter's
virtual grounds have no DC path and its operating point did not converge at
tt and code 15. Gear integration, a 1 TOhm shunt on every node and a greatest
time step of 20 ns are used. VIN steps from VCM by 0.4 V in PH1 of period 30
(60.5 us), once both op amps have left the rails, and VOUT is read 10 ns
before PH2 falls in each of the next 130 periods. V1 and VOUT must lie within
1.2 V of VCM in the four periods before the step, or the run prints no figure.
The fit (``clinch fit``) takes the recursion y[n] = a1 y[n-1] + a2 y[n-2] + c
by least squares over a window from the third sample after the step, prints
its rms residual, and refuses a residual over 50 uV, a pole outside the unit
circle or on its negative axis, and a transient that has not fallen to 1 % by
the end of the window.

The two op amps in these runs are the extracted netlist that the op amp's own
sign-off judges (build/extracted/r2r_opamp_lumped.spice, named by
signoff/r2r_opamp.toml). While the filter has no layout, signoff hands the
benches the op amp's schematic with the network, so the benches put the
extraction in its place, print its path in their log, and refuse a netlist of
the op amp that instantiates its group cells or holds no wiring capacitance.
signoff therefore reports the rows as met on the schematic of the filter, and
signoff/pending lists them until the filter's own layout exists.

6 Sign-off results
==================

The step bench runs code 8 at the three corners of the specification. Its
figures in the sign-off run of this revision are given in the table below,
against the prediction of f0 = 9996.7 Hz and Q = 0.71191 at code 8. The
binding rows hold f0 and Q within 3 % at tt, and the stretch rows at every
corner.

.. table:: Step bench at code 8, sign-off run

   ==================  =========  =========  ========  ========  ========  =====
   Corner              f0 (Hz)    f0 error   Q         Q error   Residual  Run
   ==================  =========  =========  ========  ========  ========  =====
   tt, 27 C            10003.6    +0.070 %   0.71214   +0.033 %  3.6 uV    242 s
   ss_wcs, 125 C       10000.7    +0.040 %   0.71212   +0.029 %  2.4 uV    249 s
   ff_bcs, -40 C       10009.6    +0.129 %   0.71198   +0.009 %  4.1 uV    267 s
   ss_wcs, -40 C       10005.7    +0.091 %   0.71184   -0.010 %  3.3 uV    315 s
   ==================  =========  =========  ========  ========  ========  =====

The last line is the slow and cold crossing that the locked corners leave
out (finding F2), run once outside CI by ``make filter-runs`` on the same
network and extraction, with the complements of the code bits made by the
inverters inside the filter. It completed.

The trim bench runs codes 0, 8 and 15 side by side at tt. The table below
gives its figures in the same sign-off run. f0 moves by +30.89 % at code 15
and by -21.22 % at code 0 against code 8, where the specification asks for
15 % each way and the prediction gives +30.87 % and -21.21 %.

.. table:: Trim bench at tt, 27 C, sign-off run

   ====  =========  ==========  =========  =========  ========  ========  ========
   Code  f0 (Hz)    Predicted   f0 error   Q          Q error   Residual  Run
   ====  =========  ==========  =========  =========  ========  ========  ========
   0     7881.27    7876.3      +0.063 %   0.70540    +0.033 %  2.4 uV    249 s
   8     10003.6    9996.7      +0.070 %   0.71214    +0.033 %  3.6 uV    266 s
   15    13094.0    13082.9     +0.085 %   0.72189    +0.018 %  3.5 uV    259 s
   ====  =========  ==========  =========  =========  ========  ========  ========

The samples of that run and the fitted recursion of each code are drawn below
by ``make doc/sc_biquad/step.png`` from doc/sc_biquad/step.txt, which
``make step-samples`` copies from the trim bench's run folder and whose header
names the run.

.. image:: sc_biquad/step.png

The second op amp takes its charge in PH1. In the period after the step with
the greatest transfer (22.6 mV at code 8, tt), VOUT comes within 1 % of its
value at the end of PH1 113 ns after PH1 rises, and moves by 4.0 uV in the
last 100 ns of the phase, 0.018 % of the transfer. At ss_wcs and 125 C the
same figures are 163 ns and 2.6 uV, and at ff_bcs and -40 C 125 ns and
4.4 uV, in the step bench of the same sign-off run; at ss_wcs and -40 C
(make filter-runs) they are 143 ns and 3.6 uV. The half period holds 945 ns
of the phase.

A planted fault writes the coupling capacitor CC with 15 units into the
network while the prediction keeps 14 (tests/faults/coupling_unit_added.patch).
The model puts f0 and Q 3.515 % high at code 8 before the fault is planted. In
its sign-off run the step bench measured +3.604 % in f0 and +3.529 % in Q,
and spec:f0_error failed, as the fault's entry expects.

A sine of 0.2 V at the predicted f0 of code 8 (9996.65 Hz), run once at tt
and 27 C around the extracted op amp by ``make filter-sine`` on this
revision, checks the fitted f0 without the fit. Over 5 periods after 3
periods of settling, the phase of VOUT against VIN was -89.995 deg against
-90.106 deg for H(z) at that frequency, 0.111 deg apart where 3 deg is
allowed, and the gain was 0.71485 against 0.71285. The least-squares sine left
28.1 uV rms, and the run took 814 s beside other runs on the machine.

7 Second computations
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
- The phase of the sine run of section 6 at the predicted f0 lies within
  3 deg of the phase of H(z) (make filter-sine, outside CI), and the fit of a
  sine and the phase of H(z) are held by hand calculations in
  tests/test_sine.py (-90.106 deg at code 8).
- The worst on-resistance of the tables is held against a direct .op of the
  gate within 10 % (section 4).
