"""Block views for the ORFS design under blocks/ : everything the flow needs from our library,
written under build/ only (never into views/ or cells/).

- LEF: tide_step.views.build.write_lef over the GDS built here (so LEF and GDS always match).
- Liberty: views/tide_step_typ.lib (and _slow), characterised by `tide-step views`; the block refuses to
  run without it.
- Verilog for the gate-level simulation: views/tide_step.v.
- CDL: our cells' CDL (as signed off) plus the kit's stdcell CDL, for write_cdl -masters and run_lvs.py.

    python -m tide_step.flow.block lib --cells build/block/lib/cells --out build/block/lib
    python -m tide_step.flow.block report --orfs build/block/orfs --signoff build/block/signoff -o reports/block.md
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from tide_step.netlist import parse_cdl

KIT = Path("/opt/pdk/ihp-sg13g2")
SUPPLY_V = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
_FUNC = re.compile(r"^\*\.TIDE\s+function=(\w+)=(\S+)", re.M)
_OPT = re.compile(r"^\*\.TIDE\s+(.+)$", re.M)


def build_lib(cells_dir: Path, out: Path, cir_dir: Path = Path("cells")) -> None:
    from tide_step.layout import synth
    from tide_step.views import build as views
    out.mkdir(parents=True, exist_ok=True)
    cells = []
    for cir in sorted(cir_dir.glob("*.cir")):
        gds = cells_dir / f"{cir.stem}.gds"
        if not gds.exists():
            print(f"block: {cir.stem}: no GDS in {cells_dir}, left out", file=sys.stderr)
            continue
        for sub in parse_cdl(cir).values():
            cells.append((cir, gds, sub))
    _, t, _ = synth.load_context(Path("rules/sg13g2.yaml"), Path("tmpl/two_rail.yaml"))
    views.write_lef([(g, s) for _, g, s in cells], t, out / "tide_step.lef")
    from tide_step.errors import UserError
    for corner in ("typ", "slow", "fast"):
        real = Path(f"views/tide_step_{corner}.lib")
        if not real.is_file():
            raise UserError(f"{real} is missing: run `tide-step views --corner typ,slow,fast` first")
        text = real.read_text()
        missing = [s.name for _, _, s in cells if not re.search(rf"\bcell\s*\(\s*\"?{s.name}\"?\s*\)", text)]
        if missing:
            raise UserError(f"{real} has no Liberty for {', '.join(missing)}: run `tide-step views` first")
        (out / real.name).write_text(text)
    (out / "tide_step.v").write_text(Path("views/tide_step.v").read_text())
    print("block: Liberty and Verilog from views/")
    # CDL: ours (what signoff checked) + the kit's stdcells, one file for write_cdl -masters and LVS
    parts = ["* tide_step block masters: tide_step cells (build) + sg13g2_stdcell (kit)"]
    for _, g, s in cells:
        parts.append((cells_dir / f"{s.name}.cdl").read_text())
    parts.append((KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text())
    (out / "masters.cdl").write_text("\n".join(parts))
    names = [s.name for _, _, s in cells]
    (out / "cells.mk").write_text(
        "export TS_CELLS = " + " ".join(names) + "\n"
        "export TS_GDS = " + " ".join(str((cells_dir / f'{n}.gds').resolve()) for n in names) + "\n")
    print(f"block: {len(names)} cells -> {out}")


# ----------------------------------------------------------------------------------------------------------
# our cells for the block: synthesised from cells/*.cir, each checked with the kit's LVS (DRC of the cells
# in use is covered by the block's DRC); failures are recorded, not fatal
# ----------------------------------------------------------------------------------------------------------
def build_cells(cir_dir: Path, out: Path, jobs: int) -> dict:
    import json
    from concurrent.futures import ThreadPoolExecutor
    from tide_step.layout import synth
    from tide_step.signoff import check
    r, t, geo = synth.load_context(Path("rules/sg13g2.yaml"), Path("tmpl/two_rail.yaml"))
    cells_dir = out / "cells"
    done, failed = synth.synth_each(sorted(cir_dir.glob("*.cir")), r, t, geo, cells_dir, png=False, jobs=jobs)
    status: dict[str, dict] = {c.name: {"synth": "ok"} for c in done}
    status.update({n: {"synth": why} for n, why in failed.items()})

    def lvs(n):
        cdl = cells_dir / f"{n}.cdl"
        res = check.run_lvs(cells_dir / f"{n}.gds", cdl, n, out / "cell_lvs" / n,
                            ignore_top_ports_mismatch=not parse_cdl(cdl)[n].devices)
        return n, res.match
    ok = [n for n, v in status.items() if v["synth"] == "ok"]
    with ThreadPoolExecutor(jobs) as ex:
        for n, m in ex.map(lvs, ok):
            status[n]["lvs"] = "match" if m else "MISMATCH"
    (out / "cells.json").write_text(json.dumps(status, indent=1))
    bad = {n: v for n, v in status.items() if v["synth"] != "ok" or v.get("lvs") != "match"}
    print(f"block: {len(ok)}/{len(status)} cells synthesised, "
          f"{sum(v.get('lvs') == 'match' for v in status.values())} LVS-clean; not usable: {sorted(bad)}")
    return status


def pin_access(lef_text: str) -> dict[str, list[str]]:
    """Signal pins of our macros that offer no Via1 landing: a Via1 cut (0.19) inside one Metal1 pin rectangle
    with the kit's Via1 enclosure (0.01 / 0.05 endcap) whose Metal2 landing (0.19 + 0.005 / 0.05) stays
    Mn.b 0.21 from every other Metal2 of the macro; pins that have Metal2 of their own count as reachable.
    Returns {macro: [pin, ...]} (same verdict as the router's DRT-0073 for buf_hv_x1/A)."""
    from tide_step.views.build import read_lef

    def um(r):
        return tuple(int(round(v * 1000)) for v in r)
    out: dict[str, list[str]] = {}
    for name, mac in read_lef(lef_text).items():
        pins = {pn: [] for pn in mac.use}
        obs = []
        for (owner, layer), rs in mac.rects.items():
            (obs if owner == "OBS" else pins[owner]).extend((layer, *um(r)) for r in rs)
        for pn, rs in pins.items():
            if mac.use[pn] != "SIGNAL" or any(r[0] == "Metal2" for r in rs):
                continue
            m1 = [r[1:] for r in rs if r[0] == "Metal1"]
            m2 = [r[1:] for r in obs if r[0] == "Metal2"] + \
                 [r[1:] for q, rr in pins.items() if q != pn for r in rr if r[0] == "Metal2"]

            def clear(x, y, hx, hy):
                return all(x + hx + 210 <= a or x - hx - 210 >= c or y + hy + 210 <= b or y - hy - 210 >= d
                           for a, b, c, d in m2)
            found = False
            for a, b, c, d in m1:
                for ex, ey in ((10, 50), (50, 10)):
                    for x in range(a + 95 + ex, c - 95 - ex + 1, 5):
                        for y in range(b + 95 + ey, d - 95 - ey + 1, 5):
                            if clear(x, y, 145, 100) or clear(x, y, 100, 145):
                                found = True
                                break
                        if found:
                            break
                    if found:
                        break
                if found:
                    break
            if not found:
                out.setdefault(name, []).append(pn)
    return out


# ----------------------------------------------------------------------------------------------------------
# sign-off of the routed block with the kit's own decks
# ----------------------------------------------------------------------------------------------------------
KIT_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
KIT_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_FILLER = KIT / "libs.tech/klayout/tech/scripts/filler.py"


def kit_fill(src: Path, out: Path, top: str) -> None:
    """The kit's filler.py (Activ/GatPoly, Metal1-5, TopMetal1-2 fill by the kit's own fill rules) on a copy
    of the block. filler.py fills inside the holes of an EdgeSeal (39/0) frame, which a block has not: a
    temporary frame around the die is added for it and removed from the result (it draws nothing else)."""
    import os
    import subprocess
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(top)
    die = c.bbox()
    seal = ly.layer(39, 0)
    c.shapes(seal).insert(db.Region(die.enlarged(2000, 2000)) - db.Region(die))
    framed = out.with_suffix(".framed.gds")
    filled = out.with_suffix(".filled.gds")
    ly.write(str(framed))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
               KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", str(KIT_FILLER), "-rd", f"output_file={filled}",
                    str(framed)], check=True, env=env, stdout=subprocess.DEVNULL)
    ly2 = db.Layout()
    ly2.read(str(filled))
    ly2.clear_layer(ly2.layer(39, 0))
    ly2.write(str(out))
    framed.unlink()
    filled.unlink()


