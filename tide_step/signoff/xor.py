"""Kit-copy check: a cell's diffusion, poly and first metal compared with every cell of the kit's own libraries.

The specification requires that a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit
cell. Compared layers: Activ (1/0), GatPoly (5/0), Metal1 (8/0), each merged and flattened. Kit cells: every
cell of the kit's standard-cell library (libs.ref/sg13g2_stdcell/gds) and the level shifters and logic cells of
its IO library (libs.ref/sg13g2_io/gds), each flattened. Both sides are normalised to the lower-left corner of
the bounding box of the three layers; the cell is then taken under each of the 8 orientations (R0, R90, R180,
R270 and the mirrors MX, MY and the two diagonal ones) and normalised again.

A cell is *equal to a kit cell* when, for some orientation, the XOR of all three layers with that kit cell is
empty. Equal cells have the same bounding box (up to a 90 degree turn) and the same number of merged polygons
and the same area on each layer, whatever the orientation: only the kit cells that agree on all of that are
XORed for the verdict. The closest kit cell (smallest summed XOR area over the three layers, any orientation)
is reported for information. Its XOR areas come from area(A ^ B) = area(A) + area(B) - 2 area(A & B) of merged
regions, the overlap summed over the rectangles the (Manhattan) layers decompose into, against all kit cells at
once; a cell or kit cell with an off-axis edge is intersected with a KLayout boolean instead.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import numpy as np

from tide_step.errors import UserError

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
# The IO library's level shifters (the references of this project; ThickGateOx like our hv halves) and its
# small logic cells (12.6 um tall, close to our row); its pads, clamps and fillers are no candidates for a cell.
IO_CELLS = ("sg13g2_LevelUp", "sg13g2_LevelDown", "sg13g2_LevelUpInv", "sg13g2_GateLevelUpInv",
            "sg13g2_io_inv_x1", "sg13g2_io_nand2_x1", "sg13g2_io_nor2_x1", "sg13g2_io_tie")
ORIENTATIONS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
                "MX": db.Trans.M0, "MY": db.Trans.M90, "MXR90": db.Trans.M45, "MYR90": db.Trans.M135}
TURNED = {"R90", "R270", "MXR90", "MYR90"}   # the orientations that swap width and height


@dataclass(frozen=True)
class Shapes:
    """The three layers of one cell, merged, normalised to their common bounding box's lower-left corner."""
    name: str
    layers: tuple[db.Region, ...]
    w: int
    h: int
    counts: tuple[int, ...]
    areas: tuple[int, ...]

    def oriented(self, orient: str) -> tuple[db.Region, ...]:
        t = ORIENTATIONS[orient]
        regs = [r.transformed(t) for r in self.layers]
        bb = db.Box()
        for r in regs:
            bb += r.bbox()
        back = db.Trans(-bb.left, -bb.bottom) if not bb.empty() else db.Trans()
        return tuple(r.transformed(back) for r in regs)


@dataclass
class Verdict:
    cell: str
    equal: list[tuple[str, str]]    # (kit cell, orientation) with an empty XOR on all three layers
    closest: str                    # kit cell with the smallest XOR area (information only)
    closest_orient: str
    closest_um2: float
    compared: int                   # kit cells compared
    xors: int                       # XORs of the verdict (three layers each) after the prefilter

    @property
    def text(self) -> str:
        if self.equal:
            return "EQUAL to " + ", ".join(f"{k} ({o})" for k, o in self.equal)
        return f"distinct (closest {self.closest} {self.closest_orient}, XOR {self.closest_um2:.2f} um^2)"


def shapes_of(ly: db.Layout, cell: db.Cell, name: str | None = None) -> Shapes:
    """Activ, GatPoly and Metal1 of `cell` and everything under it, merged and normalised."""
    regs = []
    for lay in LAYERS.values():
        li = ly.find_layer(*lay)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if ly.dbu != 0.001:
            r = r.transformed(db.ICplxTrans(ly.dbu / 0.001))
        regs.append(r.merged())
    bb = db.Box()
    for r in regs:
        bb += r.bbox()
    back = db.Trans(-bb.left, -bb.bottom) if not bb.empty() else db.Trans()
    regs = [r.transformed(back) for r in regs]
    return Shapes(name or cell.name, tuple(regs), bb.width() if not bb.empty() else 0,
                  bb.height() if not bb.empty() else 0, tuple(r.count() for r in regs), tuple(r.area() for r in regs))


