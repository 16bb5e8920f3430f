# Block: tide_block (issue 7)

Written by `make block` (blocks/tide_block/run.sh): our cells synthesised and LVS-checked under build/block/lib, their LEF/Liberty/CDL for the flow, OpenROAD-flow-scripts (platform ihp-sg13g2, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/tide_block/config.mk`), the kit's filler.py, then the kit's run_drc.py (extra rules on, density on) and run_lvs.py (deep) on the final GDS.

## What is in it

- 1.2 V core: a 16-bit counter with enable and a registered isolation enable, synthesised from sg13g2_stdcell (VDD of the kit cells = VDDL).
- Our cells (SITE tide_step_2r, 17 kinds): `buf_hv_x2`, `cclc_iso_x1`, `cclc_iso_x2`, `cclc_x1`, `cclc_x2`, `spblc_iso_x1`, `spblc_iso_x2`, `spblc_x1`, `spblc_x2`, `tgblc_iso_x1`, `tgblc_iso_x2`, `tgblc_x1`, `tgblc_x2`, `tgblcg_iso_x1`, `tgblcg_iso_x2`, `tgblcg_x1`, `tgblcg_x2`; each counter bit crosses through one level converter into a 3.3 V buffer (buf_hv_x2) that drives its output pin q_hv[i] (no kit buffer on these nets: dont_touch, BUFFER_PORTS_ARGS=-inputs).
- Floorplan: rows of our SITE in their own region at the bottom of the core (bottom row MX, then R0, MX: rows share their VDDH edge and their VDDL edge), one empty kit row as gap, kit CoreSite rows above. Our cells are placed by blocks/tide_block/floorplan.tcl (FIRM), every other site of our rows gets our fill cells; columns under the TopMetal1 strap groups hold fill only.
- Power: VDDL, VSS, VDDH straps on TopMetal1 (pins); kit rows by Metal1 followpins; in our rows pdngen Metal1 stripes on our VDDH/VSS rails and VDDL straps with stacks to TopMetal1, the VDDL stack landing on the VDDL Metal2 track of every row (pdngen's Via1 there removed: the cells' own Via1s join strap and track); Metal2 bridges join the two VDDL tracks of rows that share their VDDL edge; every rail and VDDL track of our rows is also a special wire over the whole row.

## Results

| item | value |
|---|---|
| ORFS stages run | 1_synth, 2_1_floorplan, 2_2_floorplan_macro, 2_3_floorplan_tapcell, 2_4_floorplan_pdn, 3_1_place_gp_skip_io, 3_2_place_iop, 3_3_place_gp, 3_4_place_resized, 3_5_place_dp, 4_1_cts, 5_1_grt, 5_2_route, 5_3_fillcell, 6_1_fill, 6_report (16/16); final GDS: yes |
| instances (all, incl. fill) | 227 |
| instance area um^2 | 8798.0 |
| core / die area um^2 | 11385.4 / 53237.5 |
| utilisation (core) | 0.773 |
| worst setup / hold slack ns (clk 10 ns, typ) | 5.181 / 0.306 |
| router DRC violations (5_route_drc.rpt) | 0 |
| worst IR drop VDDL / VDDH / VSS V | 2.11e-03 / 8.14e-04 / 1.51e-03 |
| kit DRC markers (run_drc.py, extra rules, density) | 0 |
| kit LVS (run_lvs.py --run_mode=deep) | **match** (Congratulations! Netlists match) |

DRC markers by rule: none.

Density after the kit's filler (global, whole die):

| layer | density % | limits |
|---|---|---|
| Activ | 37.49 | Min = 35.00%,  Max = 55.00% |
| GatPoly | 22.71 | Min = 15.00% |
| Metal1 | 41.33 | Min = 35.00%,  Max = 60.00% |
| Metal2 | 39.68 | Min = 35.00%,  Max = 60.00% |
| Metal3 | 36.89 | Min = 35.00%,  Max = 60.00% |
| Metal4 | 35.81 | Min = 35.00%,  Max = 60.00% |
| Metal5 | 40.73 | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 36.97 | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 43.58 | Min = 25.00%,  Max = 70.00% |

DRC: `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/work/main/build/block/signoff/tide_block.gds --topcell=tide_block --run_dir=/work/main/build/block/signoff/drc --mp=4 --density_thr=4`

LVS: `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=/work/main/build/block/signoff/tide_block.gds --netlist=/work/main/build/block/signoff/tide_block.cdl --topcell=tide_block --run_dir=/work/main/build/block/signoff/lvs --run_mode=deep`

Gate-level simulation (Icarus, routed netlist 6_final.v + kit sg13g2_stdcell Verilog + our views/tide_step.v (functions with power-aware clamps; specify delays not used here); blocks/tide_block/tb_tide_block.v checks q_hv = cnt | (iso & !en_q) every cycle through a 16-bit wrap, with and without isolation): **PASS: 66349 checks, 0 errors**.

OpenSTA on the routed netlist with its SPEF (6_final.v/.sdc/.spef), the kit's sg13g2_stdcell Liberty and ours (views/tide_step_<corner>.lib, characterised by `tide-step views` from ngspice on the extracted cells); clock 10 ns, 2 ns input/output delays, 50 fF on the outputs (`python -m tide_step.block sta`, logs in build/block/sta):

| corner (kit lib / ours) | worst setup slack ns | worst hold slack ns | spblc_iso_x2 (c15) EN->Y delay on the worst path through it ns |
|---|---|---|---|
| typ (sg13g2_stdcell_typ_1p20V_25C.lib / tide_step_typ.lib) | 5.1786 | 0.302 | 1.454 |
| slow (sg13g2_stdcell_slow_1p08V_125C.lib / tide_step_slow.lib) | 3.3699 | 0.4832 | 2.695 |

## The known obstacles, and what the flow does about them

- Liberty: only ADDITIONAL_TYP_LIBS is read for extra cells on this platform; our Liberty goes there (config.mk), and all our cells are in DONT_USE_CELLS (synthesis and the resizer never pick them; the converters would otherwise look like buffers).
- DPL-0008/0004 (cells in a region of another site): initialize_floorplan adds rows of every SITE its masters use (IFP-0001 'Added N rows of ... site tide_step_2r'), laid over the whole core on top of the kit rows. DPL-0008/0004 did not appear in this flow (nor when such a row was put back over the placed kit rows by hand), so their cause is not confirmed; our cells are never given to the placer. floorplan.tcl (POST_FLOORPLAN_TCL) deletes them and the kit rows of our region, places our cells FIRM, and post_pdn.tcl creates rows of our SITE only under them; detailed placement and check_placement then report no violation.
- PDN-0112 (Metal2 pins of a second supply): pdngen is never asked to connect to an instance pin. It draws Metal1 stripes exactly on our rails (one strap each, -offset = centre line) and stacks them to the TopMetal1 straps; the VDDL stack lands on the cells' VDDL Metal2 track (Via1 removed where the cells have their own). Two rows that share the VDDL edge have VDDL straps 0.60 apart: two stacks collide and pdngen silently drops one stripe, so only one gets a stack and a Metal2 bridge joins the two tracks.
- PSM (final report) treats abutting pin shapes as unconnected: the rails and VDDL tracks of our rows are also special wires over each whole row (same shapes the cells draw).
- global_connect skips dont_touch instances: floorplan.tcl connects the supplies before it marks our cells dont_touch (else their supply pins float: LVS mismatch).
- Density: the kit's global minimums (Activ 35 %, Metal1-5 35 %) cannot be met inside rows (NWell bands and our fill cells leave little room for the kit's fill patterns); the core sits in a wide row-less margin that the kit's own filler.py fills. filler.py needs an EdgeSeal frame: a temporary one is added around the die and removed again.

## Blockers and findings (evidence)

Every signal pin of our cells offers a Via1 landing (checked on the LEF: a Via1 with the kit's enclosures inside the pin, its Metal2 landing 0.21 from all other Metal2 of the cell).

LEF: views.write_lef gives each pin all Metal1/Metal2/Via1 of its net (grown from the labelled pin shape through the cell's own connectivity) and the rest, Via1 cuts included, as obstruction.

## Picture

![tide_block](block.png)

