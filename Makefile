CORNER ?= tt
# ss and ff name the slow and fast corners too
SIM_CORNER = $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))
LEAD ?= -60
PYTHON ?= python3
JOBS ?= $(shell nproc)
# Two benches a core, so that every bench starts at once. signoff counts each bench as one job, and the loop, model,
# osc and logic benches keep several decks going, so every ngspice run waits for one of nproc slots, the longest
# chains of runs first (jabfwd.bench.slot). The load stays at nproc; at 1.5 nproc the runs took about 5 % more
# CPU in all (CI notes).
TEST_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))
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
loop: netlist
	JABFWD_LOOP="--whole --lead $(LEAD)" signoff sim signoff/jabfwd.toml loop --corner $(SIM_CORNER) --out build/loop/$(SIM_CORNER)

corners: netlist
	JABFWD_LOOP="--whole --lead $(LEAD)" signoff sim signoff/jabfwd.toml loop --corner tt,slow,fast -j $(JOBS) --out build/corners

# The CPU table is printed whatever signoff's verdict, and a table that can't be made fails the test. The run
# cache of an earlier run is dropped first, so that the table counts every run of this one.
test: netlist
	$(PYTHON) -m pytest -q tests
	rm -rf build/runcache
	signoff run signoff/jabfwd.toml -j $(TEST_JOBS); status=$$?; \
	  $(PYTHON) -m jabfwd.cputable build/signoff/jabfwd || status=1; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

.PHONY: model
model: netlist
	signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/model/$(SIM_CORNER)

# The fit, then the spur and jitter parts alone, or the temperature law and the drift ramp alone. signoff sim
# fails on the model rows that a part leaves unmeasured, so the part's own figures and the bench's last line
# decide instead.
.PHONY: noise drift
PART_LOG = build/$@/$(SIM_CORNER)/spec/model/$(SIM_CORNER)/command.log
noise: netlist
	-JABFWD_MODEL=noise signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/noise/$(SIM_CORNER)
	@grep -q '^spur_dbc = ' $(PART_LOG) && grep -q '^rj_ps = ' $(PART_LOG) && grep -q '^dj_ps = ' $(PART_LOG) \
	  && grep -q '^cpu_s = ' $(PART_LOG) || { echo "noise: the model bench did not finish (see $(PART_LOG))"; exit 1; }

drift: netlist
	-JABFWD_MODEL=drift signoff sim signoff/jabfwd.toml model --corner $(SIM_CORNER) --out build/drift/$(SIM_CORNER)
	@grep -q '^drift_vmin_v = ' $(PART_LOG) && grep -q '^drift_lock_losses = ' $(PART_LOG) \
	  && grep -q '^cpu_s = ' $(PART_LOG) || { echo "drift: the model bench did not finish (see $(PART_LOG))"; exit 1; }

# The detector's layout, drawn by its Magic script, and its match against the schematic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout lvs
layout: build/layout/pfd.gds

build/layout/pfd.gds: layout/pfd.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pfd.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^wrote pfd.gds' build/layout/magic.log || { echo "magic wrote no layout (build/layout/magic.log)"; exit 1; }

lvs: netlist layout
	signoff extract signoff/pfd.toml pfd
