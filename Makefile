# Core clock PLL on ASAP7: builds every view from source and runs the sign-off.
#   make netlists     xschem netlists each leaf cell (cells/*.sch) into build/cells/ through cells/xschemrc
#   make osdi         OpenVAF compiles model/*.va into build/osdi/
#   make test         builds everything, runs the Tcl measurement tests and `signoff run` on each
#                     configuration, prints signoff/pending
#   make tcl-tests    the tests of the benches' Tcl measurements (tests/*_test.tcl)
#   make py-tests     the tests of the benches' Python measurements (tests/*_test.py)
#   make lock-plot    the closed transistor loop at typical, its lock transient in docs/plots/lock_tt.png,
#                     the bench's verdict; fails only when the loop itself fails
#   make codes        rtl/pll_codes.svh, the RTL's pump-code table, from model/rule.py
#   make plots        tuning curves and lock transient of the last signoff run, in docs/plots/
#   make beh-loop     the behavioural loop (model/) at typical, in docs/plots/beh_lock_tt.png
#   make loop-timing  the closed transistor loop at tt, ss and ff, timed, recorded in docs/loop-timing.md
#   make loop-modes   the transistor loop at N = 8 (tt), N = 10 (ss_cold) and a leading start (ss),
#                     recorded in docs/loop-modes.md (review L-7, L-2; not in CI)
#   make wire-study   every bench with corners at wire = 2 (J cores), docs/wire-study.md against WIRE1's run
#   make dr9-lag-pole DR-9: the planted lag pole's loop run at tt on a copy, docs/dr9-lag-pole.md
#   make fc-sweep     DR-3: phase margin with f_c moved -30 .. +30 %, docs/fc-sweep.md from RUN's bench model logs
#   make crossings    each block's shortest bench at the corners' crossings (J runs at once), docs/crossings.md
#   make flow         the logic through ORFS asap7 and sign-off timing (flow/), in build/flow
#   make flow-plot    docs/plots/flow_routed.png from the last signoff run's bench flow
SHELL := /bin/bash
PYTHON ?= python3
CELLS := pll_pfd pll_cp pll_lf pll_vco pll_div2 pll_div456 pll_lockwin pll_bias pll_obuf
SCH := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))
VA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists osdi test tcl-tests py-tests signoff pending lock-plot plots beh-loop loop-timing codes clean

all: netlists osdi

netlists: $(NETLISTS)
	@for c in $(CELLS); do test -f build/cells/$$c.spice || { echo "missing leaf cell: cells/$$c.sch"; exit 1; }; done

# xschem needs a folder under HOME even with --rcfile; CI runs with an empty HOME.
build/cells/%.spice: cells/%.sch cells/xschemrc cells/nfet.sym cells/pfet.sym cells/check_netlist.sh
	@mkdir -p build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	  -o build/cells --netlist_filename $*.spice.tmp $<
	bash cells/check_netlist.sh build/cells/$*.spice.tmp $*
	mv build/cells/$*.spice.tmp $@

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

test: all tcl-tests py-tests signoff pending

