"""Extracted-layout bench of CMLC variants: CDL -> `tide-step synth` -> Magic extraction (all caps)
-> tide_step.charz.benches.bench with the device models at pre_layout=0 (the extraction holds the layout caps).

    .venv/bin/python benches/cmlc/extracted.py '{"wn2": 1.0}' ['{...}' ...] [--iso] [--drive N] [--vmin]

One line per variant: typ tPLH/tPHL, I(VDDH)/I(VDDL) in both states, energies; with --vmin also the lowest
VDDL (typ and slow, no mismatch). Work files under build/cmlc_bench (not committed)."""
from __future__ import annotations

import argparse
import hashlib
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tide_step.charz import benches  # noqa: E402
from tide_step.circuits import upconv  # noqa: E402
from tide_step.signoff import check  # noqa: E402
from tide_step.views import liberty  # noqa: E402

WORK = ROOT / "build" / "cmlc_bench"


def extracted(p: dict, drive: int = 1, iso: bool = False) -> tuple[str, str]:
    name = f"cmlc{'_iso' if iso else ''}_x{drive}"
    q = dict(p)
    out = q.pop("out", None)
    text = upconv.cdl("cmlc", drive, iso, p=q, out=[tuple(s) for s in out] if out else None, name=name)
    d = WORK / hashlib.sha1(text.encode()).hexdigest()[:10]
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.cir").write_text(text)
    gds = d / f"{name}.gds"
    if not gds.exists():
        r = subprocess.run([str(ROOT / ".venv/bin/tide-step"), "synth", str(d / f"{name}.cir"), "--rules",
                            str(ROOT / "rules/sg13g2.yaml"), "--template", str(ROOT / "tmpl/two_rail.yaml"), "-o",
                            str(d), "--no-png"], capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError(r.stdout + r.stderr)
    sp = check.magic_extract(gds, name, d / "ext", mode="sim").read_text()
    return liberty.prepare_netlist(sp, 0), name


def one(p: dict, drive: int, iso: bool, vmin: bool) -> str:
    try:
        sp, name = extracted(p, drive, iso)
    except RuntimeError as e:
        return f"{json.dumps(p)}: synth failed: {str(e).strip().splitlines()[-1]}"
    load = 4 * drive * benches.CIN_HV_X1
    r = benches.bench(sp, name, "typ", load, iso=iso)
    s = (f"{json.dumps(p)}: typ {'converts' if r['converts'] else 'NO'} tPLH/tPHL {r.get('tplh', 0) * 1e12:.0f}/"
         f"{r.get('tphl', 0) * 1e12:.0f} ps, I(VDDH) A=1/A=0 {r['ih_hi'] * 1e9:.3g}/{r['ih_lo'] * 1e9:.3g} nA, "
         f"I(VDDL) {r['il_hi'] * 1e9:.3g}/{r['il_lo'] * 1e9:.3g} nA, E(VDDH) r/f {r['eh_r'] * 1e15:.0f}/"
         f"{r['eh_f'] * 1e15:.0f} fJ, E(VDDL) r/f {r['el_r'] * 1e15:.0f}/{r['el_f'] * 1e15:.0f} fJ, "
         f"Cin {r['cin'] * 1e15:.2f} fF")
    if vmin:
        s += ", VDDL min typ/slow " + "/".join(
            str(benches.lowest_vddl(sp, name, load, iso=iso, corner=c)) for c in ("typ", "slow"))
    return s


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("variants", nargs="+")
    ap.add_argument("--iso", action="store_true")
    ap.add_argument("--drive", type=int, default=1)
    ap.add_argument("--vmin", action="store_true")
    ap.add_argument("-j", type=int, default=8)
    a = ap.parse_args(argv)
    with ThreadPoolExecutor(a.j) as ex:
        for line in ex.map(lambda v: one(json.loads(v), a.drive, a.iso, a.vmin), a.variants):
            print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
