# RH cell library on IHP SG13G2
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS ?=

.PHONY: all venv cells redraw views test signoff check clean

all: cells

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

cells: venv
	@start=$$(date +%s); $(PY) -m rhcells.build $(CELLS); status=$$?; echo "stage generate cells: $$(( $$(date +%s) - start )) s"; exit $$status

redraw: venv
	$(PY) -m rhcells.build --redraw $(CELLS)

# committed copies of the abstracts; the rebuilt check compares a fresh build with these
views: cells
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

# each stage prints its own time for the CI log
test: venv
	@start=$$(date +%s); $(PY) -m pytest -q tests; status=$$?; echo "stage unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff:
	@start=$$(date +%s); signoff run signoff/central.toml; status=$$?; echo "stage sign-off: $$(( $$(date +%s) - start )) s"; exit $$status

check: test cells signoff

clean:
	rm -rf build/gds build/lef build/signoff build/extracted
