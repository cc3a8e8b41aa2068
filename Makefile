# grebe-retime receiver lane
PYTHON ?= python3
CORNER ?= tt

.PHONY: all model lane logic reset lint eye test pytest signoff pending channel wires clean blocks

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

# eye plot of the last lane run at CORNER, into doc/
eye:
	$(PYTHON) benches/plot_eye.py build/lane/$(CORNER)

# the channel netlist and its plot, from the model
channel:
	$(PYTHON) -m model.channel

# block parameters at each corner by hand, into tests/cases/blocks_<corner>.json
blocks:
	for corner in tt slow fast; do \
	  $(PYTHON) -m model.blocks --corner $$corner --out tests/cases/blocks_$$corner.json || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rx.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# tests, then the whole sign-off, then what is still open
test: pytest
	$(MAKE) --no-print-directory pending
	signoff run signoff/rx.toml
	$(MAKE) --no-print-directory pending

# doubled wire loads, recorded in doc/datasheet.rst
wires:
	signoff sim signoff/rx.toml lane --corner $(CORNER) --at cwire=0.3e-15

clean:
	rm -rf build
