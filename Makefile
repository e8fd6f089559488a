PYTHON3 ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: setup size emit check-record layout check-guard-ring pytest signoff compare test clean

# SETUP
setup: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(HDL21_VENV)/.installed: requirements-hdl21.txt
	$(PYTHON3) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet -r requirements-hdl21.txt
	touch $@

# SIZING
# Both kits are sized even when the first ends outside a limit, whose record is still written.
size: setup
	status=0; \
	$(PY) -m cotally size --kit sky130 || status=1; \
	$(PY) -m cotally size --kit sg13g2 || status=1; \
	exit $$status

emit: setup
	$(foreach kit,$(KITS),$(PY) -m cotally emit --kit $(kit) --out build/cells/$(kit) &&) true

check-record: setup
	$(foreach kit,$(KITS),$(PY) -m cotally check --kit $(kit) &&) true

# LAYOUT
layout:
	mkdir -p build/gds
	$(MAGIC) layout/sky130/build.tcl

check-guard-ring:
	$(PYTHON_EXE) layout/checks/guard_ring.py build/gds/pixel.gds --kit sky130 --cell pixel

# TESTS
pytest: setup
	$(PY) -m pytest -q

# Both runs go ahead even when the first fails, so that one CI run shows both verdicts.
signoff:
	status=0; \
	signoff run signoff/pixel_sky130.toml || status=1; \
	signoff run signoff/pixel_sg13g2.toml || status=1; \
	exit $$status

# SG13G2 has no layout yet, so only the SKY130 run has extracted figures to compare.
compare: setup
	$(PY) -m cotally compare --kit sky130

# The comparison reads the sign-off report, so it runs after both runs whatever their verdicts.
test: emit check-record layout check-guard-ring pytest
	status=0; \
	$(MAKE) signoff || status=1; \
	$(MAKE) compare || status=1; \
	exit $$status

clean:
	rm -rf build
