# clinch-sizer

clinch-sizer sizes analog blocks by gm/ID for the 3.3 V devices of the IHP SG13G2 kit (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). Its first block is a compact rail-to-rail class-AB op amp with an NMOS and a PMOS input pair, a folded-cascode summing circuit and cascode compensation, after Hogervorst et al. (IEEE JSSC, 1994). A switched-capacitor low-pass biquad built around two copies of the op amp follows it: `clinch filter` solves it in the z-domain from its charge equations, chooses its capacitors in whole units and its 4-bit trim, sizes its transmission gates from the tables, and writes its network (netlist/sc_biquad.spice) and its prediction of f0, Q and DC gain at every code (doc/sc_biquad.rst).

The tool sweeps each device type in ngspice into lookup tables, sizes every device of a design file from its gm/ID, length, current and terminal voltages, writes the schematic netlist, and draws the layout from the kit's PCells. The op amp is written as a subcircuit `r2r_opamp` with one instance of each of its parts, which the design file lists as cells with their matched groups. Every part is laid out as a cell of its own from the compensated sizing, with its matched sets in common-centroid or interdigitated rows, a dummy at each row end and a guard ring around each device type. layout/r2r_opamp.py places the nine cells in two columns around a routing channel and wires them into the whole op amp, which passes DRC, LVS and extraction with wire resistance in sign-off. Every bench of the specification runs on the project's own netlist of the extracted block, the schematic's devices with Magic's capacitance summed between each pair of nets, which `make extracted` writes with `signoff extract` and `clinch lumped` (doc/layout.rst, doc/r2r_opamp.rst).

## Commands

Two commands serve a fresh machine, run from the project's root.

| Command | Result |
|---|---|
| `make` | device tables (build/lut), sizing (build/r2r_opamp/sizing.json), compensation (build/r2r_opamp/compensation.json, and the sizing with the chosen capacitors in build/r2r_opamp/compensated.json), netlists (build/netlist) and layouts (build/gds, the nine group cells and the whole op amp r2r_opamp) of the default design designs/r2r_opamp.toml, and the biquad's network and prediction from designs/sc_biquad.toml. The compensation signs off the first form, by worst-case UGBW, that settles after the burst of the kick bench at the screen points of the design file |
| `make test` | the unit tests (spread over the cores by pytest-xdist), `make check-sizing` and `make check-gm-match` (the sizing's predictions against the ngspice operating point), `make check-compensation` (the loop model of every compensation form against a loop-gain probe, and the single-zero hand zeros against the model's), `make check-regions` (VDS over VDSAT of every device marked saturated, at the phase-margin points and three common modes, and the share of its branch current that each floating source carries at trim codes 0 to 7), `make check-trim` (the code that `make trim` chose at each of the 21 points against the best of all eight codes simulated at 1.65 V, and the prediction of `make trim` against its simulated current), `make check-noise` (the noise bench at tt and 27 C on the schematic against `clinch noise`, the density predicted from the tables' thermal and flicker densities of the input pairs, the summing sources and mirror and the replica's outputs, within 20 % at 1, 10 and 100 kHz), `make check-gmcm` (the input stage's Gm of the gmcm bench on the schematic at tt and 27 C against half the sum of the gm of M1 to M4 from the .op, within 5 % at 0.3, 1.65 and 3.0 V), `make check-layout` (every built layout against its groups file: a closed guard ring of the right type on the right net around each group, and a tied dummy of the same finger and gate length at each row end of a matched set), `make check-rules` (LU.b and the wide-metal spaces of every built layout, measured in the project's own KLayout Python), then `signoff run signoff/r2r_opamp.toml` and `signoff run signoff/sc_biquad.toml` on the views just built |

Before it builds anything, `make` installs the project with its Python dependencies, pytest, pytest-xdist and the klayout module of the tests into the Python that PYTHON names (default python3). This is done once and recorded in the stamp build/.installed, so a fresh virtual environment is enough.

Other targets are `make tables`, `make sizing`, `make trim` (the quiescent target and the trim code of every point, chosen from the operating point at 1.65 V and the tables, in build/r2r_opamp/trim.json), `make compensate` (Cc over code 4 and over the chosen codes and the codes beside them, in three stages that make reruns apart: the loop models of every point and code in build/r2r_opamp/compensate/models.json, the choice of form and Cc with the kick screen, and the writer of the netlists and the compensated sizing), `make layout` (each part from its own slice of the compensated sizing in build/layout/slices, so that only the parts whose devices changed are drawn again), `make extracted`, `make views` (PNG views of the layout cells and the floor plan of the op amp for the datasheet, committed in doc/layout, the limit cycle of the single-zero variant for the design review, doc/review/limit_cycle.png, the quiescent current at every trim code with the table of the choice, doc/trim, and the biquad's predicted |H(z)| at codes 0, 8 and 15 with its tables of capacitors, codes and switches, and its sampled step response with the fitted recursion, doc/sc_biquad, the noise density of make check-noise with the prediction, doc/noise/density.png, and the input stage's Gm over the common mode at the seven corners at 27 C on the extracted netlist, swept by `clinch gmcm-bench --corner`, doc/gmcm/gm.png), `make signoff`, `make wiring` (the extracted wiring capacitance of the op amp's signal nets, from Magic's netlist in build/magic, with the fold nodes and output gates compared in pairs), `make filter` (the biquad's prediction in build/sc_biquad/prediction.json and its network in build/netlist/sc_biquad.spice), `make filter-runs` (the step bench of the biquad around the extracted op amp at ss_wcs -40 C, the slow and cold crossing that the locked corners leave out; outside CI), `make filter-sine` (the biquad around the extracted op amp at tt 27 C with a sine at the predicted f0 of code 8, whose phase of VOUT against VIN is held within 3 deg of the phase of H(z); outside CI), `make step-samples` (copies the sampled step response of the trim bench's last sign-off run at tt into doc/sc_biquad/step.txt, from which `make views` draws doc/sc_biquad/step.png), `make netlist` (copies the built netlists over the committed ones in netlist/, which sign-off holds equal) `make sizing CLAMP=1` (a draft that takes each device the tables cannot serve at the nearest legal point, says so for each, and that check-sizing fails and every later step refuses) and `make lock` (copies the locked specification from ../shared/lock and keeps only the pending rows that the locked list holds or allows by a wildcard, or whose reason starts with 'tool:'). `.ci/run` checks the tools and the kit, installs through the same stamp, builds everything from source and runs `make test`. Every step of the flow prints its wall and CPU time as a `time:` line and appends it to build/times.txt; `.ci/run` ends with those times, the time of each sign-off check and the build and judging time of each planted fault (`python3 -m clinch.times report`), and a bound for two cores.

## Requirements

The project needs the tools below on PATH, with the kit installed under PDK_ROOT (default /opt/pdk).

| Tool | Used for |
|---|---|
| ngspice 45 | device sweeps and benches, with the kit's OSDI models |
| KLayout 0.30 | the kit's PCells, run as `klayout -zz` |
| signoff | the project's sign-off (DRC, LVS, extraction, benches over corners and mismatch) |
| Python 3.11 (`make` installs numpy, scipy, sympy, gdstk, pytest, pytest-xdist, klayout and matplotlib) | the tool, the layout placer, the tests and the plots |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. The specification is locked in signoff/r2r_opamp.limits.toml and signoff/sc_biquad.limits.toml, and is never edited here.

The biquad's benches, step and trim, are commands of the tool (`python3 -m clinch filter-bench step|trim`) that signoff runs at each corner. They run the network of netlist/sc_biquad.spice around the extracted op amp that signoff/r2r_opamp.toml names, fit f0 and Q from the sampled step response, and print them against build/sc_biquad/prediction.json. The filter has no layout of its own yet, so signoff holds its rows as met on the schematic, and signoff/pending lists them with their figures.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| clinch/ | the tool: kit facts, ngspice runner, device tables, design files, sizing, the control solve, the compensation and its loop model, and the checks |
| benches/ | ngspice benches of the op amp (loop gain, supply current, swing, supply rejection, offset, start-up, follower steps, a burst on the output, inverting steps), run by signoff, and the follower nodesets that seven of them include |
| designs/ | design files (devices with role, gm/ID, length, current and terminal voltages, and cells) |
| layout/ | the KLayout scripts of the PCells and the views, the gdstk drawing module of the groups, and one generator a cell |
| netlist/ | schematic netlists written by `clinch size` and `clinch compensate` (the op amp as one instance of each part, every part on its own, and the compensation variants), committed |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheets, the device tables and the design review, with the probe that draws the review's limit cycle (doc/review) |
| tests/ | unit tests; tests/cases holds inputs written here, with their generators, and tests/faults the deliberate test bugs that sign-off plants |
