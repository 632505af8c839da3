# RH cell library on IHP SG13G2
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS ?=

.PHONY: all venv cells widths explore extract characterise dff-compare redraw views platform blocks test rule-cases signoff check clean

all: characterise

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

cells: venv
	@start=$$(date +%s); $(PY) -m rhcells.build $(CELLS); status=$$?; echo "stage generate cells: $$(( $$(date +%s) - start )) s"; exit $$status

# every cell built at its recipe width must repeat the exploration's record and GDS at that width
widths: cells
	$(PY) -m rhcells.explore --check build $(CELLS)

# each cell searched from its least width; writes cells/widths.toml, from which the recipes take their widths
explore: venv
	@start=$$(date +%s); $(PY) -m rhcells.explore $(CELLS); status=$$?; echo "stage explore: $$(( $$(date +%s) - start )) s"; exit $$status

# netlists with parasitics, from signoff itself, so that we characterise what it simulates
extract: cells
	@start=$$(date +%s); signoff extract signoff/central.toml $(CELLS); status=$$?; echo "stage extract: $$(( $$(date +%s) - start )) s"; exit $$status

characterise: extract
	@start=$$(date +%s); $(PY) -m rhcells.characterise $(CELLS); status=$$?; echo "stage characterise: $$(( $$(date +%s) - start )) s"; exit $$status

# D-to-Q of our flip-flop's schematic beside the kit's sg13g2_dfrbpq_1; report in build/dff-compare
dff-compare: venv
	$(PY) -m rhcells.characterise.flipflop --out build/dff-compare

redraw: venv
	$(PY) -m rhcells.build --redraw $(CELLS)

# committed copies of the abstracts; the rebuilt check compares a fresh build with these
views: characterise
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

# the flow's platform of our cells, then the central block from $(FLOW_HOME)
platform: characterise
	$(PY) -m rhcells.platform

blocks: platform
	@start=$$(date +%s); $(PY) -m rhcells.block blocks/central; status=$$?; echo "stage blocks: $$(( $$(date +%s) - start )) s"; exit $$status

# each stage prints its own time for the CI log; two test processes, as on the smallest CI machine
test: venv
	@start=$$(date +%s); $(PY) -m pytest -q -n 2 tests; status=$$?; echo "stage unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

# the routing rules' limit cases, drawn and put through the kit's DRC, abutment, LVS and LEF checks
rule-cases: venv
	@start=$$(date +%s); $(PY) tests/rule_cases.py build/rule-cases && signoff run tests/cases/rule_cases.toml --only drc,abutment,lvs,lef; status=$$?; echo "stage rule cases: $$(( $$(date +%s) - start )) s"; exit $$status

# central first and whole, then the flip-flop's staging while it exists, then the library once central
# has passed or is open; any run that fails fails the target
signoff:
	@start=$$(date +%s); status=0; \
	signoff run signoff/central.toml || status=1; central=$$status; \
	if [ -f signoff/flipflop.toml ]; then signoff run signoff/flipflop.toml || status=1; fi; \
	if [ -f signoff/library.toml ]; then \
		if [ $$central = 0 ]; then signoff run signoff/library.toml || status=1; \
		else echo "signoff/library.toml not run: signoff/central.toml failed"; fi; \
	fi; \
	echo "stage sign-off: $$(( $$(date +%s) - start )) s"; exit $$status

check: test rule-cases widths blocks signoff

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/characterise build/signoff build/extracted build/platform build/blocks build/rule-cases
