# tide-step

A cell generator for IHP SG13G2: CDL transistor netlists (sg13_lv_* / sg13_hv_* devices) plus a rule
table read from the kit's own KLayout DRC deck become DRC- and LVS-clean layout for 1.2 V -> 3.3 V
level-up converters and the two-rail row template they live in. No PCells, no hand drawing.

## On a fresh machine

    make          # venv + pinned packages, tool check, then the main job: rules, all cells, kit DRC/LVS sign-off, reports
    make test     # venv + pinned packages, tool check, then the test suite (the library rebuilt and checked, below)

Both need Python 3.11, ngspice, magic, netgen, klayout and sta on PATH, the kit under
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and `$PYTHON_EXE`, a Python with klayout for the kit's
`run_drc.py`/`run_lvs.py` (default `/opt/eda/bin/python3`); `make` says which is missing.

## What `make test` checks

The specification's check of every landing, on every cell of cells/ and on the committed views/:

- **Rebuilt from source** once per run (tests/library.py): every cell synthesised with the committed rule table
  and template, Magic-extracted, its LEF written.
- **DRC and LVS**: the kit's run_drc.py (extra rules on, --no_density) on an abutment array of every cell (each
  between two tap cells, all of them abutting, as drawn, mirrored and flipped onto the row above); kit DRC and
  LVS of every cell inside the routed ORFS block (tests/test_block_flow.py); kit DRC and LVS of single cells
  alone (tests/test_signoff.py); no cell equal to any of the kit's 92 cells in Activ, GatPoly and Metal1 under
  any orientation (tests/test_kit_xor.py); every CDL's port order the library's convention (tests/test_port_order.py).
- **Function on the extracted netlist** of every cell at typ and at slow against its `*.TIDE function`, which
  the Verilog model implements (tests/test_library.py).
- **Committed views against the sources**: views/tide_step.lef equal, macro by macro, to the LEF of the fresh
  layouts; views/tide_step.v equal to the models written from the sources. Each Liberty cell group records the
  fingerprint of the extracted netlist it was characterised on and of its own text (`/* source: ... */`):
  both are recomputed for every cell of every committed Liberty, so a layout that is not what the sources give
  (or a number edited afterwards without writing the fingerprint again) fails. The fingerprints record what
  was written, not that it is right: a writer that put a number in the wrong place would have fingerprinted
  it; the re-simulation below is what checks the numbers. The cells cclc_x2 and inv_lv_x1 are characterised again from
  scratch at typ, slow and fast (every number within 1 %, timing: or 0.5 ps), and tgblcg_iso_x1/x2, whose
  virtual supply settles late, at the points of the settle case (tests/fixtures/shared-cases/c-lib-settle).
- **An independent re-simulation** (tests/indep.py: its own Liberty reader and ngspice decks, each edge from the
  DC operating point) of every arc of every cell, typ, slow, fast and every VDDL-sweep library, at its middle
  table point and, where a rise/fall pair of the arc is less than 5 % apart there, also at the point where that
  pair is furthest apart (exchanging two edges leaves |rise - fall| as it was, so it does not move the points).
  Within 10 %: delays and transitions at every point, internal energies at the middle one, the pin's capacitance
  (its own transient: rising edge from DC, falling edge 3 ns later), every leakage state. And the order of every
  rise/fall pair (cell_rise/cell_fall, rise/fall_transition, rise/fall_power of each supply,
  rise/fall_capacitance): where the re-simulated edges are more than 2 % apart (energies: and 0.5 fJ;
  capacitances: 0.5 %), the table's pair must match them better in its own order than exchanged, so a rise table
  swapped with its fall table fails even where each value is within 10 % of the other edge. Away from the middle
  point energies are ordered only where the re-simulation reproduces them within 10 % in one order or the other
  (the CMLC cells' VDDL energies at the largest loads depend on how long their floating mirror nodes had: 10-17 %
  off a DC start). Two edges closer than the bounds at the points checked are not told apart: exchanging them
  moves no checked entry by more than that (tables and re-simulation agree within 0.6 % in the median, 7 % at
  worst; capacitances within 0.3 %, 0.8 % at worst).
