"""CMLC sizing sweeps: schematic ngspice with the kit's models through tide_step.charz.benches.bench
(the release-1 bench and conversion criterion), X1 load 4 x Cin(inv_hv_x1).

    .venv/bin/python benches/cmlc/sweep.py NAME[,NAME...] [-j 8]     # NAME from SWEEPS below, or `all`

Per variant: typ tPLH/tPHL, static I(VDDH)/I(VDDL) in both states (bench: last 2 ns of a 20 ns state), slow
tPLH/tPHL, lowest VDDL that converts (typ and slow, no mismatch, 10 mV bisection). Results are appended
to benches/cmlc/results.json and printed as a markdown table."""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tide_step.charz import benches  # noqa: E402
from tide_step.circuits import upconv  # noqa: E402

OUT = Path(__file__).with_name("results.json")

SWEEPS: dict[str, list[tuple[str, dict]]] = {
    "start": [("first guess", {})],
    "input": [(f"MN1/MN4 {w}", dict(wn1=w)) for w in (0.5, 0.74, 1.0, 1.2)],
    "mirror": [(f"MP1 {a} MP2 {b}", dict(wp1=a, wp2=b)) for a, b in
               ((0.3, 0.3), (0.3, 0.6), (0.3, 0.9), (0.3, 1.2), (0.6, 1.2), (0.3, 2.0))],
    "pulldown": [(f"MN2 {w}", dict(wn2=w)) for w in (0.5, 0.74, 1.0, 1.2)],
    "aux": [(f"MN6/MN7 {w} MP6 {a} MP7 {b}", dict(wa=w, wp6=a, wp7=b)) for w, a, b in
            ((0.5, 0.3, 0.6), (1.0, 0.3, 0.6), (1.2, 0.3, 1.2), (1.0, 0.3, 0.3), (1.0, 0.3, 1.2), (1.2, 0.3, 2.0))],
    "keeper": [(f"MP4 {w}/{l}", dict(wp4=w, lp4=l)) for w, l in
               ((0.3, 0.4), (0.3, 0.8), (0.3, 1.5), (0.6, 0.4), (1.0, 0.4))],
    "qc": [(f"MP5 {a} MN5 {b}", dict(wp5=a, wn5=b)) for a, b in ((0.3, 0.3), (0.3, 0.5), (0.3, 1.0), (0.6, 0.5))],
    "output": [(f"output inverter N {n} P {q}", dict(out=[(n, q)])) for n, q in
               ((0.74, 1.5), (1.0, 2.0), (1.2, 2.0), (1.48, 3.0))],
    "noaux": [("no auxiliary circuit", dict(aux=0)), ("with auxiliary circuit", {})],
}


def measure(label: str, p: dict, drive: int = 1, iso: bool = False, vmin: bool = True) -> dict:
    name = f"cmlc{'_iso' if iso else ''}_x{drive}"
    p = dict(p)
    out = p.pop("out", None)
    sp = benches.spice_of_cdl_text(upconv.cdl("cmlc", drive, iso, p=p, out=[tuple(s) for s in out] if out else None,
                                     name=name), name)
    load = 4 * drive * benches.CIN_HV_X1
    row = {"label": label, "p": p, "drive": drive, "iso": iso}
    for c in ("typ", "slow"):
        r = benches.bench(sp, name, c, load, iso=iso)
        row[c] = {k: r.get(k) for k in ("converts", "tplh", "tphl", "ih_hi", "ih_lo", "il_hi", "il_lo", "eh_r", "eh_f",
                                        "el_r", "el_f", "cin")}
        if vmin:
            row[c]["vmin"] = benches.lowest_vddl(sp, name, load, iso=iso, corner=c)
    return row


def _ps(x):
    return "fail" if x is None or x != x else f"{x * 1e12:.0f}"


def _na(x):
    return "-" if x is None or x != x else f"{x * 1e9:.3g}"


def table(rows: list[dict]) -> str:
    L = ["| variant | typ conv | typ tPLH/tPHL ps | typ I(VDDH) A=1/A=0 nA | typ I(VDDL) A=1/A=0 nA | typ VDDL min V "
         "| slow conv | slow tPLH/tPHL ps | slow VDDL min V |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        t, s = r["typ"], r["slow"]
        vm = lambda x: "none" if x.get("vmin") is None else f"{x['vmin']:.2f}"  # noqa: E731
        L.append(f"| {r['label']} | {'yes' if t['converts'] else 'NO'} | {_ps(t['tplh'])}/{_ps(t['tphl'])} | "
                 f"{_na(t['ih_hi'])}/{_na(t['ih_lo'])} | {_na(t['il_hi'])}/{_na(t['il_lo'])} | {vm(t)} | "
                 f"{'yes' if s['converts'] else 'NO'} | {_ps(s['tplh'])}/{_ps(s['tphl'])} | {vm(s)} |")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("sweeps")
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--base", default="{}", help="JSON dict of sizes applied under every variant")
    a = ap.parse_args(argv)
    base = json.loads(a.base)
    names = list(SWEEPS) if a.sweeps == "all" else a.sweeps.split(",")
    data = json.loads(OUT.read_text()) if OUT.exists() else {}
    for n in names:
        vs = SWEEPS[n]
        with ThreadPoolExecutor(a.j) as ex:
            rows = list(ex.map(lambda v: measure(v[0], dict(base, **v[1])), vs))
        data[n] = {"base": base, "rows": rows}
        print(f"### {n}" + (f" (base {base})" if base else "") + "\n\n" + table(rows) + "\n", flush=True)
    OUT.write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
