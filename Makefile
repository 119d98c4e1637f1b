# klockring: `make` runs the typical loop bench and prints its table; `make test` is CI's test.

LEAVES  := ring_stage vtoi d2s outbuf div23 div23s pfd cp lpf refbuf trim centre
NETDIR  := build/netlist
NETLISTS := $(foreach c,$(LEAVES),$(if $(wildcard analog/$(c).sch),$(NETDIR)/$(c).spice))
CONFIG  := signoff/klockring.toml
PYTHON  ?= python3
# xschem needs $HOME/.xschem to exist, and runs started together need an in-memory undo.
XSCHEM  := xschem -n -s -q -x --rcfile analog/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists loop test pytest signoff cost pending clean loop-pump-seed crossings

all: loop

netlists: $(NETLISTS)

$(NETDIR)/%.spice: analog/%.sch analog/xschemrc $(wildcard analog/symbols/*.sym)
	@mkdir -p $(NETDIR) "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) -o $(NETDIR) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# The typical corner's loop bench (the settling run with the logic, and ten cycles on transistors), with its table.
loop: netlists
	signoff sim $(CONFIG) loop --corner tt --out build/sim-loop
	@cat build/sim-loop/spec/table.md

pytest:
	$(PYTHON) -m pytest -q tests

# Every check, whole; SIGNOFF OPEN (all that fails is pending) passes, FAIL and ERROR do not.
# Each bench runs one ngspice at a time, so one bench run a core keeps the load at the core count.
JOBS ?= $(shell nproc)

signoff: netlists
	signoff run $(CONFIG) -j $(JOBS)

# CPU and wall time of every bench run of the last sign-off
cost:
	$(PYTHON) benches/cost_table.py build/signoff/klockring

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: netlists pytest pending signoff

clean:
	rm -rf build spec

# Recorded transistor loop runs, outside CI (benches/loop_records.toml): N = 12 at tt, N = 15 at ss
# and ff, and N = 18 at tt started with the filter at vdd (design review R7).
.PHONY: loop-n12 loop-n15 loop-rail
loop-n12: netlists
	signoff sim benches/loop_records.toml loop_n12 --corner tt --out build/sim-loop_n12-tt

loop-n15: loop-n15-ss loop-n15-ff

loop-n15-%: netlists
	signoff sim benches/loop_records.toml loop_n15 --corner $* --out build/sim-loop_n15-$*

loop-rail: netlists
	signoff sim benches/loop_records.toml loop_rail --corner tt --out build/sim-loop_rail-tt

# The pump over mismatch, outside CI: the whole transistor loop at ss with the pump's devices at the
# pump bench's worst seed (about 45 minutes on one core).
PUMP_RECORDS := benches/pump_records.toml

loop-pump-seed: netlists
	signoff sim $(PUMP_RECORDS) loop_pump_seed --corner ss --out build/sim-loop-pump-seed
	@cat build/sim-loop-pump-seed/spec/table.md

# Each block's shortest bench at the crossings, outside CI, two runs at once. Each --at sets one
# name, since a comma in it makes a sweep. The oscillator's three
# temperature crossings are also rows of the configuration; the rest are recorded in the docs.
CROSSING_BENCHES := vco pump divider buffer
CROSSING_CASES := ss-cold ff-hot-low ff-hot-high ss-fast-passives ff-slow-passives
CROSSING_AT_ss-cold := --corner ss --at temp=-40
CROSSING_AT_ff-hot-low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_AT_ff-hot-high := --corner ff --at temp=125
CROSSING_AT_ss-fast-passives := --corner ss --at rscale=0.85 --at cscale=0.90
CROSSING_AT_ff-slow-passives := --corner ff --at rscale=1.15 --at cscale=1.10
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CASES),crossing-$(b)-$(c)))

crossings: netlists
	$(MAKE) -k -j2 $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do echo "== $$run"; grep -h "^row\|failed" build/sim-$$run.log || true; done

crossing-%: netlists
	signoff sim $(CONFIG) $(firstword $(subst -, ,$*)) $(CROSSING_AT_$(subst $(firstword $(subst -, ,$*))-,,$*)) \
	  --out build/sim-crossing-$* > build/sim-crossing-$*.log 2>&1 || { cat build/sim-crossing-$*.log; exit 1; }

# The wire-load report: every bench at every corner with the ring's wire loads doubled, then its
# table. A run's name is BENCH-CORNER, with -cold or -hot for the crossings and -wN for another wscale.
# The oscillator runs use records/wires-vco.toml, which judges each row at the one place named; the
# loop runs use records/wires-loop.toml, the whole loop in transistors.
# signoff sim exits 1 on a missed row, which the report shows; a run without values stops make.
# The logic bench has no corner and no ring, so it has no run here.
WIRES      := build/wires
WIRE_RUNS  := loop-tt loop-ss loop-ff vco-tt vco-ss vco-ff vco-ss-cold vco-ff-hot \
              model-tt model-ss model-ff pump-tt pump-ss pump-ff buffer-tt buffer-ss buffer-ff \
              divider-tt divider-ss divider-ff power-tt
# Bisection of the ring's reach, at fixed wscale points
REACH_RUNS := vco-ss-w121 vco-ss-w165 vco-ss-cold-w111 vco-ss-cold-w151
WIRES_BASE ?= build/signoff/klockring/spec/values.csv
WIRES_BASE_RUN ?= the sign-off run
COLD_AT    := --at temp=-40
HOT_AT     := --at temp=125 --at vdd=0.665

.PHONY: wires wires-reach wires-report

wires: netlists $(foreach r,$(WIRE_RUNS),$(WIRES)/$(r)/spec/values.csv)
	$(MAKE) wires-report

wires-reach: netlists $(foreach r,$(REACH_RUNS),$(WIRES)/$(r)/spec/values.csv)
	$(MAKE) wires-report

wires-report:
	$(PYTHON) benches/wire_report.py --base $(WIRES_BASE) --base-run "$(WIRES_BASE_RUN)" --runs $(WIRES) \
	    --doc doc/wire-loads.md --plot doc/plots/ring_reach.png

$(WIRES)/%/spec/values.csv:
	@mkdir -p $(WIRES); parts="$(subst -, ,$*)"; set -- $$parts; bench=$$1; corner=$$2; at=""; wscale=2; config=$(CONFIG); \
	[ $$bench = vco ] && config=records/wires-vco.toml; [ $$bench = loop ] && config=records/wires-loop.toml; \
	for part in $$parts; do case $$part in \
	    cold) at="$(COLD_AT)";; hot) at="$(HOT_AT)";; w*) wscale=$${part#w};; esac; done; \
	echo "signoff sim $$config $$bench --corner $$corner $$at --at wscale=$$wscale -j 1 --out $(WIRES)/$*"; \
	signoff sim $$config $$bench --corner $$corner $$at --at wscale=$$wscale -j 1 --out $(WIRES)/$* \
	    > $(WIRES)/$*.out 2>&1 || echo "$*: a row missed or a run failed, see $(WIRES)/$*.out"; \
	test -s $@

# Supply pushing by band at tt, ss and ff, and the ring against its unskewed twin at tt, outside CI
# (benches/datasheet_records.toml). Each bench runs three ngspice runs at once, one corner after another;
# the records, the plot and the tables for the documents follow from the runs' pushing.json and dual_delay.json.
DATASHEET_RECORDS := benches/datasheet_records.toml
PUSHING_CORNERS := tt ss ff

.PHONY: pushing dual-delay

pushing: netlists
	@for corner in $(PUSHING_CORNERS); do \
	    echo "signoff sim $(DATASHEET_RECORDS) pushing --corner $$corner --out build/sim-pushing-$$corner"; \
	    rm -rf build/sim-pushing-$$corner; \
	    signoff sim $(DATASHEET_RECORDS) pushing --corner $$corner --out build/sim-pushing-$$corner \
	        > build/sim-pushing-$$corner.log 2>&1 || { cat build/sim-pushing-$$corner.log; exit 1; }; \
	done
	$(PYTHON) benches/pushing.py --report records/pushing.toml doc/plots/pushing.png \
	    $(foreach c,$(PUSHING_CORNERS),build/sim-pushing-$(c))

dual-delay: netlists
	rm -rf build/sim-dual-delay-tt
	signoff sim $(DATASHEET_RECORDS) dual_delay --corner tt --out build/sim-dual-delay-tt > build/sim-dual-delay-tt.log 2>&1 \
	    || { cat build/sim-dual-delay-tt.log; exit 1; }
	$(PYTHON) benches/dual_delay.py --report records/dual-delay.toml build/sim-dual-delay-tt

# The logic's stock OpenROAD flow (flow/run.sh, into build/flow), and a PNG of its routed layout
# from the flow's GDS.
FLOW_GDS   := build/flow/results/asap7/klockring_ctrl/base/6_final.gds
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: flow layout-png

flow:
	flow/run.sh

layout-png: flow
	$(PYTHON_EXE) benches/plot_layout.py $(FLOW_GDS) doc/plots/layout.png

# The datasheet from a sign-off run's figures: doc/datasheet.tmpl.md filled into doc/datasheet.md.
DATASHEET_SPEC ?= build/signoff/klockring/spec
DATASHEET_RUN  ?= the sign-off run in $(DATASHEET_SPEC)

.PHONY: datasheet
datasheet:
	$(PYTHON) benches/datasheet.py --spec $(DATASHEET_SPEC) --run "$(DATASHEET_RUN)"
