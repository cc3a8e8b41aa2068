# grebe-retime receiver lane
PYTHON ?= python3
# the machine's Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt

.PHONY: all model lane logic reset lint eye test pytest signoff pending channel wires energy clean blocks bathtub training

all: test

# the model at one corner, by hand: block runs, eye, margins and the logic trained on the loop
model:
	$(PYTHON) benches/rx.py model --corner $(CORNER)

# the same, then the transistor lane from the model's start point
lane:
	$(PYTHON) benches/rx.py lane --corner $(CORNER)

# the logic's closed-loop cases and its reset test
logic:
	$(PYTHON) benches/logic.py

reset:
	$(PYTHON) benches/reset.py

lint:
	$(MAKE) -C logic lint

# the logic through the stock ORFS flow into build/flow, and its routed picture in doc/
.PHONY: flow layout
flow:
	$(PYTHON) benches/flow.py

layout:
	$(PYTHON) benches/plot_layout.py --klayout $(PYTHON_EXE) build/flow

# eye plot of the last lane run at CORNER, into doc/
eye:
	$(PYTHON) benches/plot_eye.py build/lane/$(CORNER)

# the loop model's bathtub, tolerance and transfer at each corner of a sign-off run, into doc/
JITTER_FILES = $(foreach corner,tt slow fast,$(SIGNOFF_RUN)/spec/model/$(corner)/jitter.json)
RUN_NAME = $(shell $(PYTHON) benches/results_table.py --commit $(SIGNOFF_RUN))
bathtub:
	$(PYTHON) benches/plot_bathtub.py --run "model bench of the sign-off run at $(RUN_NAME)" $(JITTER_FILES)
	$(PYTHON) benches/plot_jitter.py --run "model bench of the sign-off run at $(RUN_NAME)" $(JITTER_FILES)

# one training run at tt, +300 ppm, traced into build/training, and its plot in doc/
training:
	$(PYTHON) benches/plot_training.py

# the jitter tolerance from 100 kHz to 100 MHz at CORNER, from the block runs and training of the
# last `make model` there, into build/model/CORNER/jitter_full.json
.PHONY: jtol
jtol:
	$(PYTHON) -m model.jitter build/model/$(CORNER) --full

# the channel netlist and its plot, from the model
channel:
	$(PYTHON) -m model.channel

# block parameters at each corner by hand, into tests/cases/blocks_<corner>.json
blocks:
	for corner in tt slow fast; do \
	  $(PYTHON) -m model.blocks --corner $$corner --out tests/cases/blocks_$$corner.json || exit 1; \
	done

# the Python packages of requirements.txt
.PHONY: packages
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff: packages
	signoff run signoff/rx.toml

# every table and plot of doc/ and README that a sign-off run gives, each naming that run
SIGNOFF_RUN ?= build/signoff/rx
.PHONY: docs
docs:
	$(PYTHON) benches/results_table.py $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_eye.py $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_layout.py --klayout $(PYTHON_EXE) $(SIGNOFF_RUN)
	$(MAKE) --no-print-directory bathtub SIGNOFF_RUN=$(SIGNOFF_RUN)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# tests, then the whole sign-off, then what is still open
test: pytest
	$(MAKE) --no-print-directory pending
	signoff run signoff/rx.toml
	$(MAKE) --no-print-directory pending

# doubled wire loads at every locked corner, then doc/wires_table.rst against the sign-off run in
# BASE_RUN, whose commit is read from that run
BASE_RUN ?= build/signoff/rx
BASE_COMMIT ?= $(shell $(PYTHON) benches/results_table.py --commit $(BASE_RUN))
WIRES_JOBS ?= 2
# signoff sim judges every row at the corner it is given, rows that sit elsewhere too, so its exit
# status is ignored here. The table judges each row where it sits and fails on a bench that failed.
wires:
	for corner in tt slow fast; do \
	  signoff sim signoff/rx.toml lane ctle vco sampler cp sigdet vwin bias_start divider --corner $$corner \
	    --at cwire=0.3e-15 --out build/wires/$$corner -j $(WIRES_JOBS) || true; \
	done
	$(PYTHON) benches/wires_table.py --base $(BASE_RUN) $(BASE_COMMIT) \
	  --wide $$(git describe --always --abbrev=7 --dirty) build/wires/tt build/wires/slow build/wires/fast

# energy by block at each locked corner, by hand
energy:
	for corner in tt slow fast; do \
	  $(PYTHON) benches/energy.py --corner $$corner || exit 1; \
	done

# the lane at tt started a quarter UI off the model's sampling phase, into build/pullin
.PHONY: pullin supply
pullin:
	$(PYTHON) benches/pullin.py

# the lane at tt through bumps and an on-die decap beside the ideal supply, into build/supply
supply:
	$(PYTHON) benches/supply.py

clean:
	rm -rf build
