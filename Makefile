CORNER ?= tt
FREF ?= 2.5e9
VENV := build/venv
PYTHON := $(VENV)/bin/python3
# the sign-off tool runs the bench scripts as python3, so the project's environment goes first on PATH
RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: loop loop-whole test unit signoff line pd bias div mux model slave match match-detector match-search cases charge wire2 crossings flow flow-record flow-png clean

# transistor loop at one corner, and its lock transient plot beside the run; the datasheet's plot is copied from
# there by hand
LOOP_FOLDER := build/loop/$(CORNER)_$(FREF)
loop: $(VENV)/ready
	$(RUN) $(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --folder $(LOOP_FOLDER)
	$(RUN) $(PYTHON) benches/plots.py lock $(LOOP_FOLDER)/lock_transient.png $(LOOP_FOLDER)/lock_record.json

# The whole dll_top with its logic at both ends of the range, one corner, too long for CI. Each log keeps its
# figures, or the error that stopped it, and the status line at its end.
loop-whole: $(VENV)/ready
	mkdir -p build/loop_whole
	status=0; for fref in 2.5e9 1.25e9; do \
	    log=build/loop_whole/$(CORNER)_$$fref.log; \
	    echo "commit $$(git rev-parse --short HEAD)" > $$log; \
	    $(RUN) $(PYTHON) benches/loop.py --whole --corner $(CORNER) --fref $$fref \
	        --folder build/loop_whole/$(CORNER)_$$fref >> $$log 2>&1; \
	    code=$$?; echo "exit status $$code" >> $$log; [ $$code -eq 0 ] || status=1; \
	done; exit $$status

test: unit signoff

unit: $(VENV)/ready
	$(RUN) $(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	$(RUN) signoff run signoff/dll.toml

# one deck bench at one corner, while designing
line pd bias div mux: $(VENV)/ready
	$(RUN) signoff sim signoff/dll.toml $@ --corner $(CORNER)

# the logic's OpenROAD flow at its slow and fast corners
flow: $(VENV)/ready
	$(RUN) signoff sim signoff/dll.toml flow

# The logic's power for the loop bench, from a flow run on the committed RTL and flow inputs. The loop bench
# refuses the record once any of those inputs changes.
flow-record: $(VENV)/ready
	$(RUN) $(PYTHON) flow/flow.py --folder build/flow_record
	$(RUN) $(PYTHON) benches/logic_power.py build/flow_record/figures.json

# doc/routed_logic.png is generated here from a fresh flow run, cut to a small palette
flow-png: $(VENV)/ready
	$(RUN) $(PYTHON) flow/flow.py --folder build/flow
	cd build/flow/work && FLOW_IMAGE=$(CURDIR)/build/flow/routed_logic.png FLOW_IMAGE_WIDTH=800 \
	    $(MAKE) -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow/work \
	    NUM_CORES=2 run RUN_SCRIPT=$(CURDIR)/flow/image.tcl > ../image.log 2>&1
	$(PYTHON) -c "from PIL import Image; Image.open('build/flow/routed_logic.png').convert('RGB')\
	    .quantize(64).save('doc/routed_logic.png', optimize=True)"

model: $(VENV)/ready
	$(RUN) $(PYTHON) benches/model_bench.py --corner $(CORNER)

# the lanes' 50 mismatch samples at one corner, on four workers
slave: $(VENV)/ready
	$(RUN) $(PYTHON) benches/slave.py --corner $(CORNER)

# the loop's own matching at one corner, 50 seeds on eight workers; match-detector reads the detector and launch
# pair's share alone at the nominal lock point, for sizing them
match: $(VENV)/ready
	$(RUN) $(PYTHON) benches/match.py --corner $(CORNER)

# Recorded once, failures too, with each log's commit and exit status: the band search's test on every seed's line
# at 1.25 GHz at every corner, and the match bench at ff, 0.665 V and 125 C, where the static error binds.
match-search: $(VENV)/ready
	mkdir -p build/match_search
	status=0; for corner in tt slow fast; do \
	    log=build/match_search/search_$$corner.log; echo "commit $$(git rev-parse --short HEAD)" > $$log; \
	    $(RUN) $(PYTHON) benches/match.py --search 1.25e9 --corner $$corner \
	        --folder build/match_search/search_$$corner >> $$log 2>&1; \
	    code=$$?; echo "exit status $$code" >> $$log; [ $$code -eq 0 ] || status=1; \
	done; \
	log=build/match_search/fast_hot_low_supply.log; echo "commit $$(git rev-parse --short HEAD)" > $$log; \
	$(RUN) signoff sim signoff/dll.toml match --corner fast --at vdd=0.665 --at temp=125 >> $$log 2>&1; \
	code=$$?; echo "exit status $$code" >> $$log; [ $$code -eq 0 ] || status=1; exit $$status

match-detector: $(VENV)/ready
	$(RUN) $(PYTHON) benches/match.py --detector --corner $(CORNER) --folder build/match_detector/$(CORNER)

# the model's parameters at every corner, for the logic bench and the pump table; each file names its run
# A corner's stale parameters must never be copied, so its folder goes first and every corner's status counts.
cases: $(VENV)/ready
	rm -rf build/cases
	pids=""; for corner in tt slow fast; do \
	    MODEL_RUN="make cases (benches/model_bench.py) at commit $$(git rev-parse --short HEAD)" \
	    $(RUN) $(PYTHON) benches/model_bench.py --corner $$corner --folder build/cases/$$corner \
	        > build/cases_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt slow fast; do echo "== $$corner"; cat build/cases_$$corner.log; done; exit $$status
	mkdir -p tests/cases
	for corner in tt slow fast; do cp build/cases/$$corner/model_$$corner.json tests/cases/ || exit 1; done

# the pump's charge against phase error at several codes and control levels
charge: $(VENV)/ready
	$(RUN) $(PYTHON) benches/charge.py --corner $(CORNER) --fref $(FREF)

# Sweeps outside CI, at wire_scale = 2 and at the crossings of the ranges. Each records every run, failed ones too,
# into build/wire2/results.json or build/crossings/results.json, merged with the runs already there. BENCHES,
# CORNERS (wire2) and CROSSINGS (crossings) narrow them. JOBS bounds the signoff sim runs at once, each held to one
# ngspice run at a time, except that the model bench starts eight ngspice workers of its own and the loop bench's
# pump staircases two.
JOBS ?= 4
BENCHES ?=
CORNERS ?=
CROSSINGS ?=

wire2: $(VENV)/ready
	$(RUN) $(PYTHON) scripts/sweep.py wire2 --jobs $(JOBS) --benches "$(BENCHES)" --corners "$(CORNERS)"

crossings: $(VENV)/ready
	$(RUN) $(PYTHON) scripts/sweep.py crossings --jobs $(JOBS) --benches "$(BENCHES)" --crossings "$(CROSSINGS)"

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
