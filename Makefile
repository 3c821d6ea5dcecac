# ============================================================================
# Makefile   tables, sizing, layout and sign-off of clinch-sizer
# ============================================================================

PYTHON  ?= python3
CLINCH  := $(PYTHON) -m clinch
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# Each recipe that runs a step of the flow prints its wall and CPU time, and
# appends it to $(CLINCH_TIMES), which .ci/run prints at its end.
export CLINCH_TIMES ?= build/times.txt
TIMED   = $(PYTHON) -m clinch.times run

# numpy's BLAS would start a thread for every core in each process; the jobs and
# the test workers are spread over the cores already
export OPENBLAS_NUM_THREADS ?= 1
export OMP_NUM_THREADS      ?= 1

DESIGN  := designs/r2r_opamp.toml
SIZING  := build/r2r_opamp/sizing.json
PARTS   := r2r_input_pairs r2r_tails r2r_summing r2r_class_ab r2r_trim r2r_reference r2r_cascode_bias \
           r2r_output r2r_comp_caps
CELLS   := $(PARTS) r2r_opamp
LAID    := $(PARTS) r2r_opamp
CHECKS  := build/r2r_opamp/check

KINDS   := nmos pmos
CORNERS := tt ss ff sf fs
TABLES  := $(foreach kind,$(KINDS),$(foreach corner,$(CORNERS),build/lut/$(kind)_$(corner).npz))

NETLISTS    := $(CELLS:%=build/netlist/%.spice)
TRIM        := build/r2r_opamp/trim.json
COMP        := build/r2r_opamp/compensation.json
COMPENSATED := build/r2r_opamp/compensated.json
VARIANTS    := $(foreach form,single_zero zero_pair mirror_tap,build/netlist/r2r_opamp_$(form).spice)
LAYOUTS     := $(LAID:%=build/gds/%.gds)
LUMPED      := build/extracted/r2r_opamp_lumped.spice
INSTALLED   := build/.installed

.PHONY: all tables sizing trim compensate layout extracted filter filter-runs filter-sine step-samples views netlist check-sizing check-gm-match check-compensation \
        check-regions check-trim check-noise check-gmcm check-layout check-rules wiring test unit signoff lock clean FORCE
.DELETE_ON_ERROR:

all: tables sizing trim compensate layout extracted filter

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

# Build isolation stays on, because the editable build needs the wheel package,
# which a fresh virtual environment lacks.
$(INSTALLED): pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test,plot]'
	@touch $@

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES) &: clinch/lut.py clinch/kit.py clinch/spice.py | $(INSTALLED)
	$(TIMED) tables -- $(CLINCH) lut --out build/lut

# ----------------------------------------------------------------------------
# Sizing and schematic netlists
# ----------------------------------------------------------------------------

# 'make sizing CLAMP=1' sizes a draft (clinch size --clamp): a device that cannot be drawn
# or looked up is taken at the nearest legal size and point, with a CLAMPED line and a
# "clamped" entry in the sizing. check-sizing fails a draft; compensate, check-gm-match and
# the layout refuse it. A sizing that is up to date needed no clamp and stands; a make
# without CLAMP=1 sizes a draft again, so that an undrawable device fails with its name.
CLAMPING := $(filter-out 0 no,$(CLAMP))
DRAFT    := $(if $(CLAMPING),,$(shell grep -ls '"clamped"' $(SIZING) 2>/dev/null))

sizing: $(SIZING) $(NETLISTS)

$(SIZING) $(NETLISTS) &: $(DESIGN) $(TABLES) clinch/size.py clinch/design.py clinch/control.py \
                         clinch/op.py clinch/instance.py $(DRAFT:%=FORCE) | $(INSTALLED)
	$(TIMED) sizing -- $(CLINCH) size $(DESIGN) --lut build/lut --out build --netlists build/netlist \
	  $(if $(CLAMPING),--clamp)

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# clinch trim chooses the quiescent target and the code of every point from the
# operating point at 1.65 V and the tables, and holds its prediction against the
# simulated current (build/r2r_opamp/trim.json). It writes the record where the
# prediction misses, and check-trim fails on it. The compensation models each
# point at the chosen code and the codes beside it as well as at code 4.
#
# The power-ups that seed the operating points are kept in $(CACHE), keyed by the
# deck and the netlist's content, so that trim, the compensation models and
# check-trim, which run the same netlist, power up each point once.

