# tide-step: `make` builds everything (rules, cells, sign-off, reports); `make test` runs the tests.
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
VENV     := .venv
PY       := $(VENV)/bin/python
TS       := $(VENV)/bin/tide-step
export PDK_ROOT PYTHON_EXE

.PHONY: reportdiff reports all venv tools rules signoff quality converters study downstudy sizing sequencing views datasheets figures release test clean block

# The main job: rule table, every cell synthesised and signed off with the kit's decks, the converter benches,
# the Monte Carlo study, the views (LEF, Liberty, Verilog, datasheets), reports.
# The studies after sign-off are independent of each other: up to MAIN_JOBS of them run side by side (each
# runs its own simulations in parallel too). figures and reportdiff read every report, so they run last.
MAIN_JOBS ?= 3
all:
	$(MAKE) -j$(MAIN_JOBS) reports
	$(MAKE) figures
	$(MAKE) reportdiff

reports: tools rules signoff quality converters study downstudy sizing sequencing views datasheets block

$(VENV)/.stamp: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip==23.2.1
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.stamp

# Install what Debian packages where missing; say clearly what is still missing.
tools: venv
	@bash scripts/check_tools.sh "$(KIT)" "$(PYTHON_EXE)"

rules: tools
	$(TS) rules extract $(KIT) -o rules/sg13g2.yaml
	$(TS) rules check rules/sg13g2.yaml $(KIT)

signoff: rules sizing
	$(PY) -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml --build build --report reports/signoff.md -j $$(nproc)

# Per-cell layout quality of the converters against the kit's sg13g2_LevelUp (extracted) -> reports/layout_quality.{md,json}
quality: signoff
	$(PY) -m tide_step.studies.quality -j $$(nproc)

# Converter benches against sg13g2_LevelUp -> reports/level_converters.md (reads build/cells for areas)
converters: signoff
	$(PY) -m tide_step.studies.converters -j $$(nproc)

# 200-sample Monte Carlo per topology and drive, typ and slow -> reports/mc_study.md
# A point of the previous run (or of one cut short) whose deck and bench code are unchanged (study.fingerprint) is
# taken over, not re-run.
study: signoff
	$(PY) -m tide_step.studies.study --samples 200 --search-samples 200 -j $$(nproc) \
		$$(f=$$(ls build/mc/study.json build/mc/study.partial.json 2>/dev/null); test -z "$$f" || echo --reuse $$f)
	$(PY) -m tide_step.studies.study --process-only --samples 200 -j $$(nproc)
	$(PY) benchmarks/mc_session.py --cell spblc_x1 --samples 20

# Mismatch-aware sizing of every up-converter topology -> cells/<topo>_lv_x1.cir, reports/sizing.md
# (sizing iterations with 50 samples, before/after confirmed with 200; 3 ngspice processes). It synthesises and
# extracts its own layouts (build/size) and writes cells/, so it runs before `signoff`, which signs off what it wrote.
sizing: rules
	$(PY) -m tide_step.studies.size --report reports/sizing.md --samples 50 --confirm 200 --max-iter 8 -j 3

# Down-shifters dnlc_x1/x2/x4 against sg13g2_LevelDown, benches + 200-sample Monte Carlo, typ and slow
# -> reports/down_shifters.{md,json}
downstudy: signoff
	$(PY) -m tide_step.studies.downstudy -j $$(nproc)

# Every converter (and the kit's LevelUp/LevelDown) with one supply off or ramping, extracted, typ/slow/fast
# -> reports/power_sequencing.{md,json} and one PNG of the worst case per family (reports/power_sequencing_*.png);
# its before/after section reads the costs from the quality, study and downstudy reports, so it runs after them
sequencing: signoff quality study downstudy
	$(PY) -m tide_step.studies.sequencing -j $$(nproc)

# LEF, Liberty typ/slow/fast from our own ngspice runs, Verilog -> views/ (committed)
views: signoff study
	$(TS) views --corner typ,slow,fast -j $$(nproc) --datasheets none

# The kit's LevelUp/LevelDown characterised like our cells (reports/datasheets/kitref.json), one page per
# cell (PDF + PNG) and the databook from views/ + reports/mc_study.json -> build/datasheets; examples -> reports/datasheets
datasheets: views study sequencing
	$(PY) -m tide_step.charz.kitchar --corner typ,slow,fast -j $$(nproc)
	$(PY) -m tide_step.views.datasheet --views views --corner typ,slow,fast --cells build/cells --study reports/mc_study.json \
		--kitref reports/datasheets/kitref.json --sequencing reports/power_sequencing.json -o build/datasheets --examples reports/datasheets

# An ORFS block (blocks/tide_block) with our cells, kit DRC + LVS, reports/block.md
block: views
	NUM_CORES=$${NUM_CORES:-4} bash blocks/tide_block/run.sh

# The promised figures not yet met (reports/targets.yaml + the measured reports) -> reports/open_figures.md
figures: venv
	$(PY) -m tide_step.figures

# A release needs every promised figure met: refuses while reports/open_figures.md has a row.
release: figures
	$(PY) -m tide_step.figures --check

# The suite, then the list of figures not yet met (printed whether the tests pass or fail; pytest's exit code kept).
test: tools
	@$(VENV)/bin/pytest -q -n auto tests; rc=$$?; echo; cat reports/open_figures.md; exit $$rc

clean:
	rm -rf build

# Which committed reports this run changed (run times masked); `make` on a fresh clone names them
reportdiff: venv
	$(PY) -m tide_step.reportdiff
