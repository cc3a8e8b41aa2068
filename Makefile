# grebe-retime receiver lane
PYTHON ?= python3
CORNER ?= tt

.PHONY: all lane eye test pytest signoff pending channel wires clean

all: test

# the transistor lane at one corner, by hand
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

# eye plot of the last lane run at CORNER, into doc/
eye:
	$(PYTHON) benches/plot_eye.py build/lane/$(CORNER)

# the channel netlist and its plot, from the model
channel:
	$(PYTHON) -m model.channel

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
