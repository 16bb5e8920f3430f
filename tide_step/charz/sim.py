"""ngspice with the kit's models: netlists for simulation and small measured benches."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from tide_step.errors import UserError
from tide_step.netlist import Subckt

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {  # name: (MOS corner section, temperature C, VDDL, VDDH)
    "typ": ("mos_tt", 25, 1.2, 3.3),
    "slow": ("mos_ss", 125, 1.08, 3.0),
    "fast": ("mos_ff", -40, 1.32, 3.6),
}
# The VDDL sweep of the level-up converters' Liberty: typ process and temperature, VDDH 3.3 V, VDDL
# from 0.9 to 1.32 V. Kept apart from CORNERS (the corners every bench and report runs).
VDDL_SWEEP = (0.9, 1.0, 1.08, 1.2, 1.32)
SWEEP_CORNERS = {f"typ_vddl{v:.2f}".replace(".", "p"): ("mos_tt", 25, v, 3.3) for v in VDDL_SWEEP}


def corner(name: str) -> tuple:
    """(MOS corner section, temperature C, VDDL, VDDH) of a corner or a VDDL-sweep corner."""
    if name in CORNERS:
        return CORNERS[name]
    if name in SWEEP_CORNERS:
        return SWEEP_CORNERS[name]
    raise UserError(f"unknown corner {name}; known: {', '.join([*CORNERS, *SWEEP_CORNERS])}")


# The one extraction convention. The kit's MOS models default to pre_layout=1, which adds an estimate of
# overlap and fringe capacitance meant for schematics; a Magic extraction (ngspice(), every cap) already holds the
# layout's capacitances, so every extracted netlist simulated anywhere (benches, truth tables, Monte Carlo,
# Liberty, the quality report) gets pre_layout=0. Schematics keep the kit default.
PRE_LAYOUT_EXTRACTED = 0
CONVENTION = ("extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; "
              "schematics with the kit default pre_layout=1")
_MOS_CARD = re.compile(r"(?i)^X\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b")


def extracted_netlist(spice_text: str, pre_layout: int = PRE_LAYOUT_EXTRACTED) -> str:
    """An extracted netlist ready for simulation: every kit MOS card (X ... sg13_{lv,hv}_{n,p}mos) gets
    pre_layout (default PRE_LAYOUT_EXTRACTED) unless it already names one. The capacitors are put in a
    run-independent order first (check.canonical_spice), so one layout always simulates to the same numbers."""
    from tide_step.signoff.check import canonical_spice
    lines = []
    for ln in canonical_spice(spice_text).splitlines():
        if _MOS_CARD.match(ln) and "pre_layout" not in ln.lower():
            ln += f" pre_layout={pre_layout}"
        lines.append(ln)
    return "\n".join(lines) + "\n"


def extract(gds: Path, cell: str, out_dir: Path) -> str:
    """Magic extraction for simulation (check.magic_extract, mode sim) under the project's convention."""
    from tide_step.signoff import check
    return extracted_netlist(check.magic_extract(gds, cell, out_dir, mode="sim").read_text())


def spice_subckt(sub: Subckt) -> str:
    """The kit's models are subcircuits: M cards become X cards with the same W, L, ng, m."""
    lines = [f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.4g}u l={d.l:.4g}u ng={d.ng} m={d.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def model_lines(corner_name: str) -> str:
    sec, temp, _, _ = corner(corner_name)
    return f".lib cornerMOSlv.lib {sec}\n.lib cornerMOShv.lib {sec}\n.temp {temp}\n"


def _session(deck: str, keep: Path | None, timeout: int) -> tuple[int, str]:
    """One ngspice batch session in a folder with the kit's .spiceinit; returns (exit code, whole output)."""
    if shutil.which("ngspice") is None:
        raise UserError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory(prefix="tide_ng_") as d:
        wd = Path(keep) if keep else Path(d)
        wd.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", wd / ".spiceinit")
        (wd / "bench.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=wd, capture_output=True, text=True, env=env,
                           timeout=timeout)
        return p.returncode, p.stdout + p.stderr


def _fail(code: int, text: str) -> RuntimeError:
    tail = "\n".join(text.splitlines()[-15:])
    return RuntimeError(f"ngspice failed (exit {code}):\n{tail}")


def run(deck: str, keep: Path | None = None, timeout: int = 600) -> dict[str, float]:
    """Run one ngspice batch session; return every `name = value` the deck printed (meas/print)."""
    code, text = _session(deck, keep, timeout)
    if code != 0 or "error" in text.lower() and "no error" not in text.lower() and not _values(text):
        raise _fail(code, text)
    return _values(text)


def _values(text: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def inverter_bench(cell_spice: str, inst: str, vdd: float, corner: str, load_f: float | None,
                   a: str = "a", y: str = "y", slew: float = 50e-12) -> dict[str, float]:
    """One inverting/non-inverting cell driven by a ramp on `a`: effective input capacitance (charge drawn
    from the source on the rising edge / vdd), then 50 % delays and output slews into load_f."""
    half = vdd / 2
    deck = f"""* tide-step inverter bench
{model_lines(corner)}
{cell_spice}
Vdd vdd 0 {vdd}
Va {a} 0 pwl(0 0 1n 0 {1e-9 + slew:.4g} {vdd} 3n {vdd} {3e-9 + slew:.4g} 0)
{inst}
{'Cl ' + y + ' 0 ' + repr(load_f) if load_f else ''}
.tran 1p 5n
.control
run
meas tran qin integ i(Va) from=0.9n to=2.9n
meas tran tpd_rise trig v({a}) val={half} rise=1 targ v({y}) val={half} cross=1
meas tran tpd_fall trig v({a}) val={half} fall=1 targ v({y}) val={half} cross=2
let cin = abs(qin) / {vdd}
print cin
.endc
.end
"""
    return run(deck)


def instance(spice_text: str, cell: str, nets: dict[str, str], name: str = "X1") -> str:
    """An X line for `cell` in spice_text, its ports connected by name (extracted port order is arbitrary);
    pins absent from nets are left on nodes of their own name."""
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice_text)
    if not m:
        raise UserError(f"subckt {cell} not found in the netlist")
    ports = m.group(1).split()
    return f"{name} {' '.join(nets.get(p, nets.get(p.upper(), p.lower())) for p in ports)} {cell}"


def subckt_text(path: Path, cell: str) -> str:
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", Path(path).read_text())
    if not m:
        raise UserError(f"{path}: subckt {cell} not found")
    return m.group(0) + "\n"


def run_text(deck: str, keep: Path | None = None, timeout: int = 600) -> str:
    """Run one ngspice batch session and return its whole output (for decks that `echo` their own lines,
    e.g. one line per point of a .control loop). Raises when ngspice exits non-zero."""
    code, text = _session(deck, keep, timeout)
    if code != 0:
        raise _fail(code, text)
    return text
