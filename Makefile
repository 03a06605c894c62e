CORNER ?= tt
BAND ?= 64
CONFIG = signoff/pll.toml

RUN = build/model-$(CORNER)/spec/model/$(CORNER)

.PHONY: loop kvco model pump drift logic logic-cosim test signoff behavioural

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0

kvco:
	signoff sim $(CONFIG) vco --corner $(CORNER) --samples 0 --at band=$(BAND)

model:
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model-$(CORNER)

pump:
	signoff sim $(CONFIG) pump --corner $(CORNER) --samples 0

# the ramp again from the model bench's block figures, with long segments run cycle by cycle
drift: $(RUN)/model.params
	python3 model/drift.py $(RUN)/model.params --netlist $(RUN)/cells.spice --header $(RUN)/header.spice

$(RUN)/model.params:
	$(MAKE) model CORNER=$(CORNER)

logic:
	tclsh bench/pll.tcl logic

logic-cosim:
	tclsh bench/pll.tcl logic_cosim

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

behavioural:
	bench/run-deck.sh bench/loop_behavioural.sp build/runs/loop_behavioural
	cd build/runs/loop_behavioural && python3 $(CURDIR)/model/lock.py settle edges.txt 4.0690104e-9
