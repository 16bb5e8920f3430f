"""Low-VDDL exploration of CMLC sizings, extracted (our layout, Magic, pre_layout=0 as
tide_step.charz.sim.extracted_netlist), on the project's benches:

    python benches/cmlc/vddl.py '{"wn2": 2.4}' ... [--samples 200] [--corners typ,slow] [--iso] [--drive N]
                                [--vddl 0.80 | typ=0.78,slow=0.83] [--no-search] [-j 3]

Per variant: synth (tide_step.layout.synth, template two_rail) -> Magic extraction -> sim.extracted_netlist;
nominal typ bench (tide_step.charz.benches.bench, load 4 x drive x Cin(inv_hv_x1)): tPLH/tPHL, I(VDDH)/I(VDDL);
then the Monte Carlo of tide_step.charz.mc (mismatch, same seed 1 and criterion as `tide-step mc --vddl-search`):
either the lowest VDDL with >= 99 % converting (bisection to 10 mV from nominal) or, with --vddl, the
fraction converting and the failure reasons at that VDDL. Work files under build/cmlc_vddl (not committed)."""
from __future__ import annotations

import argparse
import collections
import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tide_step import supply  # noqa: E402
from tide_step.charz import benches, mc, sim  # noqa: E402
from tide_step.circuits import upconv  # noqa: E402
from tide_step.errors import UserError  # noqa: E402
from tide_step.layout import synth  # noqa: E402
from tide_step.netlist import parse_cdl  # noqa: E402
from tide_step.signoff import check  # noqa: E402

WORK = ROOT / "build" / "cmlc_vddl"


def layout(p: dict, drive: int, iso: bool):
    name = f"cmlc{'_iso' if iso else ''}_x{drive}"
    q = dict(p)
    out = q.pop("out", None)
    text = upconv.cdl("cmlc", drive, iso, p=q, out=[tuple(s) for s in out] if out else None, name=name)
    d = WORK / hashlib.sha1(text.encode()).hexdigest()[:10]
    d.mkdir(parents=True, exist_ok=True)
    cir = d / f"{name}.cir"
    cir.write_text(text)
    sub = parse_cdl(cir)[name]
    gds = d / f"{name}.gds"
    area = None
    if not gds.exists():
        r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
        c = synth.synth_cell(sub, r, t, geo, d, png=False)
        (d / "area").write_text(f"{c.width * t.height / 1e6:.2f}")
    area = (d / "area").read_text() if (d / "area").exists() else "?"
    sp = d / "ext" / f"{name}.spice"
    if not sp.exists():
        sp = check.magic_extract(gds, name, d / "ext", mode="sim")
    return sim.extracted_netlist(sp.read_text()), sub, name, area, d


def one(p: dict, a) -> str:
    try:
        text, sub, name, area, d = layout(p, a.drive, a.iso)
    except Exception as e:  # noqa: BLE001
        return f"{json.dumps(p)}: synth failed: {str(e).strip().splitlines()[-1][:300]}"
    cell = mc.cell_info(sub)
    load = 4 * a.drive * benches.CIN_HV_X1
    r = benches.bench(text, name, "typ", load, iso=a.iso)
    s = (f"{json.dumps(p)} [{d.name}, {area} um2]: typ tPLH/tPHL {r.get('tplh', 0) * 1e12:.0f}/"
         f"{r.get('tphl', 0) * 1e12:.0f} ps, I(VDDH) A=1/A=0 {r['ih_hi'] * 1e9:.3g}/{r['ih_lo'] * 1e9:.3g} nA, "
         f"I(VDDL) {r['il_hi'] * 1e9:.3g}/{r['il_lo'] * 1e9:.3g} nA")
    for corner in filter(None, a.corners.split(",")):
        vh = sim.CORNERS[corner][3]
        if a.vddl:
            v = a.vddl[corner]
            pt = mc.run_point(mc.Point(name, corner, v, vh, a.samples, a.seed, "extracted"), text, cell, load)
            why = collections.Counter(r["reason"].split(";")[0].split(" only")[0].split(" low")[0]
                                      for r in pt.rows if not r["converts"])
            s += f"; {corner} @{v}: {sum(pt.converted)}/{a.samples} {dict(why)}"
        else:
            v, _ = mc.vddl_search(text, cell, corner, a.samples, a.seed, 0.99, "extracted", load, False)
            s += f"; {corner} VDDL min {v}"
    return s


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("variants", nargs="+")
    ap.add_argument("--iso", action="store_true")
    ap.add_argument("--drive", type=int, default=1)
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--vddl", help="0.80 or typ=0.78,slow=0.83: a fixed VDDL per corner instead of the search")
    ap.add_argument("-j", type=int, default=3)
    a = ap.parse_args(argv)
    from tide_step.cli import guard
    return guard(lambda: _run(a))


def fixed_vddl(text: str, corners: list[str]) -> dict[str, float]:
    """--vddl '0.80' or 'typ=0.78,slow=0.83' -> corner: VDDL, each checked by tide_step.supply before any run."""
    if "=" in text:
        pairs = [kv.split("=", 1) for kv in text.split(",")]
        if any(len(p) != 2 for p in pairs):
            raise UserError(f"--vddl {text!r}: give one value or corner=value pairs (typ=0.78,slow=0.83)")
        given = {c.strip(): supply.volts("--vddl", v) for c, v in pairs}
    else:
        given = {c: supply.volts("--vddl", text) for c in corners}
    for c in corners:
        if c not in sim.CORNERS:
            raise UserError(f"unknown corner {c!r} (known: {', '.join(sim.CORNERS)})")
        if c not in given:
            raise UserError(f"--vddl {text!r} gives no value for the corner {c}")
        supply.check(given[c], sim.CORNERS[c][3], "up", {"VDDL": "--vddl"}, where=f" at {c}")
    return given


def _run(a) -> int:
    corners = [c for c in a.corners.split(",") if c]
    if a.vddl:
        a.vddl = fixed_vddl(a.vddl, corners)
    with ThreadPoolExecutor(a.j) as ex:
        for line in ex.map(lambda v: one(json.loads(v), a), a.variants):
            print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
