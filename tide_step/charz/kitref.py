"""The kit's level shifters as extracted measurement references.

sg13g2_LevelUp (and sg13g2_LevelDown) are cut out of libs.ref/sg13g2_io/gds/sg13g2_io.gds with klayout.db
(flattened, only that cell saved) into build/kit/, Magic-extracted with the project's recipe
(check.magic_extract, mode sim) and returned as SPICE under the project's extraction convention
(sim.extracted_netlist, pre_layout=0), with the kit's port names mapped to ours.

They are measurement references only: the cut GDS and the netlists live under build/ (never committed), are
never copied into cells/ or views/, renamed or shipped.

Known differences from the kit's CDL (SG13G2 kit notes, "The kit's level shifters as measurement
references"): LevelUp's substrate-tie resistor ptap1 and its diffusion strips on the input are not
extracted as devices by Magic (the substrate is VSS); LevelDown's secondary protection comes out as an rppd
resistor and antenna diodes.

    python -m tide_step.charz.kitref [--cell sg13g2_LevelUp] [--build build]     # cut, extract, print the netlist
"""
from __future__ import annotations

import argparse
import fcntl
import os
import re
import sys
import threading
from pathlib import Path

from tide_step.charz import sim
from tide_step.errors import UserError
from tide_step.signoff import check

LEVELUP, LEVELDOWN = "sg13g2_LevelUp", "sg13g2_LevelDown"
# kit port -> our port name
PORTS = {
    LEVELUP: {"i": "A", "o": "Y", "vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS"},
    LEVELDOWN: {"pad": "A", "core": "Y", "vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS", "iovss": "VSS"},
}
# Activ, GatPoly, Cont, Metal1, Via1, Metal2: the drawn device and wiring layers (wells and implants excluded);
# for LevelUp 3.51 x 18.80 um = 66.0 um^2, the area the layout-quality targets compare against.
DRAWN = [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)]


def io_gds() -> Path:
    return check.kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def cut(cell: str, out_dir: Path) -> Path:
    """out_dir/<cell>.gds: the kit cell flattened, nothing else in the file."""
    import klayout.db as db
    if cell not in PORTS:
        raise UserError(f"kitref: unknown kit cell {cell} (known: {', '.join(PORTS)})")
    src = db.Layout()
    src.read(str(io_gds()))
    c0 = src.cell(cell)
    if c0 is None:
        raise UserError(f"{io_gds()}: no cell {cell}")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(c0)
    top.flatten(True)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    tmp = out_dir / f".{cell}.{os.getpid()}.{threading.get_ident()}.gds"
    ly.write(str(tmp))
    os.replace(tmp, gds)   # whole or not at all: another process of the main job may be reading it
    return gds


def drawn_bbox(gds: Path, cell: str) -> tuple[float, float]:
    """(width, height) in um of the drawn device/wiring layers Activ..Metal2 (LevelUp has no prBoundary)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    bb = db.Box()
    for ld in DRAWN:
        li = ly.find_layer(*ld)
        if li is not None:
            bb += c.bbox_per_layer(li)
    return bb.width() * ly.dbu, bb.height() * ly.dbu


def map_ports(spice: str, cell: str, ports: dict[str, str]) -> str:
    """Rename the kit's port nets to ours in the subckt line and every card (whole tokens, not parameters)."""
    def sub(line: str) -> str:
        return " ".join(ports.get(t, t) if "=" not in t else t for t in line.split())
    out = []
    inside = False
    for ln in spice.splitlines():
        if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", ln):
            inside = True
            head = ln.split()
            ln = " ".join(head[:2] + [ports.get(p, p) for p in head[2:]])
        elif inside and ln.lower().startswith(".ends"):
            inside = False
        elif inside and ln and ln[0] not in "*":
            ln = sub(ln)
        out.append(ln)
    text = "\n".join(out) + "\n"
    head = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text).group(1).split()
    if len(set(head)) != len(head):  # two kit ports on one of ours (LevelDown's vss/iovss): keep it honest
        raise UserError(f"kitref: port map of {cell} merges ports {head}")
    return text


_LOCK = threading.Lock()
_DONE: dict[tuple[str, str], str] = {}


def extracted(cell: str = LEVELUP, build: Path = Path("build")) -> str:
    """Cut, Magic-extract (build/kit/extract_<cell>) and return the SPICE of `cell` with our port names
    (A Y VDDL VDDH VSS), kit MOS on pre_layout=0 (sim.CONVENTION). Done once per process and build folder
    (threads of one run share it)."""
    kit = Path(build).resolve() / "kit"
    with _LOCK:
        key = (cell, str(kit))
        if key not in _DONE:
            kit.mkdir(parents=True, exist_ok=True)
            with open(kit / f".{cell}.lock", "w") as lk:   # the studies of `make -j` share build/kit
                fcntl.flock(lk, fcntl.LOCK_EX)
                try:
                    gds = cut(cell, kit)
                    text = sim.extract(gds, cell, kit / f"extract_{cell}")
                finally:
                    fcntl.flock(lk, fcntl.LOCK_UN)
            _DONE[key] = map_ports(text, cell, PORTS[cell])
        return _DONE[key]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.charz.kitref", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default=LEVELUP, choices=sorted(PORTS))
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args(argv)
    print(extracted(a.cell, a.build), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
