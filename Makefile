PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all setup size predict build layout netlists touchstone sparams sensitivity speed fine-form characterise passives bias signoff test clean

all: size

# Python environment
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(VENV)/ready

# Sizing of the 2.44 GHz stage from the committed device table, into sizing/, with its corner prediction
size: setup
	$(VENV)/bin/sitvane size --freq 2.44e9 --rank nf
	$(VENV)/bin/sitvane predict

# The sized tile at the 13 corners and the band edges, into sizing/lna24_prediction.csv
predict: setup
	$(VENV)/bin/sitvane predict

# Views built from the sizing file
build: layout netlists touchstone

layout: setup
	$(RUN) layout/lna24_core.py

netlists: setup
	mkdir -p build/cells
	$(RUN) cells/lna24_core.py --out build/cells/lna24_core.spice
	$(RUN) cells/lna24_bias.py --out build/cells/lna24_bias.spice
	$(RUN) cells/lna24.py --out build/cells/lna24.spice

# Touchstone view of the schematic at tt_27, which sign-off compares with views/
touchstone: setup
	$(RUN) benches/lna24/sparams.py --no-plots --out build/views/lna24_schematic.s2p

# S-parameters of the schematic at tt_27 into views/, with the S11, S21, NF and Smith plots in build/sparams/
sparams: setup
	$(RUN) benches/lna24/sparams.py

# Worst corners of the last sign-off run's sparam, gain and noise rows again, each with one setting put back to typical
sensitivity: setup
	$(RUN) benches/lna24/sensitivity.py

# The compression and twotone benches at tt_27 against a run with half the step, twice the settling and twice the window
fine-form: setup
	$(RUN) benches/lna24/fine_form.py

# The whole sizing timed against one ngspice run of the tile at one frequency
speed: setup
	$(RUN) benches/lna24/speed.py

# Device tables of one sg13_lv_nmos finger at each MOS corner and temperature of the specification, for the sizer
characterise: setup
	$(VENV)/bin/sitvane characterise --all-corners

# Sheet values of the kit's resistors and cap_cmim at every corner, which the sizer draws with
passives: setup
	$(VENV)/bin/sitvane passives

# Current-spread study of the bias at every corner, with the three bias variants
bias: setup
	$(VENV)/bin/sitvane bias

# Sign-off of the tile, then the open items
signoff: build
	@status=0; $(SIGNOFF) run signoff/lna24.toml || status=$$?; \
	echo "Open items in signoff/pending:"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

# Tests, and the project's own layout checks on the views that sign-off reads
test: build
	$(RUN) checks/guard_ring.py build/gds/lna24_core.gds --cell lna24_core --gate G --tie VSS
	$(RUN) -m pytest -q

clean:
	rm -rf build