- **Least values and stated sizes**: every lowest VDDL the reports and the Liberty write, and every VDDL-sweep
  library's cells, against the search steps of reports/mc_study.json and reports/down_shifters.json over every
  committed point (tests/test_least_vddl.py, the case tests/fixtures/shared-cases/c-vddl-rounding); every
  default a help states against what the code takes, and every table of every committed Liberty against the
  size its corner takes (tests/test_help_claims.py).
- **Damages that must be caught** (tests/cases/damages/, applied to copies): a spacing one grid step below
  M1.b, the only contact of a node removed, one device's W or L one grid step off, two inputs swapped, an
  inner node cut, two ports swapped in the .SUBCKT line, a LEF pin moved off its shape, a Liberty delay table
  halved or one number 1 % off, delays just past the re-simulation's bound on each side (and just inside), a
  rise table exchanged with its fall table with the fingerprint written again (the case
  tests/fixtures/shared-cases/c-swapped-edge, and one exchange of each kind of pair where its edges are close).

Not done in `make test`: a characterisation of every cell from scratch. The specification asks that the
committed Liberty equal a regenerated one; all cells at three corners and the VDDL sweep take several CPU
hours of ngspice (the committed views: about 56 minutes of wall time on 6 to 7 ngspice processes of a
shared 8-core machine, in two runs of the same code), beyond what CI may spend (60 minutes, possibly 2 cores). CI therefore regenerates the
cells above and ties every other cell to its sources by the fingerprints and the independent re-simulation;
`make views` regenerates everything.

## Commands

    tide-step rules extract $PDK_ROOT/ihp-sg13g2 -o rules/sg13g2.yaml   # every rule value with its deck name, file and line
    tide-step rules check rules/sg13g2.yaml $PDK_ROOT/ihp-sg13g2       # fails on any value that differs from the deck
    tide-step synth cells/spblc_x1.cir --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml -o build/cells
    tide-step mc spblc_x1 --samples 200 --corner typ       # Magic extraction + one-session ngspice Monte Carlo
                                                           # (synthesises build/cells/CELL.gds first when it is
                                                           # missing or older than cells/CELL.cir; load: 4 x the
                                                           # input capacitance of inv_hv_x1 per unit drive, about
                                                           # 19.6 fF, unless --load)
    tide-step mc cclc_x1 --vddl-search --yield 0.99        # lowest VDDL at which 99 % still convert
    tide-step mc spblc_x1 --process                        # global process variation (kit mos_tt_stat) + mismatch, typ only
    tide-step mc sg13g2_LevelUp --samples 200              # the kit's LevelUp, cut from its GDS and extracted the same way
    tide-step size cclc_x1 --vddl 0.85,0.90 --corner typ,slow --yield 0.99 --samples 50   # mismatch-aware sizing:
                                                           # re-size, re-synthesise, re-extract, Monte Carlo until the
                                                           # yield holds; writes cells/cclc_lv_x1.cir (--method sweep:
                                                           # the plain width sweep, for comparison)
    python -m tide_step.studies.size --report reports/sizing.md   # every up-converter topology -> reports/sizing.md
    python -m tide_step.studies.quality -j 8               # reports/layout_quality.{md,json}: area, wire length, couplings, layout penalty
    python -m tide_step.charz.mc_down dnlc_x1 --corner typ,slow [--vddl-search]   # the same for the 3.3 V -> 1.2 V down-shifters
    .venv/bin/python benches/dnlc/run.py                   # down-shifter benches against the kit's sg13g2_LevelDown
    python -m tide_step.studies.downstudy -j 3             # reports/down_shifters.{md,json}: dnlc benches + 200-sample MC vs LevelDown
    python -m tide_step.studies.sequencing -j 8            # reports/power_sequencing.{md,json}: every converter and the kit's
                                                           # LevelUp/LevelDown with one supply off or ramping (holds of 1 s
                                                           # and their DC limit, 10 ns / 10 us ramps in every order), typ/slow/fast
    tide-step views --corner typ,slow,fast                 # LEF, Liberty per corner, Verilog (views/), datasheets (build/datasheets)
    python -m tide_step.charz.kitchar -j 2                 # the kit's LevelUp/LevelDown characterised like our cells
                                                           # -> reports/datasheets/kitref.json (a reference, not a view)
    python -m tide_step.views.datasheet --examples reports/datasheets   # one A4 page per cell (PDF + PNG) and the databook
                                                           # build/datasheets/tide_step_databook.pdf (summary page first)
    tide-step signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml   # = python -m tide_step.signoff
    python -m tide_step.figures [--check]                  # reports/open_figures.md from reports/targets.yaml
    python -m tide_step.studies.converters -j 4            # reports/level_converters.md: every converter against sg13g2_LevelUp
    python -m tide_step.circuits.upconv --write-cells      # cells/{cclc,tgblc,tgblcg,spblc,cmlc}[_iso]_x{1,2,4}.cir from the chosen sizes

