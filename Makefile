CORNER ?= tt
# ss and ff name the slow and fast corners too
SIM_CORNER = $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))
LEAD ?= -60
PYTHON ?= python3
JOBS ?= $(shell nproc)
# Every command of the check starts at once (about 125, since each of the pump's 90 samples is one), so that the
# run slots and not the order of the rows decide which runs go first. signoff counts each command as one job, and
# the loop, model, osc and logic benches keep several decks going, so every ngspice run waits for one of nproc
# slots, the longest chains of runs first (jabfwd.bench.slot). The load stays at nproc; a waiting command holds
# about 33 MB. With 16 jobs the pump's samples took the jobs behind the osc bench, and the loop bench, the longest
# chain, started only after the osc bench (CI notes).
TEST_JOBS ?= 200
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist loop corners test clean

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/netlist/$*.log)"; exit 1; }

# The whole transistor deck settles here, started with fb leading when LEAD is negative, while CI
# runs the split with ref leading.
loop: netlist layout
	JABFWD_LOOP="--whole --lead $(LEAD)" signoff sim signoff/jabfwd.toml loop --corner $(SIM_CORNER) --out build/loop/$(SIM_CORNER)

corners: netlist layout
	JABFWD_LOOP="--whole --lead $(LEAD)" signoff sim signoff/jabfwd.toml loop --corner tt,slow,fast -j $(JOBS) --out build/corners

# Every configuration in signoff/: the drawn blocks' own (a few benches each) run beside the whole IP's and share
# its run slots. The CPU tables are printed whatever signoff's verdict, and a table that can't be made fails the
# test.
test: netlist layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	pids=""; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml -j $(TEST_JOBS) > build/logs/signoff-$$cell.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/jabfwd.toml -j $(TEST_JOBS); status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for cell in $(DRAWN); do cat build/logs/signoff-$$cell.log; done; \
	for name in jabfwd $(DRAWN); do $(PYTHON) -m jabfwd.cputable build/signoff/$$name || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# doc/datasheet.md from the last `make test` or `signoff run` (build/signoff), the pending list and doc/sweeps.md.
# RUN names that run in the datasheet; SIGNOFF_BUILD reads another run's folder.
.PHONY: datasheet
RUN ?=
SIGNOFF_BUILD ?= build/signoff
datasheet:
	$(PYTHON) -m jabfwd.datasheet --build $(SIGNOFF_BUILD) --run "$(RUN)"

# The longer runs outside CI (the whole transistor deck at every corner, the pump on 300 samples, a sweep of fref
# on the loop bench and the crossings), recorded in doc/sweeps.md, failures too. SWEEPS names some of them
# (`make sweeps SWEEPS='pump_300_*'`, list with `python3 -m jabfwd.sweeps --list`).
.PHONY: sweeps
SWEEPS ?=
SWEEP_JOBS ?= 3
sweeps: netlist layout
	$(PYTHON) -m jabfwd.sweeps -j $(SWEEP_JOBS) $(SWEEPS)

# The logic through the stock OpenROAD flow on ihp-sg13g2, into build/flow
.PHONY: flow
flow:
	flow/run.sh

.PHONY: model
model: netlist layout
	signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/model/$(SIM_CORNER)

# The fit, then the spur and jitter parts alone, or the temperature law and the drift ramp alone. signoff sim
# fails on the model rows that a part leaves unmeasured, so the part's own figures and the bench's last line
# decide instead.
.PHONY: noise drift
PART_LOG = build/$@/$(SIM_CORNER)/spec/model/$(SIM_CORNER)/command.log
noise: netlist layout
	-JABFWD_MODEL=noise signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/noise/$(SIM_CORNER)
	@grep -q '^spur_dbc = ' $(PART_LOG) && grep -q '^rj_ps = ' $(PART_LOG) && grep -q '^dj_ps = ' $(PART_LOG) \
	  && grep -q '^cpu_s = ' $(PART_LOG) || { echo "noise: the model bench did not finish (see $(PART_LOG))"; exit 1; }

drift: netlist layout
	-JABFWD_MODEL=drift signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/drift/$(SIM_CORNER)
	@grep -q '^drift_vmin_v = ' $(PART_LOG) && grep -q '^drift_lock_losses = ' $(PART_LOG) \
	  && grep -q '^cpu_s = ' $(PART_LOG) || { echo "drift: the model bench did not finish (see $(PART_LOG))"; exit 1; }

# The drawn blocks: each layout/CELL.tcl is a Magic script that writes build/layout/CELL.gds. signoff/jabfwd.toml
# names these files as the blocks' layouts, so every bench simulates their extraction; `make lvs` runs the match of
# each drawn block through its own configuration.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
.PHONY: layout lvs
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^wrote $*.gds' build/layout/$*.log || { echo "magic wrote no layout of $* (build/layout/$*.log)"; exit 1; }

lvs: netlist layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