tcl-tests:
	@for t in tests/*_test.tcl; do echo "== tclsh $$t"; tclsh $$t || exit 1; done

py-tests:
	@for t in tests/*_test.py; do echo "== $(PYTHON) $$t"; $(PYTHON) $$t || exit 1; done

signoff: all
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (every row, cell, bench and fault not met or not built yet)"
	@cat signoff/pending

LOOP_RUN := build/signoff/pll.sim.loop/spec/loop/tt/loop

# The main job: the closed transistor loop at typical through `signoff sim`, its plot and the bench's
# verdict (model/loop.py main). `signoff sim` exits 1 while any row of the bench misses (its table is
# printed, failures included); the job exits non-zero only when the loop itself did not lock or the run
# printed no figures.
lock-plot: all
	$(PYTHON) model/loop.py main tt

# Plots for the docs from the last `signoff run` (make test): tuning curves and the lock transient.
SIGNOFF_RUN := build/signoff/pll/spec
plots:
	$(PYTHON) benches/plot_tuning.py docs/plots/tuning.png $(foreach c,ss_cold ss tt ff_hot ff,$(SIGNOFF_RUN)/ring/$(c)/bands.csv)
	$(PYTHON) model/loop.py plot $(SIGNOFF_RUN)/loop/tt/loop docs/plots/lock_tt.png
	$(PYTHON) model/noise.py plot $(SIGNOFF_RUN)/model/ss_cold/noise.json docs/plots/phase_noise.png

beh-loop: osdi
	$(PYTHON) model/beh.py --plot docs/plots/beh_lock_tt.png

loop-timing: all
	$(PYTHON) benches/loop_timing.py

# Review L-7 and L-2: bench loop at N = 8 (tt) and N = 10 (ss_cold), and at N = 12 (ss) with fb leading at
# the start, LOOP_MODES_J runs at once (one ngspice thread each); docs/loop-modes.md. Not part of CI.
LOOP_MODES_J ?= 2
.PHONY: loop-modes
loop-modes: all
	$(PYTHON) model/loop_modes.py -j $(LOOP_MODES_J)

# The wire study: every bench with corners rerun at doubled wire loads, each row at its own
# corners, in build/wire-study; docs/wire-study.md from its values.csv and command.logs against the
# whole signoff run in WIRE1 (COMMIT1: the commit that run was made from, else read from its tree).
J ?= 8
WIRE1 ?= build/signoff/pll
COMMIT1 ?=
.PHONY: wire-study
wire-study: all
	$(PYTHON) docs/wire_study.py run -j $(J) --wire1 $(WIRE1) --out build/wire-study --record docs/wire-study.md $(if $(COMMIT1),--commit1 $(COMMIT1))

# DR-3's recorded sweep: every lockable loop of bench model's logs in RUN (a whole signoff run folder),
# its crossover moved by -30 .. +30 %; docs/fc-sweep.md (generated; COMMIT: the commit RUN was made from,
# else the HEAD of the tree RUN sits in). Not part of CI.
RUN ?= build/signoff/pll
.PHONY: fc-sweep
fc-sweep:
	$(PYTHON) model/fc_sweep.py $(RUN) --out docs/fc-sweep.md $(if $(COMMIT),--commit $(COMMIT))

# DR-9's planted lag pole (tests/faults/dr9_lag_pole.patch) on a copy of the tracked files: bench loop
# at tt must fail lock_typical. About 13 minutes of one core; not part of CI.
.PHONY: dr9-lag-pole
dr9-lag-pole:
	$(PYTHON) tests/fault_run.py tests/faults/dr9_lag_pole.patch --bench loop --corner tt --row lock_typical --record docs/dr9-lag-pole.md

# The corners' crossings (benches/crossings.toml): 11 benches at 7 crossings, 77 runs of `signoff sim`,
# J at once, each in build/crossings/CROSSING/BENCH; BENCHES and CROSSINGS (with commas) run a part, and
# RECORD_ONLY=1 rewrites the record from the run folders. Benches model and divider run up to 8 and 3
# ngspice of their own at niceness 5. docs/crossings.md is written either way; the target exits 1 on any
# miss or failure. Not part of CI.
BENCHES ?=
CROSSINGS ?=
RECORD_ONLY ?=
.PHONY: crossings
crossings: all
	tclsh benches/crossings.tcl -j $(J) $(if $(BENCHES),-benches $(BENCHES)) $(if $(CROSSINGS),-crossings $(CROSSINGS)) $(if $(RECORD_ONLY),-record-only)

codes:
	$(PYTHON) model/rule.py svh > rtl/pll_codes.svh

# The logic's flow alone (bench flow's command), and its routed block for the datasheet.
.PHONY: flow flow-plot
flow:
	$(PYTHON) flow/flow.py

flow-plot:
	$(PYTHON) flow/flow.py plot $(SIGNOFF_RUN)/flow/tt docs/plots/flow_routed.png

clean:
	rm -rf build