Bad input (a gate length below Gat.a/Gat.a3/Gat.a4 of the rule table, a cell defined twice, a missing file,
a `.SUBCKT` port order that differs from its `*.PININFO`, disagrees with the `*.TIDE function=` or is not the
library's (inputs, outputs, then VDDL VDDH VSS; the kit's LVS pairs pins by name and would not see it),
`--samples 0`, a template the cells do not follow, a supply out of range, ...) ends with exit code 2 and one
line naming the file, line, option or rule. Outputs are written to temporary names and renamed when complete: a
failed run leaves no GDS, LEF or result that looks valid.

Supplies (`tide_step/supply.py`, checked before anything is synthesised, simulated or written, for every
option that takes one: `tide-step mc --vddl`, `tide-step size --vddl`, `python -m tide_step.studies.size
--vddl`, `benches/cmlc/vddl.py --vddl`, and again on every Monte Carlo point): VDDL, the thin-oxide supply, must
be > 0, at most 1.65 V and below VDDH; VDDH, the thick-oxide supply, above VDDL and at most 3.6 V. For a
level-up converter VDDL is the input and VDDH the output, for a down-shifter the mirror; VDDL at or above VDDH
is neither a level-up nor a down-shift. 1.65 V is the thin-oxide devices' V_GS limit of the SG13G2
Process Specification (sections 2.1-2.3). Its thick-oxide tables (sections 2.4-2.6) are specified for V_GS up
to 3.3 V, marked maximum, for gates of at least 0.6 um (NMOS) / 0.5 um (PMOS); the kit's own IO library is
characterised up to 3.6 V (its fast corner, 3.3 V + 10 %), and so is the project's fast corner: 3.6 V is the
highest VDDH taken. `size` then keeps its targets between 0.3 V and 1.1 x the corner's nominal VDDL.

`make` runs `rules`, `sizing` (it writes cells/<topo>_lv_x1.cir) and `signoff` first, then the studies that only read the signed-off cells side by side (up to MAIN_JOBS=3 at once; `views` after `study`, `datasheets` and `block` after `views`), and `figures` last: `rules` (extract + check the table), `signoff` (synth of every cell in cells/, one kit
DRC run over all of them, kit LVS per cell, abutment rows, the XOR of every cell's diffusion, poly and first metal
with the kit's own cells, reports/signoff.md), `quality` (per converter: area,
Metal1/Metal2 wire length per net, largest coupling caps, extracted vs schematic delay, against the kit's
sg13g2_LevelUp extracted; reports/layout_quality.md and .json with every layout-quality target met or not), `converters` (benches of
the level converters against sg13g2_LevelUp, reports/level_converters.md), `study` (the 200-sample Monte
Carlo study, reports/mc_study.md with reports/mc_study.json, and benchmarks/mc_session.md; every finished point is checkpointed to build/mc/study.partial.json, and a point of an earlier run or of one cut short is taken over only when its fingerprint, the deck with the netlist as simulated, the search settings and the bench code, is the same; the report says how many were), `sequencing` (every converter, extracted, at typ, slow and fast with one supply off or ramping: half-powered currents and
states, isolation clamps, glitches, against the kit's LevelUp/LevelDown; reports/power_sequencing.md and .json, one PNG of
the worst case per family, and a before/after section against the earlier cells of reports/power_sequencing_before.json,
which benches/sequencing_before.py writes from a run on those cells), `downstudy` (the down-shifters dnlc_x1/x2/x4
against sg13g2_LevelDown: benches and 200-sample Monte Carlo, typ and slow, reports/down_shifters.md and .json), `sizing` (the mismatch-aware
sizing pass on every up-converter topology, cells/<topo>_lv_x1.cir and reports/sizing.md), `views` (views/tide_step.lef,
views/tide_step_{typ,slow,fast}.lib, views/tide_step.v), `datasheets` (reports/datasheets/kitref.json, one page
per cell as PDF and PNG plus the databook in build/datasheets, example pages and the summary as PNGs in
reports/datasheets), `figures` (reports/open_figures.md: every promised figure of reports/targets.yaml not yet
met). `make block` runs the ORFS block v2 (needs views/; built with flow/orfs/ only), reports/block.md. `make test` ends by printing
reports/open_figures.md; `make release` refuses while that list has a row.

## Extraction convention

Every extracted netlist that is simulated (converter benches, truth tables, Monte Carlo, Liberty, the quality
report) goes through `sim.extracted_netlist` / `sim.extract`: the kit's MOS cards get `pre_layout=0`, because
Magic's `ngspice()` extraction already holds the layout's capacitances and the models' default `pre_layout=1`
would add their schematic estimate on top. Schematics keep the kit default. Each report names the convention.

## Using the views (views/)

`tide_step.lef`, `tide_step_{typ,slow,fast}.lib`, `tide_step_typ_vddl{0p90,1p00,1p08,1p20,1p32}.lib` (the level-up
converters at VDDL 0.9 ... 1.32 V, typ, only those the typ Monte Carlo in reports/mc_study.md shows converting
there) and `tide_step.v`. Tables: 4x4 (slew x load) at typ, 3x3 at slow, fast and every point of the VDDL sweep,
1.20 V included (`tide_step.charz.tables.table_points`; `--table N` sets N x N in every file written, at about three
times the cost per point of a characterisation without the settle checks).

- **Every cell is `dont_use`.** Each one sits on two supplies (VDDL and VDDH), so a tool that picks one by itself
  (synthesis, `buffer_ports`, `repair_design`, resizing) can put one domain's buffer on the other's net. Use the
  cells by instantiating them: write them into the netlist (the Verilog models are in `views/tide_step.v`),
  protect them with `set_dont_touch`, connect VDDL/VDDH/VSS explicitly. `dont_use` does not remove an
  instantiated cell. Cells that differ only in drive share a `cell_footprint`, so a resizer that is told to
  touch them (`unset_dont_use` on that family only) swaps only within it.
- **Isolation.** `*_iso_x*`: Y = A | !EN (EN = 0 clamps Y to 1); Liberty `is_isolation_cell`,
  `isolation_cell_enable_pin` EN, `isolation_cell_data_pin` A, `power_down_function "!VDDH + VSS"` (Y stays
  defined with VDDL off). The TG family (tgblc/tgblcg/spblc_iso) **forces** the clamp from any state: EN and A
  meet in lv logic (DN = !A & EN) in front of the converter, so with VDDL off its input is a hard 0 and Y = VDDH;
  no 3.3 V device sees EN. CCLC iso cells **latch** it: set EN = 0 while VDDL is on, then power VDDL down (and
  keep EN = 0 until VDDL is back and stable); lose VDDL with EN = 1 and Y keeps its last value. Their latch also
  comes up clamped (Y = 1) when VDDH powers up with VDDL off where `*.TIDE clamp_powerup=1` says so. CMLC iso
  cells clamp only while VDDL is on (`clamp_hold=none`: their Liberty power_down_function names VDDL, so a
  power-intent flow does not take them to isolate a domain that is switched off). The Liberty and the datasheets
  say which; the Verilog models behave the same way with `USE_POWER_PINS`.
- **One supply off.** reports/power_sequencing.md measures every converter with one supply off or ramping
  (extracted, typ/slow/fast, every power-up and power-down order, 10 ns and 10 us ramps) next to the kit's
  LevelUp/LevelDown: the current from the supply that stays on, where Y sits, the clamp. Keepers hold the latch
  nodes that no input drives with the input supply off (CCLC: MKB on B; dnlc: MNK on B). The CMLC cells have
  none yet (their keeper does not route on the template): with VDDL off their Q is held by leakage only, and
  cmlc_iso loses its clamp; reports/open_figures.md lists what is not met. In OpenROAD:
  `set_isolation NAME -domain PD -applies_to outputs -clamp_value 1 -isolation_signal EN_NET -isolation_sense low`
  plus `use_interface_cell -domain PD -strategy NAME -lib_cells {tgblc_iso_x1 ...}` in the UPF, `read_upf`,
  then `initialize_floorplan` inserts the smallest listed cell whose Liberty fits (tests/test_views_trust.py).
- **Level shifters.** `level_shifter_type` LH (up-converters) / HL (dnlc down-shifters). `input_voltage_range`
  low end of an up-converter, always a measured one where one exists (slow Liberty: slow figures; the others: typ):
  the Monte Carlo study's lowest VDDL for the cells it runs (the plain cells and cmlc_iso), written as the search
  step that passed (whole mV; a lowest VDDL is never rounded down, in any report: `supply.least_text`, checked
  over every committed point by tests/test_least_vddl.py); for the `*_lv_x1` cells,
  which the study does not run, the VDDL at which the sizing pass confirmed >= 99 % of 200 samples converting on
  the cell it wrote (reports/sizing.md: typ 0.85 V, slow 0.90 V; a bound met there, not searched lower); the
  cclc/tgblc/tgblcg/spblc `*_iso_x*` cells, measured by neither, carry the characterised corners (1.08 to 1.32 V).
  Each cell's Liberty comment names its source.

## Architecture

`tide_step/` is split by stage; each stage takes plain data in and gives plain data out (files, netlists, dicts):

    tide_step/            core data and entry points: netlist (CDL), rules (rule table), template (row template),
                          cli (`tide-step`), errors, supply (the allowed supply ranges), paths, figures, reportdiff
    tide_step/circuits/   sizes in -> CDL netlists out (upconv: the level-up converters' cells/*.cir)
    tide_step/layout/     CDL + rule table + template in -> placed, routed cell GDS out (place, route, wirecap, draw, synth)
    tide_step/signoff/    GDS + CDL + kit in -> DRC/LVS/template/truth-table verdicts and reports/signoff.md out
    tide_step/charz/      SPICE (schematic or extracted) + kit models in -> measured figures out (sim, benches, tables,
                          mc, mc_down, dnlc, kitref, kitchar, seq)
    tide_step/views/      signed-off cells + figures in -> LEF, Liberty, Verilog, datasheets out (build: `tide-step views`)
    tide_step/studies/    measurements in -> the main job's reports out (converters, study, downstudy, quality, size)
    tide_step/flow/       views + template in -> ORFS integration (orfs: flow/orfs/site.tcl) and the ORFS block (block)

## Layout of the repository

    tide_step/rules.py             rule table from the kit deck (main deck + JSON, extra deck sg13g2_maximal.drc)
    tide_step/netlist.py           CDL reader/writer; the library's port order (check_ports: .SUBCKT = *.PININFO order,
                                   directions from the function, inputs, outputs, then VDDL VDDH VSS)
    tide_step/template.py          row template (tmpl/two_rail.yaml), checked against the rule table
    tide_step/figures.py           reports/open_figures.md from reports/targets.yaml (format in its docstring)
    tide_step/supply.py            the allowed VDDL/VDDH ranges (devices' ratings, input below output) and their one check
    tide_step/paths.py             how reports name files (repository-relative, $PDK_ROOT, $PYTHON_EXE)
    tide_step/circuits/upconv.py   level-up converter netlists (CDL generator, chosen sizes)
    tide_step/layout/place.py      folding, pairing and ordering of devices into diffusion strips; net_weights: how much
                                   a fF costs on each net (weakly driven nets weigh most), used by the order search
    tide_step/layout/route.py      Metal1 lanes and Metal2 tracks inside a cell (tracks polished: weak nets off long
                                   parallel Metal2 runs)
    tide_step/layout/wirecap.py    quick weighted wiring-cap estimate; synth picks the cheapest routable placement of a width
    tide_step/layout/draw.py       GDS and PNG output
    tide_step/layout/synth.py      place + route + draw of one cell
    tide_step/signoff/check.py     the kit's run_drc.py / run_lvs.py, Magic extraction, netgen
    tide_step/signoff/run.py       sign-off of every cell, abutment rows, reports/signoff.md (python -m tide_step.signoff)
    tide_step/signoff/abut.py      every cell's rails, tap strips, VDDL track, NWell/pSD/ThickGateOx compared with the template
    tide_step/signoff/truth.py     truth tables on extracted netlists
    tide_step/signoff/xor.py       every cell's Activ/GatPoly/Metal1 XORed with every kit standard cell and the IO
                                   library's level shifters and logic cells (8 orientations): no cell may equal one
                                   (python -m tide_step.signoff.xor build/cells/*.gds)
    tide_step/charz/sim.py         ngspice with the kit's models
    tide_step/charz/benches.py     level-converter benches (transient, enable arcs, clamp, DC points, lowest VDDL)
    tide_step/charz/tables.py      characterisation of the Liberty tables (ngspice, self-checked)
    tide_step/charz/mc.py          Monte Carlo (one ngspice session per point); mc_down.py: the down-shifters'
    tide_step/charz/kitref.py      the kit's sg13g2_LevelUp/LevelDown cut from sg13g2_io.gds into build/kit and extracted
                                   (measurement references only: never copied into cells/ or views/, never shipped)
    tide_step/charz/dnlc.py        down-shifter (dnlc) benches and the kit's sg13g2_LevelDown
    tide_step/charz/kitchar.py     the kit's LevelUp/LevelDown characterised with liberty.py's benches (datasheet reference)
    tide_step/charz/seq.py         power sequencing benches: holds with one supply off and their DC limit, both-on states,
                                   supply ramps in every order (scenarios as instances of one ngspice session)
    tide_step/views/build.py       LEF and the views command; liberty.py: what a cell is and the Liberty text; verilog.py
    tide_step/views/datasheet_data.py what a datasheet shows, read from views/, the GDS, the study and kitref.json
    tide_step/views/datasheet.py   one-page datasheets and the databook (matplotlib; drawing only)
    tide_step/studies/converters.py the converters against sg13g2_LevelUp, reports/level_converters.md
    tide_step/studies/study.py     the Monte Carlo study, reports/mc_study.md
    tide_step/studies/sequencing.py the power-sequencing study, reports/power_sequencing.md (figures and targets in its docstring)
    tide_step/studies/size.py      mismatch-aware sizing (method in its docstring), reports/sizing.md
    tide_step/studies/quality.py   per-cell layout quality report (reports/layout_quality.md, .json)
                                   tide_step/studies/downstudy.py the down-shifter report (reports/down_shifters.md) from dnlc.py and mc_down.py
    tide_step/flow/block.py        the ORFS block (blocks/tide_block): cells, sign-off, gate-level sim, report
    tide_step/flow/orfs.py         flow/orfs/site.tcl (the row template's rails for the ORFS procs)
    flow/orfs/                     ORFS integration a user includes: rows of our SITE in a region, supplies, fill (README.md)
    views/                         committed LEF, Liberty (typ, slow, fast) and Verilog of every signed-off cell
    rules/sg13g2.yaml              the committed rule table
    cells/                         CDL sources of our cells (`*.TIDE function=... probe=...` lines carry the cell's function)
    benches/                       how each converter size was chosen (README.md) and the raw bench results
    reports/                       short reports written by the main job
    tests/                         the test suite (`make test`); conftest.py reads the inputs below, faults.py
                                   plants the layout faults the recipes describe; library.py rebuilds the whole
                                   library once per run; indep.py re-simulates Liberty entries with its own
                                   reader and decks; test_library.py checks the committed views against the sources
    tests/cases/                   test inputs the tests write themselves, one folder per test module: netlists,
                                   decks, scripts, rule-table and template edits, planted layout recipes (README.md)
    tests/fixtures/                files taken from elsewhere (a kit excerpt, shared field-check cases), each with
                                   its origin in README.md there
