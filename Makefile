# every stage writes under build/; `make update` refreshes the committed views

PYENV_ROOT ?= $(shell pyenv root 2>/dev/null)
PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
CONFIG := signoff/tocml.toml
# the kit cells beside which the compare bench simulates the library's
KIT := signoff/kit.toml
# the cells that the characteriser reads extracted: all of tocml/library.py but taps and fills
EXTRACTED = $(PY) -m tocml.library --without tap fill
JOBS ?= $(shell nproc)
# uv reads the system's certificate store, which holds the machine's registry proxy
export UV_NATIVE_TLS := 1
# KLayout's own Python, which has klayout.db
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BLOCK := rowtest
# the Liberty files that the block's loads and timing are judged against
LIB ?= views/lib
VIEWS := cdl lef lib verilog

STAGE := .ci/stage

.PHONY: all env views extract lib verilog block signoff test unit loop study update clean

all: signoff

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	test -x "$(PYTHON312)" || { echo "Python 3.12.1 not found at $(PYTHON312); set PYENV_ROOT or PYTHON312"; exit 1; }
	$(STAGE) env sh -c '$(PYTHON312) -m venv $(VENV) \
	  && $(VENV)/bin/pip install --quiet uv \
	  && $(VENV)/bin/uv pip install --quiet --python $(VENV)/bin/python "gdsfactory~=9.51.0" "gplugins[sax]~=2.1.0" pdk-schema scikit-rf pytest pytest-xdist \
	  && $(VENV)/bin/uv pip install --quiet --python $(VENV)/bin/python --no-deps ihp-gdsfactory==2.0.1'
	touch $@

views: env
	$(STAGE) views $(PY) -m tocml.views --views build/views

extract: views
	$(STAGE) extract sh -c 'cells=$$($(EXTRACTED)) && signoff extract $(CONFIG) $$cells && signoff extract $(KIT)'

lib: extract
	$(STAGE) lib $(PY) -m tocml.characterise --out build/views/lib --jobs $(JOBS)

verilog: env
	$(STAGE) verilog $(PY) -m tocml.verilog --lib views/lib --out build/views/verilog

# the committed netlist must be the generator's own output; OpenSTA then times paths that enter
# cells through _N pins and checks every output's load with the routed parasitics, and any warning
# in its log fails the stage. The tests marked routed read the routed block, so they run here.
block: views
	$(STAGE) block sh -c 'set -e; mkdir -p build/$(BLOCK); \
	  $(PY) blocks/$(BLOCK)/generate.py --lib $(LIB) --out build/$(BLOCK)/$(BLOCK).v --settings build/$(BLOCK)/template.tcl; \
	  cmp build/$(BLOCK)/$(BLOCK).v blocks/$(BLOCK)/$(BLOCK).v || { echo "blocks/$(BLOCK)/$(BLOCK).v differs from what its generator writes"; exit 1; }; \
	  BLOCK=$(BLOCK) JOBS=$(JOBS) openroad -exit -no_init blocks/flow.tcl > build/$(BLOCK)/flow.log 2>&1 || { tail -20 build/$(BLOCK)/flow.log; exit 1; }; \
	  grep "^flow:" build/$(BLOCK)/flow.log; \
	  $(KLAYOUT_PYTHON) blocks/gds.py --def build/$(BLOCK)/$(BLOCK).def --out build/$(BLOCK)/$(BLOCK).gds > build/$(BLOCK)/gds.log 2>&1 || { cat build/$(BLOCK)/gds.log; exit 1; }; \
	  grep "^gds:" build/$(BLOCK)/gds.log; \
	  $(PY) blocks/rails.py build/$(BLOCK)/$(BLOCK).def; \
	  BLOCK=$(BLOCK) LIB=$(LIB) openroad -exit -no_init blocks/timing.tcl > build/$(BLOCK)/timing.log 2>&1 || { grep "^timing:" build/$(BLOCK)/timing.log; tail -3 build/$(BLOCK)/timing.log; exit 1; }; \
	  if grep -i "warning" build/$(BLOCK)/timing.log; then echo "timing: OpenROAD warned, see build/$(BLOCK)/timing.log"; exit 1; fi; \
	  grep "^timing:" build/$(BLOCK)/timing.log; \
	  $(PY) -m pytest -q -m routed tests'

# the compare bench writes one corner's figures at a time, and the report needs both from this run. the
# width study's judge takes the drawn widths from this run's margin bench and the others from the study.
# the tests marked extracted read this run's extracted netlists and bench figures, so they run here.
# the datasheet is written again from this run and must agree with doc/datasheet.rst within 1 %
signoff: views extract lib verilog block study
	rm -rf build/compare
	$(STAGE) signoff signoff run $(CONFIG)
	$(PY) benches/compare.py --report
	$(PY) benches/width_study.py --judge build/signoff/tocml/spec/margin/tt/command.log
	$(PY) -m pytest -q -m extracted tests
	$(PY) -m tocml.datasheet --out build/datasheet.rst --against doc/datasheet.rst

unit: env
	$(STAGE) unit $(PY) -m pytest -q -n $(JOBS) -m "not extracted and not routed" tests

# the bias loop's step response and amplifier offset, which no row of the specification holds
loop: env views
	$(STAGE) loop $(PY) benches/bias_loop.py --jobs $(JOBS)

# the margins of the two-level cells on the schematic at each pair width but the drawn one, for the judge after signoff run
study: env
	$(STAGE) study $(PY) benches/width_study.py --jobs $(JOBS)

test: unit loop study signoff

# the extraction reads the CDL just made, and views/ is replaced only once every view is made
update: env
	rm -rf build/views
	$(PY) -m tocml.views --views build/views
	cells=$$($(EXTRACTED)) && signoff extract -D cdl=build/views/cdl $(CONFIG) $$cells
	$(PY) -m tocml.characterise --out build/views/lib --jobs $(JOBS)
	$(PY) -m tocml.verilog --lib build/views/lib --out build/views/verilog
	for folder in $(VIEWS); do rm -rf views/$$folder && cp -r build/views/$$folder views/ || exit 1; done

clean:
	rm -rf build