def _read(gds: Path) -> db.Layout:
    if not Path(gds).is_file():
        raise UserError(f"{gds}: no such GDS file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise UserError(f"{gds}: not a readable GDS: {str(e).splitlines()[0]}") from None
    return ly


def cell_shapes(gds: Path, cell: str | None = None) -> Shapes:
    """The compared layers of one cell of a GDS (its only top cell unless named)."""
    ly = _read(gds)
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise UserError(f"{gds}: {len(tops)} top cells; name the cell to compare")
        c = tops[0]
    else:
        c = ly.cell(cell)
        if c is None:
            raise UserError(f"{gds}: no cell {cell}")
    return shapes_of(ly, c)


@lru_cache(maxsize=4)
def kit_cells(kit: Path | None = None) -> tuple[Shapes, ...]:
    """Every standard cell and the IO cells of IO_CELLS, flattened (read once per process)."""
    from tide_step.signoff.check import kit_root
    kit = Path(kit) if kit else kit_root()
    out = []
    std = _read(kit / STDCELL_GDS)
    out += [shapes_of(std, c) for c in std.each_cell() if c.name.startswith("sg13g2_")]
    io = _read(kit / IO_GDS)
    for n in IO_CELLS:
        c = io.cell(n)
        if c is None:
            raise UserError(f"{kit / IO_GDS}: the kit's IO library has no cell {n}")
        out.append(shapes_of(io, c))
    if len(out) <= len(IO_CELLS):
        raise UserError(f"{kit / STDCELL_GDS}: no sg13g2_* cell in the kit's standard-cell library")
    return tuple(sorted(out, key=lambda s: s.name))


def rects(reg: db.Region) -> np.ndarray | None:
    """The merged region as disjoint rectangles (n x 4: left, bottom, right, top), None when a piece is not
    a rectangle (an off-axis edge)."""
    out = []
    for p in reg.each():
        for q in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not q.is_box():
                return None
            b = q.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return np.array(out, dtype=np.int64).reshape(-1, 4)


@dataclass(frozen=True)
class KitSet:
    cells: tuple[Shapes, ...]
    rects: tuple[tuple[np.ndarray, np.ndarray], ...]   # per layer: every Manhattan kit cell's rectangles, cell index
    boolean: tuple[int, ...]                            # kit cells with an off-axis edge (intersected by booleans)


@lru_cache(maxsize=4)
def kit_set(kit: Path | None = None) -> KitSet:
    cells = kit_cells(kit)
    per = [[rects(r) for r in k.layers] for k in cells]
    boolean = tuple(i for i, rs in enumerate(per) if any(r is None for r in rs))
    layers = []
    for j in range(len(LAYERS)):
        rs = [(per[i][j], i) for i in range(len(cells)) if i not in boolean]
        layers.append((np.concatenate([r for r, _ in rs] + [np.zeros((0, 4), np.int64)]),
                       np.concatenate([np.full(len(r), i) for r, i in rs] + [np.zeros(0, np.int64)])))
    return KitSet(cells, tuple(layers), boolean)


def _overlaps(regs: tuple[db.Region, ...], kit: KitSet) -> np.ndarray:
    """area(A & B) summed over the three layers, for every kit cell B (A normalised like the kit cells)."""
    n = len(kit.cells)
    ov = np.zeros(n, dtype=np.int64)
    mine = [rects(r) for r in regs]
    for j, (a, (kr, kid)) in enumerate(zip(mine, kit.rects)):
        if a is None:
            continue
        ox = np.minimum(a[:, None, 2], kr[None, :, 2]) - np.maximum(a[:, None, 0], kr[None, :, 0])
        oy = np.minimum(a[:, None, 3], kr[None, :, 3]) - np.maximum(a[:, None, 1], kr[None, :, 1])
        per_rect = (np.clip(ox, 0, None) * np.clip(oy, 0, None)).sum(axis=0)
        ov += np.bincount(kid, weights=per_rect, minlength=n).round().astype(np.int64)
    for i in range(n):   # whatever the rectangles could not do: booleans
        for j, a in enumerate(mine):
            if a is None or i in kit.boolean:
                ov[i] += (regs[j] & kit.cells[i].layers[j]).area()
    return ov


def _fits(s: Shapes, k: Shapes, orient: str) -> bool:
    return (s.w, s.h) == ((k.h, k.w) if orient in TURNED else (k.w, k.h))


def compare(s: Shapes, kit: KitSet) -> Verdict:
    """The verdict for one cell against the kit cells (see the module docstring)."""
    oriented = {o: s.oriented(o) for o in ORIENTATIONS}
    equal, xors = [], 0
    for k in kit.cells:   # the verdict: prefilter by counts, areas and bounding box, then the XOR
        if k.counts != s.counts or k.areas != s.areas:
            continue
        for o in ORIENTATIONS:
            if _fits(s, k, o):
                xors += 1
                if all((a ^ b).is_empty() for a, b in zip(oriented[o], k.layers)):
                    equal.append((k.name, o))
                    break
    total = np.array([sum(k.areas) for k in kit.cells], dtype=np.int64) + sum(s.areas)
    best, best_k, best_o = None, "", ""
    for o, regs in oriented.items():   # information: the closest kit cell by XOR area
        area = total - 2 * _overlaps(regs, kit)
        i = int(np.argmin(area))
        if best is None or area[i] < best:
            best, best_k, best_o = int(area[i]), kit.cells[i].name, o
    return Verdict(s.name, equal, best_k, best_o, (best or 0) / 1e6, len(kit.cells), xors)


def check(gds: list[Path], kit: Path | None = None) -> dict[str, Verdict]:
    """Every cell GDS (one top cell each, named like the file) against the kit cells; by cell name."""
    ref = kit_set(kit or None)
    return {Path(g).stem: compare(cell_shapes(g), ref) for g in gds}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.signoff.xor", description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", type=Path, nargs="+", help="cell GDS files (one top cell each)")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    res = check(a.gds)
    secs = time.perf_counter() - t0
    for n, v in res.items():
        print(f"{n}: {v.text}")
    n_kit = next(iter(res.values())).compared
    bad = [n for n, v in res.items() if v.equal]
    print(f"kit XOR: {len(res)} cells against {n_kit} kit cells, {sum(v.xors for v in res.values())} XORs, "
          f"{secs:.2f} s; {'equal: ' + ', '.join(bad) if bad else 'no cell equal to a kit cell'}")
    return 1 if bad else 0


if __name__ == "__main__":
    from tide_step.cli import guard
    sys.exit(guard(main))