def signoff(results: Path, lib: Path, out: Path, top: str, cores: int, python_exe: str) -> dict:
    import json
    import subprocess
    import time
    out.mkdir(parents=True, exist_ok=True)
    res: dict = {}
    t0 = time.perf_counter()
    gds = out / f"{top}.gds"
    kit_fill(results / "6_final.gds", gds, top)
    res["fill_s"] = round(time.perf_counter() - t0, 1)
    cdl = out / f"{top}.cdl"
    cdl.write_text((results / "6_final.cdl").read_text() + "\n" + (lib / "masters.cdl").read_text())
    # LVS (one core) and DRC (cores-1 parts) side by side
    lvs_dir, drc_dir = out / "lvs", out / "drc"
    for d in (lvs_dir, drc_dir):
        if d.exists():
            import shutil
            shutil.rmtree(d)
    t1 = time.perf_counter()
    lvs_cmd = [python_exe, str(KIT_LVS), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--topcell={top}", f"--run_dir={lvs_dir.resolve()}", "--run_mode=deep"]
    from tide_step.signoff import check
    drc_cores = max(1, cores - 1)
    drc_cmd = [python_exe, str(KIT_DRC), f"--path={gds.resolve()}", f"--topcell={top}",
               f"--run_dir={drc_dir.resolve()}", f"--mp={drc_cores}",
               f"--density_thr={max(1, (os.cpu_count() or 1) // drc_cores)}"]   # what check.run_drc runs
    with open(out / "lvs.log", "w") as lf:
        pl = subprocess.Popen(lvs_cmd, stdout=lf, stderr=subprocess.STDOUT)
        try:   # check.run_drc: a deck that did not complete is no verdict, a KLayout crash is run again
            drc = check.run_drc(gds, top, drc_dir, density=True, mp=drc_cores, timeout=7200)
            res["drc_markers"] = dict(sorted(drc.markers.items()))
        except RuntimeError as e:
            res["drc_markers"] = None
            res["drc_error"] = str(e)[:2000]
        res["drc_s"] = round(time.perf_counter() - t1, 1)
        pl.wait()
        res["lvs_s"] = round(time.perf_counter() - t1, 1)
    res["lvs_match"] = "Congratulations! Netlists match" in (out / "lvs.log").read_text()
    dens = {}
    for f in drc_dir.glob("*density.log"):
        for m in re.finditer(r"(\w+)\s+Density % = ([\d.]+)%\s+\[(.*?)\]", f.read_text()):
            dens[m.group(1)] = (float(m.group(2)), m.group(3))
    res["density"] = dens
    from tide_step.paths import shown_cmd
    res["drc_cmd"] = shown_cmd(drc_cmd)   # repository-relative, $PDK_ROOT, $PYTHON_EXE: no machine paths
    res["lvs_cmd"] = shown_cmd(lvs_cmd)
    (out / "signoff.json").write_text(json.dumps(res, indent=1))
    print(f"block: LVS {'match' if res['lvs_match'] else 'MISMATCH'}; DRC markers "
          f"{sum((res['drc_markers'] or {}).values()) if res['drc_markers'] is not None else 'n/a'} "
          f"{res['drc_markers']}")
    return res


# ----------------------------------------------------------------------------------------------------------
# OpenSTA on the routed netlist and its parasitics, per corner, with the kit's Liberty and ours
# ----------------------------------------------------------------------------------------------------------
KIT_LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PROBE = "c21"     # the converter whose delay the STA table shows (spblc_iso_x2 in blocks/tide_block/src)


def sta(results: Path, lib: Path, out: Path, top: str = "tide_block") -> dict:
    import json
    import subprocess
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for corner, kit_lib in KIT_LIBS.items():
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(f"""read_liberty {KIT / 'libs.ref/sg13g2_stdcell/lib' / kit_lib}
read_liberty {lib / f'tide_step_{corner}.lib'}
read_verilog {results / '6_final.v'}
link_design {top}
read_sdc {results / '6_final.sdc'}
read_spef {results / '6_final.spef'}
puts "WNS_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "WNS_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -through [get_pins {PROBE}/Y] -format full -digits 3
report_checks -path_delay max -digits 3
""")
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
        (out / f"sta_{corner}.log").write_text(p.stdout + p.stderr)
        get = lambda k: (float(m.group(1)) if (m := re.search(rf"^{k} (\S+)", p.stdout, re.M)) else None)  # noqa: E731
        # the level shifter's own delay on the worst path through PROBE, from the full report
        m = re.search(rf"^\s*([\d.]+)\s+[\d.]+ ([\^v]) {PROBE}/Y \((\w+)\)", p.stdout, re.M)
        res[corner] = {"setup": get("WNS_SETUP"), "hold": get("WNS_HOLD"),
                       "probe_delay": float(m.group(1)) if m else None, "probe_cell": m.group(3) if m else None,
                       "ok": p.returncode == 0 and "Error" not in p.stdout + p.stderr}
    (out / "sta.json").write_text(json.dumps(res, indent=1))
    print("block: OpenSTA " + ", ".join(f"{c}: WNS setup {r['setup']} ns, hold {r['hold']} ns" for c, r in res.items()))
    return res


# ----------------------------------------------------------------------------------------------------------
# gate-level simulation of the routed netlist
# ----------------------------------------------------------------------------------------------------------
def simulate(results: Path, block: Path, lib: Path, out: Path, top: str = "tide_block") -> dict:
    """Icarus on the routed netlist with the kit's stdcell Verilog and our views/tide_step.v (copied to lib)."""
    import os
    import subprocess
    out.mkdir(parents=True, exist_ok=True)
    models = lib / "tide_step.v"
    kit_v = KIT / "libs.ref/sg13g2_stdcell/verilog"
    # the testbench's reference model: the core's RTL (every module of src/ but the top, which the routed
    # netlist replaces)
    refs = [str(f) for f in sorted((block / "src").glob("*.v")) if f.stem != top]
    defines = ["-DTIDE_SMALL"] if os.environ.get("TS_BLOCK_SMALL") == "1" else []
    cmd = ["iverilog", "-g2012", "-gno-specify", *defines, "-o", str(out / "tb.vvp"), str(block / f"tb_{top}.v"),
           str(results / "6_final.v"), *refs, str(models), str(kit_v / "sg13g2_stdcell.v")]
    if (kit_v / "sg13g2_udp.v").exists():
        cmd.append(str(kit_v / "sg13g2_udp.v"))
    c = subprocess.run(cmd, capture_output=True, text=True)
    (out / "iverilog.log").write_text(c.stdout + c.stderr)
    if c.returncode:
        res = {"sim": "compile failed", "log": (c.stdout + c.stderr)[-2000:]}
    else:
        r = subprocess.run(["vvp", "-n", str((out / "tb.vvp").resolve())], capture_output=True, text=True, cwd=out)
        (out / "vvp.log").write_text(r.stdout + r.stderr)
        last = [l for l in r.stdout.splitlines() if l.startswith(("PASS", "FAIL"))]
        res = {"sim": last[-1] if last else "no result", "cmd": " ".join(cmd)}
    import json
    (out / "sim.json").write_text(json.dumps(res, indent=1))
    print(f"block: gate-level simulation: {res['sim']}")
    return res


# ----------------------------------------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------------------------------------
ORFS_STAGES = ["1_synth", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
               "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
               "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_report"]


def cell_counts(def_path: Path, ours: set[str]) -> dict[str, int]:
    """Instances per master of ours in the routed DEF (fill included: filler_placement's cells are in the DEF)."""
    counts: dict[str, int] = {}
    if not def_path.exists():
        return counts
    text = def_path.read_text()
    comp = text[text.find("COMPONENTS"):text.find("END COMPONENTS")]
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
        if m.group(1) in ours:
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def flow_log_facts(logs: Path) -> dict:
    """What the flow's own logs say about our rows: the tide_step lines and check_placement (FLW-0012)."""
    facts = {"tide_step": [], "placement_violations": None}
    for st in ("2_1_floorplan", "2_4_floorplan_pdn", "3_5_place_dp", "5_3_fillcell"):
        f = logs / f"{st}.log"
        if not f.exists():
            continue
        t = f.read_text(errors="replace")
        facts["tide_step"] += [f"{st}: {l.strip()}" for l in t.splitlines() if l.startswith("tide_step:")]
        m = re.search(r"Placement violations (\d+)", t)
        if m and st == "3_5_place_dp":
            facts["placement_violations"] = int(m.group(1))
    return facts


def write_report(orfs: Path, so_dir: Path, lib: Path, block: Path, out: Path, top: str = "tide_block",
                 command: str = "make block", note: str = "") -> None:
    import json
    import shutil
    from tide_step.paths import shown, shown_cmd
    logs = orfs / "logs/ihp-sg13g2" / top / "base"
    res_dir = orfs / "results/ihp-sg13g2" / top / "base"
    rep_dir = orfs / "reports/ihp-sg13g2" / top / "base"
    met = json.loads((logs / "6_report.json").read_text()) if (logs / "6_report.json").exists() else {}
    so = json.loads((so_dir / "signoff.json").read_text()) if (so_dir / "signoff.json").exists() else {}
    cells = json.loads((lib / "cells.json").read_text()) if (lib / "cells.json").exists() else {}
    lef = (lib / "tide_step.lef").read_text()
    blocked = pin_access(lef)
    library = sorted(re.findall(r"^MACRO (\S+)", lef, re.M))
    counts = cell_counts(res_dir / "6_final.def", set(library))
    missing = [c for c in library if c not in counts]
    facts = flow_log_facts(logs)
    stages = [st for st in ORFS_STAGES if (logs / f"{st}.log").exists()]
    gds_ok = (res_dir / "6_final.gds").exists()
    drt_rpt = rep_dir / "5_route_drc.rpt"
    drt_n = len(re.findall(r"violation type", drt_rpt.read_text(), re.I)) if drt_rpt.exists() else None
    kit_n = None
    if (res_dir / "6_final.def").exists():
        comp = (res_dir / "6_final.def").read_text()
        kit_n = len(re.findall(r"^\s*-\s+\S+\s+sg13g2_(?!fill|decap)\w+", comp, re.M))
    pic = out.parent / "block.png"           # next to the report
    src_pic = rep_dir / "final_routing.webp.png"
    if src_pic.exists():
        shutil.copyfile(src_pic, pic)

    def f(k, fmt="{}"):
        return fmt.format(met[k]) if k in met else "n/a"
    L = [f"# Block: {top} v2", "",
         f"Written by `{command}` (blocks/{top}/run.sh): our cells synthesised and LVS-checked under "
         "build/block/lib, their LEF (from that GDS) and Liberty/Verilog (views/) for the flow, "
         f"OpenROAD-flow-scripts (platform ihp-sg13g2, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/{top}/config.mk`), "
         "the kit's filler.py, then the kit's run_drc.py (extra rules on, density on) and run_lvs.py (deep) on "
         "the final GDS, the gate-level simulation of the routed netlist and OpenSTA on its SPEF at three corners.", ""]
    if note:
        L += [note, ""]
    L += ["## What is in it", "",
          "- 1.2 V core (blocks/tide_block/src/tide_core.v, synthesised from sg13g2_stdcell; the kit cells' VDD is "
          "VDDL): 16-bit LFSR, 16-bit counter, 8-bit accumulator ALU (add with carry, subtract, logic, "
          "4x4 multiply-accumulate), registered 3.3 V inputs, a registered isolation enable"
          + (f"; {kit_n} kit cells (fill excluded)." if kit_n is not None else "."),
          "- 3.3 V outputs: 35 core bits through every up-converter of ours (cclc, tgblc, tgblcg, spblc, cmlc; "
          "x1, x2, x4; plain and iso, the iso cells enabled by the registered en_q) into 3.3 V drivers "
          "(buf_hv / inv_hv x1 x2 x4) on the pins q_hv; inv_lv/buf_lv on three core bits before their converter.",
          "- 3.3 V inputs d_hv through dnlc_x1/x2/x4 and buf_lv/inv_lv into the core; ties of both supplies "
          "(tielo_lv/tiehi_lv into the core, tiehi_hv/tielo_hv on the pins t_hv); one tap; fill by filler_placement.",
          "- Integration: only flow/orfs/ (tide_step.mk, tide_step.tcl, pdn.tcl, hooks); blocks/tide_block holds the "
          "design specifics (config.mk, io.tcl, constraint.sdc, src/). No cell is placed by hand: "
          "global_placement and detailed_placement put our cells into the rows of our SITE that "
          "tide_step::make_rows creates; no setPlacementStatus anywhere.", "",
          "## Every cell kind of the library in the routed block", "",
          f"{len(counts)} of the {len(library)} cells of the library (tide_step.lef) are instances of the routed "
          "block (6_final.def, fill from filler_placement included)"
          + (": all of them." if not missing else f"; missing: {', '.join(missing)}."), "",
          "| cell | instances | cell | instances | cell | instances |", "|---|---|---|---|---|---|"]
    items = [(c, counts.get(c, 0)) for c in library]
    for i in range(0, len(items), 3):
        row = items[i:i + 3] + [("", "")] * (3 - len(items[i:i + 3]))
        L.append("| " + " | ".join(f"`{c}` | {n}" if c else " | " for c, n in row) + " |")
    L += ["", "## Results", "",
          "| item | value |", "|---|---|",
          f"| ORFS stages run | {', '.join(stages)} ({len(stages)}/{len(ORFS_STAGES)}); final GDS: "
          f"{'yes' if gds_ok else 'no'} |",
          f"| check_placement after detailed placement (FLW-0012) | "
          f"{facts['placement_violations'] if facts['placement_violations'] is not None else 'n/a'} violations |",
          f"| instances (all, incl. fill) | {f('finish__design__instance__count')} |",
          f"| instance area um^2 | {f('finish__design__instance__area', '{:.1f}')} |",
          f"| core / die area um^2 | {f('finish__design__core__area', '{:.1f}')} / "
          f"{f('finish__design__die__area', '{:.1f}')} |",
          f"| utilisation (core) | {f('finish__design__instance__utilization', '{:.3f}')} |",
          f"| worst setup / hold slack ns (clk 10 ns, typ, flow) | {f('finish__timing__setup__ws', '{:.3f}')} / "
          f"{f('finish__timing__hold__ws', '{:.3f}')} |",
          f"| router DRC violations (5_route_drc.rpt) | {drt_n if drt_n is not None else 'n/a'} |",
          f"| worst IR drop VDDL / VDDH / VSS V | "
          f"{f('finish__design_powergrid__drop__worst__net:VDDL__corner:default', '{:.2e}')} / "
          f"{f('finish__design_powergrid__drop__worst__net:VDDH__corner:default', '{:.2e}')} / "
          f"{f('finish__design_powergrid__drop__worst__net:VSS__corner:default', '{:.2e}')} |"]
    if so:
        dm = so.get("drc_markers")
        L += [f"| kit DRC markers (run_drc.py, extra rules, density) | "
              f"{'n/a' if dm is None else sum(dm.values())} |",
              f"| kit LVS (run_lvs.py --run_mode=deep) | {'**match** (Congratulations! Netlists match)' if so.get('lvs_match') else '**MISMATCH**'} |"]
        L += ["", "DRC markers by rule: " + (", ".join(f"{k}: {v}" for k, v in dm.items()) if dm else "none") + ".",
              "", "Density after the kit's filler (global, whole die):", "",
              "| layer | density % | limits |", "|---|---|---|"]
        L += [f"| {k} | {v[0]:.2f} | {v[1]} |" for k, v in so.get("density", {}).items()]
        L += ["", f"DRC: `{shown_cmd(so.get('drc_cmd', ''))}`", "", f"LVS: `{shown_cmd(so.get('lvs_cmd', ''))}`"]
    simj = so_dir.parent / "sim" / "sim.json"
    if simj.exists():
        sim = json.loads(simj.read_text())
        L += ["", f"Gate-level simulation (Icarus, routed netlist 6_final.v + kit sg13g2_stdcell Verilog + "
              f"our views/tide_step.v; specify delays not used): blocks/{top}/tb_{top}.v compares every output "
              f"every cycle with the core's RTL (src/tide_core.v) and the crossings modelled (iso clamp, "
              f"inverting drivers), random inputs, all four ALU operations, isolation on and off: **{sim['sim']}**."]
    staj = so_dir.parent / "sta" / "sta.json"
    if staj.exists():
        st = json.loads(staj.read_text())
        L += ["", "OpenSTA on the routed netlist with its SPEF (6_final.v/.sdc/.spef), the kit's sg13g2_stdcell "
              "Liberty and ours (views/tide_step_<corner>.lib, characterised by `tide-step views` from ngspice on "
              "the extracted cells); clock 10 ns, 2 ns input/output delays, 50 fF on the outputs "
              "(`python -m tide_step.flow.block sta`, logs in build/block/sta):", "",
              f"| corner (kit lib / ours) | worst setup slack ns | worst hold slack ns | {PROBE} delay on the worst path through it ns |",
              "|---|---|---|---|"]
        for c, r in st.items():
            L.append(f"| {c} ({KIT_LIBS[c]} / tide_step_{c}.lib) | {r['setup']} | {r['hold']} | "
                     f"{r.get('probe_delay')} ({r.get('probe_cell')}) |")
    L += ["", "## The known obstacles, and what flow/orfs does about them", "",
          "- Liberty: extra Liberty reaches this platform only through ADDITIONAL_TYP/SLOW/FAST_LIBS (tide_step.mk); "
          "all our cells are in DONT_USE_CELLS (a converter would look like a buffer to synthesis and the resizer).",
          "- Rows of a second SITE: initialize_floorplan lays rows of every SITE its masters use over the whole "
          "core; tide_step::clear_region (POST_FLOORPLAN) removes them and the kit rows of the region and its gap. "
          "tide_step::make_rows (POST_PDN, so that pdngen's followpins never land on them) creates the rows of "
          "tide_step_2r; detailed_placement then puts our cells in them, kit cells in kit rows.",
          "- PDN-0112 (Metal2 pins of a second supply): pdngen is never asked to connect to an instance pin; "
          "tide_step::pdn draws one Metal1 stripe on each rail of the region (-offset = centre line) that "
          "add_pdn_connect stacks to the TopMetal1 straps. Our rows are split around the stacks (TIDE_STEP_KEEPOUT "
          "from every site), so no cell's own Metal2 meets a stack; the VDDL stack lands on the VDDL Metal2 track. "
          "Two VDDL straps 0.60 apart (rows sharing their VDDL edge) would collide: only the lower one is drawn "
          "and a Metal2 bridge over its stack joins the two tracks.",
          "- PSM treats abutting pin shapes as unconnected: every rail and VDDL track of our region is a special "
          "wire over the whole region.",
          "- global_connect skips dont_touch instances: tide_step::protect connects our supply pins first, then "
          "marks our cells and their nets dont_touch (no kit buffer on a 3.3 V net, no buffer of ours removed by "
          "remove_buffers).",
          "- Density: the kit's global minimums (Activ 35 %, Metal1-5 35 %) are met by the kit's filler.py in a "
          "row-less margin around the core; filler.py needs an EdgeSeal frame: a temporary one is added around "
          "the die and removed again.", ""]
    if facts["tide_step"]:
        L += ["What the flow's logs say about our rows:", ""] + [f"- `{l}`" for l in facts["tide_step"]] + [""]
    L += ["## Findings (evidence)", ""]
    if blocked:
        L += ["Signal pins with no Via1 landing (the router stops with DRT-0073 on such a pin; checked on the "
              "LEF):", ""]
        L += [f"- `{c}`: {', '.join(p)}" for c, p in sorted(blocked.items())]
    else:
        L += ["Every signal pin of our cells offers a Via1 landing (checked on the LEF: a Via1 with the kit's "
              "enclosures inside the pin, its Metal2 landing 0.21 from all other Metal2 of the cell)."]
    bad = {n: v for n, v in cells.items() if v.get("synth") != "ok" or v.get("lvs") != "match"}
    if bad:
        L += ["", "Cells not usable from this build (kit LVS per cell in build/block/lib/cell_lvs):", ""]
        L += [f"- `{n}`: " + (f"synthesis failed: {v['synth']}" if v.get("synth") != "ok" else "LVS mismatch")
              for n, v in sorted(bad.items())]
    L += ["", "## Picture", "", f"![{top}](block.png)", ""]
    text = "\n".join(L) + "\n"
    out.write_text(text)
    print(f"block: report {shown(out)}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.flow.block")
    sp = ap.add_subparsers(dest="cmd", required=True)
    a1 = sp.add_parser("lib")
    a1.add_argument("--cells", type=Path, default=Path("build/block/lib/cells"))
    a1.add_argument("--out", type=Path, default=Path("build/block/lib"))
    a0 = sp.add_parser("cells")
    a0.add_argument("--out", type=Path, default=Path("build/block/lib"))
    a0.add_argument("-j", type=int, default=4)
    a2 = sp.add_parser("signoff")
    a2.add_argument("--results", type=Path, required=True)
    a2.add_argument("--lib", type=Path, default=Path("build/block/lib"))
    a2.add_argument("--out", type=Path, default=Path("build/block/signoff"))
    a2.add_argument("--top", default="tide_block")
    a2.add_argument("-j", type=int, default=4)
    a2.add_argument("--python-exe", default="/opt/eda/bin/python3")
    a4 = sp.add_parser("sim")
    a4.add_argument("--results", type=Path, required=True)
    a4.add_argument("--block", type=Path, default=Path("blocks/tide_block"))
    a4.add_argument("--lib", type=Path, default=Path("build/block/lib"))
    a4.add_argument("--out", type=Path, default=Path("build/block/sim"))
    a5 = sp.add_parser("sta")
    a5.add_argument("--results", type=Path, required=True)
    a5.add_argument("--lib", type=Path, default=Path("build/block/lib"))
    a5.add_argument("--out", type=Path, default=Path("build/block/sta"))
    a3 = sp.add_parser("report")
    a3.add_argument("--orfs", type=Path, required=True, help="ORFS WORK_HOME")
    a3.add_argument("--signoff", type=Path, default=Path("build/block/signoff"))
    a3.add_argument("--lib", type=Path, default=Path("build/block/lib"))
    a3.add_argument("--block", type=Path, default=Path("blocks/tide_block"))
    a3.add_argument("-o", type=Path, default=Path("reports/block.md"))
    a3.add_argument("--note", default="", help="a paragraph for the top of the report (e.g. a reduced run)")
    a = ap.parse_args(argv)
    if a.cmd == "lib":
        build_lib(a.cells, a.out)
    elif a.cmd == "signoff":
        r = signoff(a.results, a.lib, a.out, a.top, a.j, a.python_exe)
        return 0 if r["lvs_match"] and r["drc_markers"] == {} else 1
    elif a.cmd == "report":
        write_report(a.orfs, a.signoff, a.lib, a.block, a.o, note=a.note)
    elif a.cmd == "sim":
        r = simulate(a.results, a.block, a.lib, a.out)
        return 0 if r["sim"].startswith("PASS") else 1
    elif a.cmd == "sta":
        r = sta(a.results, a.lib, a.out)
        return 0 if all(v["ok"] and v["setup"] is not None for v in r.values()) else 1
    elif a.cmd == "cells":
        build_cells(Path("cells"), a.out, a.j)
    return 0


if __name__ == "__main__":
    sys.exit(main())
