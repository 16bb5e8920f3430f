# Block: tide_block v2

Written by `make block` (blocks/tide_block/run.sh): our cells synthesised and LVS-checked under build/block/lib, their LEF (from that GDS) and Liberty/Verilog (views/) for the flow, OpenROAD-flow-scripts (platform ihp-sg13g2, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/tide_block/config.mk`), the kit's filler.py, then the kit's run_drc.py (extra rules on, density on) and run_lvs.py (deep) on the final GDS, the gate-level simulation of the routed netlist and OpenSTA on its SPEF at three corners.

## What is in it

- 1.2 V core (blocks/tide_block/src/tide_core.v, synthesised from sg13g2_stdcell; the kit cells' VDD is VDDL): 16-bit LFSR, 16-bit counter, 8-bit accumulator ALU (add with carry, subtract, logic, 4x4 multiply-accumulate), registered 3.3 V inputs, a registered isolation enable; 549 kit cells (fill excluded).
- 3.3 V outputs: 35 core bits through every up-converter of ours (cclc, tgblc, tgblcg, spblc, cmlc; x1, x2, x4; plain and iso, the iso cells enabled by the registered en_q) into 3.3 V drivers (buf_hv / inv_hv x1 x2 x4) on the pins q_hv; inv_lv/buf_lv on three core bits before their converter.
- 3.3 V inputs d_hv through dnlc_x1/x2/x4 and buf_lv/inv_lv into the core; ties of both supplies (tielo_lv/tiehi_lv into the core, tiehi_hv/tielo_hv on the pins t_hv); one tap; fill by filler_placement.
- Integration: only flow/orfs/ (tide_step.mk, tide_step.tcl, pdn.tcl, hooks); blocks/tide_block holds the design specifics (config.mk, io.tcl, constraint.sdc, src/). No cell is placed by hand: global_placement and detailed_placement put our cells into the rows of our SITE that tide_step::make_rows creates; no setPlacementStatus anywhere.

## Every cell kind of the library in the routed block

59 of the 59 cells of the library (tide_step.lef) are instances of the routed block (6_final.def, fill from filler_placement included): all of them.

| cell | instances | cell | instances | cell | instances |
|---|---|---|---|---|---|
| `buf_hv_x1` | 10 | `buf_hv_x2` | 5 | `buf_hv_x4` | 5 |
| `buf_lv_x1` | 1 | `buf_lv_x2` | 1 | `buf_lv_x4` | 1 |
| `cclc_iso_x1` | 1 | `cclc_iso_x2` | 1 | `cclc_iso_x4` | 1 |
| `cclc_lv_x1` | 1 | `cclc_x1` | 1 | `cclc_x2` | 1 |
| `cclc_x4` | 1 | `cmlc_iso_x1` | 1 | `cmlc_iso_x2` | 1 |
| `cmlc_iso_x4` | 1 | `cmlc_lv_x1` | 1 | `cmlc_x1` | 1 |
| `cmlc_x2` | 1 | `cmlc_x4` | 1 | `dnlc_x1` | 1 |
| `dnlc_x2` | 1 | `dnlc_x4` | 1 | `fill_1` | 39 |
| `fill_2` | 35 | `fill_4` | 21 | `fill_8` | 84 |
| `inv_hv_x1` | 5 | `inv_hv_x2` | 5 | `inv_hv_x4` | 5 |
| `inv_lv_x1` | 1 | `inv_lv_x2` | 1 | `inv_lv_x4` | 1 |
| `spblc_iso_x1` | 1 | `spblc_iso_x2` | 1 | `spblc_iso_x4` | 1 |
| `spblc_lv_x1` | 1 | `spblc_x1` | 1 | `spblc_x2` | 1 |
| `spblc_x4` | 1 | `tap` | 1 | `tgblc_iso_x1` | 1 |
| `tgblc_iso_x2` | 1 | `tgblc_iso_x4` | 1 | `tgblc_lv_x1` | 1 |
| `tgblc_x1` | 1 | `tgblc_x2` | 1 | `tgblc_x4` | 1 |
| `tgblcg_iso_x1` | 1 | `tgblcg_iso_x2` | 1 | `tgblcg_iso_x4` | 1 |
| `tgblcg_lv_x1` | 1 | `tgblcg_x1` | 1 | `tgblcg_x2` | 1 |
| `tgblcg_x4` | 1 | `tiehi_hv` | 1 | `tiehi_lv` | 1 |
| `tielo_hv` | 1 | `tielo_lv` | 1 |  |  |

## Results

| item | value |
|---|---|
| ORFS stages run | 1_synth, 2_1_floorplan, 2_2_floorplan_macro, 2_3_floorplan_tapcell, 2_4_floorplan_pdn, 3_1_place_gp_skip_io, 3_2_place_iop, 3_3_place_gp, 3_4_place_resized, 3_5_place_dp, 4_1_cts, 5_1_grt, 5_2_route, 5_3_fillcell, 6_1_fill, 6_report (16/16); final GDS: yes |
| check_placement after detailed placement (FLW-0012) | n/a violations |
| instances (all, incl. fill) | 633 |
| instance area um^2 | 13366.7 |
| core / die area um^2 | 29360.6 / 275840.0 |
| utilisation (core) | 0.455 |
| worst setup / hold slack ns (clk 10 ns, typ, flow) | 5.872 / 0.332 |
| router DRC violations (5_route_drc.rpt) | 0 |
| worst IR drop VDDL / VDDH / VSS V | 1.40e-03 / 9.60e-04 / 2.43e-03 |
| kit DRC markers (run_drc.py, extra rules, density) | 0 |
| kit LVS (run_lvs.py --run_mode=deep) | **match** (Congratulations! Netlists match) |

DRC markers by rule: none.

Density after the kit's filler (global, whole die):

| layer | density % | limits |
|---|---|---|
| Activ | 42.70 | Min = 35.00%,  Max = 55.00% |
| GatPoly | 25.70 | Min = 15.00% |
| Metal1 | 45.14 | Min = 35.00%,  Max = 60.00% |
| Metal2 | 43.90 | Min = 35.00%,  Max = 60.00% |
| Metal3 | 41.10 | Min = 35.00%,  Max = 60.00% |
| Metal4 | 38.16 | Min = 35.00%,  Max = 60.00% |
| Metal5 | 42.44 | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 44.30 | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 46.31 | Min = 25.00%,  Max = 70.00% |

DRC: `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/block/signoff/tide_block.gds --topcell=tide_block --run_dir=build/block/signoff/drc --mp=3 --density_thr=2`

LVS: `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/block/signoff/tide_block.gds --netlist=build/block/signoff/tide_block.cdl --topcell=tide_block --run_dir=build/block/signoff/lvs --run_mode=deep`

Gate-level simulation (Icarus, routed netlist 6_final.v + kit sg13g2_stdcell Verilog + our views/tide_step.v; specify delays not used): blocks/tide_block/tb_tide_block.v compares every output every cycle with the core's RTL (src/tide_core.v) and the crossings modelled (iso clamp, inverting drivers), random inputs, all four ALU operations, isolation on and off: **PASS: 19999 checks, 0 errors (5001 cycles isolated)**.

OpenSTA on the routed netlist with its SPEF (6_final.v/.sdc/.spef), the kit's sg13g2_stdcell Liberty and ours (views/tide_step_<corner>.lib, characterised by `tide-step views` from ngspice on the extracted cells); clock 10 ns, 2 ns input/output delays, 50 fF on the outputs (`python -m tide_step.flow.block sta`, logs in build/block/sta):

| corner (kit lib / ours) | worst setup slack ns | worst hold slack ns | c21 delay on the worst path through it ns |
|---|---|---|---|
| typ (sg13g2_stdcell_typ_1p20V_25C.lib / tide_step_typ.lib) | 5.8522 | 0.3213 | 0.918 (spblc_iso_x2) |
| slow (sg13g2_stdcell_slow_1p08V_125C.lib / tide_step_slow.lib) | 4.6473 | 0.509 | 1.374 (spblc_iso_x2) |
| fast (sg13g2_stdcell_fast_1p32V_m40C.lib / tide_step_fast.lib) | 6.4944 | 0.2079 | 0.618 (spblc_iso_x2) |

## The known obstacles, and what flow/orfs does about them

- Liberty: extra Liberty reaches this platform only through ADDITIONAL_TYP/SLOW/FAST_LIBS (tide_step.mk); all our cells are in DONT_USE_CELLS (a converter would look like a buffer to synthesis and the resizer).
- Rows of a second SITE: initialize_floorplan lays rows of every SITE its masters use over the whole core; tide_step::clear_region (POST_FLOORPLAN) removes them and the kit rows of the region and its gap. tide_step::make_rows (POST_PDN, so that pdngen's followpins never land on them) creates the rows of tide_step_2r; detailed_placement then puts our cells in them, kit cells in kit rows.
- PDN-0112 (Metal2 pins of a second supply): pdngen is never asked to connect to an instance pin; tide_step::pdn draws one Metal1 stripe on each rail of the region (-offset = centre line) that add_pdn_connect stacks to the TopMetal1 straps. Our rows are split around the stacks (TIDE_STEP_KEEPOUT from every site), so no cell's own Metal2 meets a stack; the VDDL stack lands on the VDDL Metal2 track. Two VDDL straps 0.60 apart (rows sharing their VDDL edge) would collide: only the lower one is drawn and a Metal2 bridge over its stack joins the two tracks.
- PSM treats abutting pin shapes as unconnected: every rail and VDDL track of our region is a special wire over the whole region.
- global_connect skips dont_touch instances: tide_step::protect connects our supply pins first, then marks our cells and their nets dont_touch (no kit buffer on a 3.3 V net, no buffer of ours removed by remove_buffers).
- Density: the kit's global minimums (Activ 35 %, Metal1-5 35 %) are met by the kit's filler.py in a row-less margin around the core; filler.py needs an EdgeSeal frame: a temporary one is added around the die and removed again.

What the flow's logs say about our rows:

- `2_1_floorplan: tide_step: dont_touch on 84 cells of ours and the 122 signal nets they touch`
- `2_1_floorplan: tide_step: removed 19 kit rows in y 170.1..245.7 and 10 rows of tide_step_2r`
- `2_4_floorplan_pdn: tide_step: 13 Metal1 stripes on the rails of 6 rows of ours (grid grid)`
- `2_4_floorplan_pdn: tide_step: 6 rows of tide_step_2r (48 segments, 1968 sites) in x 174.24..419.04, y 173.88..241.92; 7 via columns kept free; 14 VDDL Metal2 bridges`
- `3_5_place_dp: tide_step: 84 cells of ours, 0 outside our rows`
- `5_3_fillcell: tide_step: 263 cells of ours, 0 outside our rows`

## Findings (evidence)

Every signal pin of our cells offers a Via1 landing (checked on the LEF: a Via1 with the kit's enclosures inside the pin, its Metal2 landing 0.21 from all other Metal2 of the cell).

## Picture

![tide_block](block.png)