CACHE := build/cache

trim: $(TRIM)

$(TRIM): $(SIZING) $(TABLES) clinch/trim.py clinch/op.py clinch/points.py clinch/lut.py \
         signoff/r2r_opamp.limits.toml | $(INSTALLED)
	$(TIMED) trim -- $(CLINCH) trim $(DESIGN) --sizing $(SIZING) --out build/r2r_opamp --cache $(CACHE)

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------
# clinch compensate runs in three stages, so that a change below one stage reruns
# only that stage and those after it:
#   models  the loop model's .op figures of every point and code (MODELS)
#   choose  the least Cc of each form over the models, and the kick screen, which
#           picks the form (build/r2r_opamp/compensation.json)
#   write   build/netlist/r2r_opamp.spice and the part that holds the capacitors,
#           build/netlist/r2r_comp_caps.spice, with the chosen form and Cc, beside
#           the variants, and the sizing with those capacitors in place
#           (build/r2r_opamp/compensated.json), from which the layout is drawn

MODELS := build/r2r_opamp/compensate/models.json
SCREEN := benches/kick.sp $(wildcard benches/*.inc)

compensate: $(COMPENSATED)

$(MODELS): $(SIZING) $(TRIM) $(DESIGN) clinch/loop.py clinch/points.py clinch/op.py clinch/size.py clinch/spice.py \
           clinch/instance.py signoff/r2r_opamp.limits.toml | $(INSTALLED)
	$(TIMED) compensate-models -- $(CLINCH) compensate $(DESIGN) --stage models --sizing $(SIZING) --out build \
	  --trim $(TRIM) --cache $(CACHE)

$(COMP): $(MODELS) $(SIZING) $(DESIGN) clinch/choice.py clinch/screen.py clinch/variants.py clinch/loop.py \
         clinch/points.py clinch/size.py $(SCREEN) signoff/r2r_opamp.limits.toml | $(INSTALLED)
	$(TIMED) compensate-choose -- $(CLINCH) compensate $(DESIGN) --stage choose --sizing $(SIZING) --out build

$(COMPENSATED) $(VARIANTS) &: $(COMP) $(SIZING) $(DESIGN) clinch/writer.py clinch/variants.py clinch/loop.py \
                              clinch/size.py | $(INSTALLED)
	$(TIMED) compensate-write -- $(CLINCH) compensate $(DESIGN) --stage write --sizing $(SIZING) --out build \
	  --netlists build/netlist

# ----------------------------------------------------------------------------
# Switched-capacitor biquad
# ----------------------------------------------------------------------------
# clinch filter solves the biquad in z from its charge equations, chooses the
# capacitors in whole units and the trim LSB, sizes the switches from the tables,
# and writes the prediction at every code and the network around two r2r_opamp
# instances.

FILTER_DESIGN := designs/sc_biquad.toml
PREDICTION    := build/sc_biquad/prediction.json
FILTER_NET    := build/netlist/sc_biquad.spice

filter: $(PREDICTION) $(FILTER_NET)

$(PREDICTION) $(FILTER_NET) build/sc_biquad/prediction.rst &: $(FILTER_DESIGN) $(TABLES) clinch/biquad.py \
                                                             clinch/network.py clinch/switches.py clinch/fit.py \
                                                             clinch/size.py clinch/lut.py | $(INSTALLED)
	$(TIMED) filter -- $(CLINCH) filter $(FILTER_DESIGN) --lut build/lut --out build --netlists build/netlist

# |H(z)| at the lowest, untrimmed and highest codes, for the datasheet
doc/sc_biquad/response.png: $(PREDICTION) doc/sc_biquad/response.py | $(INSTALLED)
	$(PYTHON) doc/sc_biquad/response.py $< $@

doc/sc_biquad/prediction.rst: $(PREDICTION)
	cp build/sc_biquad/prediction.rst $@

# The sampled step response at codes 0, 8 and 15, kept from the trim bench's run
# at tt of the last sign-off (step-samples), and drawn with the fitted recursion
step-samples:
	$(PYTHON) doc/sc_biquad/step.py collect build/signoff/sc_biquad/spec/trim/tt doc/sc_biquad/step.txt \
	  --run "the trim bench of 'signoff run signoff/sc_biquad.toml' at tt, on $$(git describe --always --dirty)"

doc/sc_biquad/step.png: doc/sc_biquad/step.txt doc/sc_biquad/step.py clinch/fit.py | $(INSTALLED)
	$(PYTHON) doc/sc_biquad/step.py draw $< $@

# The step bench at the slow and cold crossing, which the locked corners leave
# out, around the extracted op amp, outside CI. The run takes a few minutes.
FILTER_RUNS := build/sc_biquad/runs

filter-runs: $(PREDICTION) $(FILTER_NET) $(LUMPED)
	mkdir -p $(FILTER_RUNS)/ss_wcs_-40
	set -o pipefail; $(CLINCH) filter-step $(FILTER_DESIGN) --code 8 --corner ss --passives wcs --temp -40 \
	  --opamp $(LUMPED) --out $(FILTER_RUNS)/ss_wcs_-40 | tee $(FILTER_RUNS)/ss_wcs_-40.txt

# A sine at the predicted f0 of code 8 against the phase of H(z), outside CI at
# tt and 27 C, around the extracted op amp. The run takes several minutes.
filter-sine: $(PREDICTION) $(FILTER_NET) $(LUMPED)
	mkdir -p $(FILTER_RUNS)/sine_tt_27
	set -o pipefail; $(CLINCH) filter-sine $(FILTER_DESIGN) --code 8 --corner tt --passives typ --temp 27 \
	  --opamp $(LUMPED) --out $(FILTER_RUNS)/sine_tt_27 | tee $(FILTER_RUNS)/sine_tt_27.txt

# The committed netlists are renewed from the built ones; sign-off holds the two equal.
netlist: $(COMPENSATED) $(NETLISTS) $(VARIANTS) $(FILTER_NET)
	cp $(NETLISTS) $(VARIANTS) $(FILTER_NET) netlist/

# ----------------------------------------------------------------------------
# Own checks of the sizing
# ----------------------------------------------------------------------------
# A miss fails unless signoff/pending lists it as miss:sizing:DEVICE, or as
# miss:regions:DEVICE (margin) or miss:share:DEVICE (floating source) for
# check-regions.

check-sizing: $(CHECKS)/check_sizing.json
check-gm-match: $(CHECKS)/check_gm_match.json
check-compensation: $(CHECKS)/check_compensation.json
check-regions: $(CHECKS)/check_regions.json
check-trim: $(CHECKS)/check_trim.json
check-noise: $(CHECKS)/check_noise.json
check-gmcm: $(CHECKS)/check_gmcm.json

# The .op does not see Cc, so the checks of the sizing run on whichever netlist of
# the op amp was written last, the sizing's or the compensated one, and do not
# wait for the compensation.
$(CHECKS)/check_sizing.json: $(SIZING) clinch/check.py clinch/op.py signoff/pending
	$(TIMED) check-sizing -- $(CLINCH) check-sizing --sizing $(SIZING) --netlist build/netlist/r2r_opamp.spice \
	  --out $(CHECKS) --pending signoff/pending

$(CHECKS)/check_gm_match.json: $(SIZING) clinch/check.py clinch/op.py
	$(TIMED) check-gm-match -- $(CLINCH) check-gm-match --sizing $(SIZING) --netlist build/netlist/r2r_opamp.spice \
	  --out $(CHECKS)

$(CHECKS)/check_compensation.json: $(COMP) $(VARIANTS) clinch/compensate.py clinch/choice.py clinch/loop.py \
                                   clinch/writer.py clinch/op.py
	$(TIMED) check-compensation -- $(CLINCH) check-compensation $(DESIGN) --sizing $(SIZING) --compensation $(COMP) \
	  --netlists build/netlist --out $(CHECKS)

# Every code of every point at 1.65 V, against the code that clinch trim chose, on
# the netlist that clinch trim wrote from the sizing
$(CHECKS)/check_trim.json: $(TRIM) clinch/trim.py clinch/op.py clinch/points.py
	$(TIMED) check-trim -- $(CLINCH) check-trim --trim $(TRIM) --sizing $(SIZING) \
	  --netlist build/r2r_opamp/trim/r2r_opamp.spice --out $(CHECKS) --cache $(CACHE)

# The Gm of the sign-off bench gmcm, run on the schematic at tt and 27 C, against
# half the sum of the gm of M1 to M4 from the follower's .op at 0.3, 1.65 and 3.0 V
$(CHECKS)/check_gmcm.json: $(SIZING) clinch/gmcm.py clinch/op.py benches/follower_nodes.inc \
                           signoff/r2r_opamp.limits.toml | $(INSTALLED)
	$(TIMED) check-gmcm -- $(CLINCH) check-gmcm --sizing $(SIZING) --netlist build/netlist/r2r_opamp.spice \
	  --out $(CHECKS) --cache $(CACHE)

# The noise bench at tt and 27 C against the prediction from the sizing and the
# tables, at 1, 10 and 100 kHz. The noise sees Cc, so it runs on the compensated
# netlist.
$(CHECKS)/check_noise.json: $(SIZING) $(TABLES) $(COMPENSATED) benches/noise.sp benches/follower_nodes.inc \
                            clinch/noise.py clinch/lut.py clinch/spice.py | $(INSTALLED)
	$(TIMED) check-noise -- $(CLINCH) check-noise --sizing $(SIZING) --lut build/lut \
	  --netlist build/netlist/r2r_opamp.spice --out $(CHECKS)

# The margins at every point of the phase-margin row, at codes 4 and 2 and at the
# code that clinch trim chose there with the codes beside it, on the netlist that clinch
# trim wrote from the sizing. It differs from the compensated netlist only by the
# capacitors, which the .op does not see, and its power-ups are those of the
# compensation models, taken from $(CACHE).
$(CHECKS)/check_regions.json: $(SIZING) $(TRIM) clinch/regions.py clinch/op.py clinch/points.py \
                              signoff/r2r_opamp.limits.toml signoff/pending
	$(TIMED) check-regions -- $(CLINCH) check-regions --sizing $(SIZING) \
	  --netlist build/r2r_opamp/trim/r2r_opamp.spice --limits signoff/r2r_opamp.limits.toml --out $(CHECKS) \
	  --pending signoff/pending --trim $(TRIM) --cache $(CACHE)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# The netlist of the whole op amp that the benches run (signoff/r2r_opamp.toml)
extracted: $(LUMPED)

# Each part is drawn from its own slice of the compensated sizing, which
# layout/slices.py rewrites only when its text changes, so that a new Cc redraws
# r2r_comp_caps alone. The stamp keeps the slicer from running on every make, and
# a slice that has gone missing is written again.
SLICES := $(PARTS:%=build/layout/slices/%.json)
PCELLS := $(PARTS:%=build/layout/%.pcells.gds)

build/layout/slices.stamp: $(COMPENSATED) layout/slices.py layout/sizing.py | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) layout/slices.py $(COMPENSATED) build/layout/slices
	@touch $@

$(SLICES): build/layout/slices.stamp
	@test -f $@ || $(PYTHON) layout/slices.py $(COMPENSATED) $(@D)

# The unit transistors and passives of each part, from SG13_dev. The kit's PCell
# library writes each preprocessed module to the temporary folder under a fixed
# name and removes it after loading, so two KLayout runs that share a folder can
# remove the file under each other; each part gets a folder of its own.
$(PCELLS): build/layout/%.pcells.gds: build/layout/slices/%.json layout/pcells.py layout/sizing.py clinch/kit.py \
                                      clinch/instance.py | $(INSTALLED)
	@mkdir -p build/layout/tmp/$*
	$(TIMED) pcells-$* -- env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=build/layout/tmp/$* \
	  $(KLAYOUT) -zz -r layout/pcells.py -rd sizing=$< -rd out=$@ -rd cells=$*

# The netlist that the benches run: Magic's extraction of the whole op amp by
# signoff extract (build/magic), lumped onto the schematic's devices by clinch
# lumped. With lumped set empty, signoff extract writes Magic's netlist and not
# the one that the configuration names.
MAGIC := build/magic/r2r_opamp.spice

$(LUMPED): build/gds/r2r_opamp.gds $(COMPENSATED) clinch/wiring.py signoff/r2r_opamp.toml | $(INSTALLED)
	$(TIMED) extracted -- signoff extract -D lumped= --to $(dir $(MAGIC)) --out build/signoff/extract \
	  signoff/r2r_opamp.toml r2r_opamp
	$(CLINCH) lumped $(MAGIC) build/netlist/r2r_opamp.spice --cell r2r_opamp --out $@

# The whole op amp is placed and wired from the groups' cells and files.
build/gds/r2r_opamp.gds build/layout/r2r_opamp.groups.json &: layout/r2r_opamp.py $(PARTS:%=build/gds/%.gds) \
                                                           layout/drawing.py layout/groups.py layout/sizing.py \
                                                           $(COMPENSATED) | $(INSTALLED)
	$(TIMED) layout-r2r_opamp -- $(PYTHON) layout/r2r_opamp.py $(COMPENSATED) build/gds build/layout \
	  build/gds/r2r_opamp.gds build/layout/r2r_opamp.groups.json

build/gds/%.gds: layout/%.py build/layout/slices/%.json build/layout/%.pcells.gds layout/groups.py layout/drawing.py \
                 layout/sizing.py clinch/kit.py clinch/instance.py | $(INSTALLED)
	@mkdir -p $(@D) build/layout
	$(TIMED) layout-$* -- $(PYTHON) layout/$*.py build/layout/slices/$*.json build/layout/$*.pcells.gds $@ \
	  build/layout/$*.groups.json

# Views of the groups for the layout datasheet, committed in doc/layout
views: $(LAID:%=doc/layout/%.png) doc/layout/r2r_opamp_floor.png doc/review/limit_cycle.png doc/trim/quiescent.png \
       doc/trim/choice.rst doc/sc_biquad/response.png doc/sc_biquad/prediction.rst doc/sc_biquad/step.png \
       doc/noise/density.png doc/gmcm/gm.png

# Drawn with the klayout Python module in the kit's layer colours. The floor plan
# shows the block's own wiring, and each group as a named frame.
doc/layout/r2r_opamp_floor.png: build/gds/r2r_opamp.gds layout/view.py | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) layout/view.py $< $@ 1

doc/layout/%.png: build/gds/%.gds layout/view.py | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) layout/view.py $< $@

# The single-zero variant held in its limit cycle, for the design review
doc/review/limit_cycle.png: doc/review/limit_cycle.py doc/review/limit_cycle.sp $(VARIANTS) | $(INSTALLED)
	$(PYTHON) doc/review/limit_cycle.py build/netlist/r2r_opamp_single_zero.spice $@ --folder build/review/limit_cycle

# The trim: the current at every code and point from make check-trim, and the
# table of the choice that clinch trim wrote
doc/trim/quiescent.png: $(CHECKS)/check_trim.json doc/trim/quiescent.py | $(INSTALLED)
	$(PYTHON) doc/trim/quiescent.py $< $@

doc/trim/choice.rst: $(TRIM)
	cp build/r2r_opamp/trim_table.rst $@

# Gm over the common mode at each corner at 27 C on the extracted netlist, swept
# by clinch gmcm-bench outside sign-off, with the transitions of both switches
GMCM_RUNS    := build/r2r_opamp/gmcm
GMCM_CORNERS := tt ss_wcs ff_bcs ss_bcs ff_wcs sf fs
GMCM_SWEEPS  := $(GMCM_CORNERS:%=$(GMCM_RUNS)/%_27/gmcm.json)

$(GMCM_SWEEPS): $(GMCM_RUNS)/%_27/gmcm.json: $(LUMPED) clinch/gmcm.py benches/follower_nodes.inc \
                                             signoff/r2r_opamp.limits.toml | $(INSTALLED)
	$(CLINCH) gmcm-bench --corner $* --temp 27 --netlist $(LUMPED) --out $(@D) \
	  --revision "$$(git describe --always --dirty)"

doc/gmcm/gm.png: $(GMCM_SWEEPS) doc/gmcm/gm.py | $(INSTALLED)
	$(PYTHON) doc/gmcm/gm.py $(GMCM_SWEEPS) --out $@

# The noise density of the bench from make check-noise, with the prediction
doc/noise/density.png: $(CHECKS)/check_noise.json doc/noise/density.py | $(INSTALLED)
	$(PYTHON) doc/noise/density.py $< $@

# Wiring capacitance of the signal nets of the op amp, from the netlist that
# Magic extracted in make extracted (build/magic); the fold nodes
# and the output gates are compared in pairs.
WIRED_NETS := DN1 DN2 DP1 DP2 A B L1 L2 SN1 SN2 SP1 SP2 OUT INP INN TAILN TAILP VB2 VB3 VBP VBN VBN0 VBP0

wiring: $(LUMPED)
	$(CLINCH) wiring $(MAGIC) --nets $(WIRED_NETS) \
	  --pairs DN1:DN2 DP1:DP2 A:B SN1:SN2 SP1:SP2 --out $(CHECKS)

# ----------------------------------------------------------------------------
# Own checks of the layouts
# ----------------------------------------------------------------------------
# check-layout holds every built layout against its groups file: a closed guard
# ring of the right type on the right net around each group, and a tied dummy of
# the same finger and gate length at each row end of a matched set. check-rules
# measures LU.b and the wide-metal spaces in the project's own KLayout Python. A
# miss fails unless signoff/pending lists it as miss:layout:CELL:GROUP or
# miss:rules:CELL:RULE.

check-layout: $(CHECKS)/check_layout.json
check-rules: $(CHECKS)/check_rules.json

$(CHECKS)/check_layout.json: $(LAYOUTS) clinch/intent.py clinch/gds.py signoff/pending | $(INSTALLED)
	$(TIMED) check-layout -- $(CLINCH) check-layout $(LAID) --gds build/gds --groups build/layout --out $(CHECKS) \
	  --pending signoff/pending

$(CHECKS)/check_rules.json: $(LAYOUTS) clinch/rules.py clinch/gds.py signoff/pending | $(INSTALLED)
	$(TIMED) check-rules -- $(CLINCH) check-rules $(LAYOUTS) --out $(CHECKS) --pending signoff/pending

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit check-sizing check-gm-match check-compensation check-regions check-trim check-noise check-gmcm check-layout \
      check-rules signoff

# The table tests read the full tables in build/lut, the layout tests the compensated sizing.
# The test files are spread over the cores, each file in one worker, so that a file's
# shared fixtures are built once.
unit: $(TABLES) $(COMPENSATED) | $(INSTALLED)
	$(TIMED) unit -- $(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff: all
	$(TIMED) signoff-r2r_opamp -- signoff run signoff/r2r_opamp.toml
	$(TIMED) signoff-sc_biquad -- signoff run signoff/sc_biquad.toml

# Pending rows that the lock allows
# A row stays when its key is on the locked list or matches a wildcard key
# there (* stands for any text), or when its reason starts with 'tool:'.
define PENDING_FILTER
FILENAME == ARGV[1] && !/^[[:space:]]*(#|$$)/ {
  pattern = $$1
  gsub(/[.]/, "[.]", pattern)
  gsub(/[*]/, ".*", pattern)
  allowed["^" pattern "$$"] = 1
  next
}
FILENAME == ARGV[1] { next }
/^[[:space:]]*(#|$$)/ || $$2 ~ /^tool:/ { print; next }
{ for (pattern in allowed) if ($$1 ~ pattern) { print; next } }
endef
export PENDING_FILTER

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	@if [ -f signoff/pending ]; then \
	  awk "$$PENDING_FILTER" ../shared/lock/signoff/pending signoff/pending > signoff/pending.new && \
	  mv signoff/pending.new signoff/pending; \
	else cp ../shared/lock/signoff/pending signoff/pending; fi

clean:
	rm -rf build

FORCE:
