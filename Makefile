# tide-step: `make` builds everything (rules, cells, sign-off, reports); `make test` runs the tests.
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
VENV     := .venv
PY       := $(VENV)/bin/python
TS       := $(VENV)/bin/tide-step
export PDK_ROOT PYTHON_EXE

.PHONY: all venv tools rules signoff test clean

# The main job: rule table, every cell synthesised and signed off with the kit's decks, reports.
all: tools rules signoff

$(VENV)/.stamp: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip==23.2.1
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.stamp

# Install what Debian packages where missing; say clearly what is still missing.
tools: venv
	@bash scripts/check_tools.sh "$(KIT)" "$(PYTHON_EXE)"

rules: venv
	$(TS) rules extract $(KIT) -o rules/sg13g2.yaml
	$(TS) rules check rules/sg13g2.yaml $(KIT)

signoff: venv
	$(PY) -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml --build build --report reports/signoff.md -j $$(nproc)

test: tools
	$(VENV)/bin/pytest -q -n auto tests

clean:
	rm -rf build
