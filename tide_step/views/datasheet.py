"""datasheet: one A4 page per cell (PDF, vector, and a PNG preview) and a databook (every page plus a summary
page comparing the converters, the kit's sg13g2_LevelUp / sg13g2_LevelDown among them), drawn with matplotlib
from the objects tide_step.views.datasheet_data reads out of the committed views, the Monte Carlo study and the kit
reference characterisation. Nothing on a page is typed in: every curve, bar and table cell is one of those
values, and every plotted line carries a gid naming where it came from (tests read them back).

    python -m tide_step.views.datasheet [--views views] [--cells build/cells] [--study reports/mc_study.json]
                                  [--kitref reports/datasheets/kitref.json] [-o build/datasheets]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from tide_step import supply
from tide_step.charz import sim
from tide_step.views import datasheet_data as dd

A4 = (8.27, 11.69)
CORNER_COLOURS = {"typ": "#1f6fb4", "slow": "#d0492a", "fast": "#2e9a48"}
SLEW_COLOURS = ["#1f6fb4", "#e08a16", "#8e44ad"]
KIT_COLOUR = "#555555"
FS = 7          # base font size (pt)
PNG_DPI = 110   # preview: 910 x 1286 px


def _mpl():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": FS, "axes.titlesize": FS + 0.5, "axes.labelsize": FS,
                         "xtick.labelsize": FS - 1, "ytick.labelsize": FS - 1, "legend.fontsize": FS - 1.5,
                         "pdf.fonttype": 42, "axes.titlelocation": "left"})
    return plt


def _pick_slews(idx: list[float], n: int = 3) -> list[int]:
    """First, middle and last index of the slew axis (all of them when there are fewer)."""
    if len(idx) <= n:
        return list(range(len(idx)))
    return sorted({0, len(idx) // 2, len(idx) - 1})


def _nearest(idx: list[float], x: float) -> int:
    return min(range(len(idx)), key=lambda k: abs(idx[k] - x))


def _note(ax, text: str) -> None:
    ax.set_xticks([])
    ax.set_yticks([])
    ax.text(0.5, 0.5, text, ha="center", va="center", transform=ax.transAxes, fontsize=FS - 0.5, color="#555",
            wrap=True)


# ------------------------------------------------------------------------------------------------ panels
def _tables(fig, box, cv: dd.CellView, corners_views: dict[str, dd.CellView]) -> None:
    """Truth table (left) and pin table (right) inside box = [x, y, w, h] (figure fraction)."""
    x, y, w, h = box
    ax = fig.add_axes([x, y, w * 0.30, h])
    ax.set_axis_off()
    head, rows = dd.truth_table(cv)
    ax.set_title("truth table (Liberty function)")
    if cv.outputs and rows:
        t = ax.table(cellText=[[str(v) for v in r] for r in rows[:16]], colLabels=head, loc="upper left",
                     cellLoc="center", colLoc="center")
        t.auto_set_font_size(False)
        t.set_fontsize(FS - 0.5)
        t.scale(1, 1.05)
        t.set_gid("truth")
    else:
        _note(ax, "no signal pins")
    ax = fig.add_axes([x + w * 0.33, y, w * 0.67, h])
    ax.set_axis_off()
    corners = list(corners_views)
    ax.set_title("pins: input capacitance / output max load, fF (" + " / ".join(corners) + ")")
    rows = []
    for pin, attrs in cv.pins.items():
        d = attrs.get("direction", "")
        key = "max_capacitance" if d == "output" else "capacitance"
        caps = []
        for c in corners:
            v = corners_views[c].pins.get(pin, {}).get(key)
            caps.append("n/a" if v is None else f"{float(v) * 1e3:.3g}")
        rows.append([pin, d, attrs.get("related_power_pin", ""), ("max " if d == "output" else "") + " / ".join(caps)])
    for s in ("VDDL", "VDDH", "VSS"):
        vs = [corners_views[c].voltages.get(s) for c in corners]
        rows.append([s, "supply", "", " / ".join("n/a" if v is None else f"{v:.2f} V" for v in vs)])
    t = ax.table(cellText=rows, colLabels=["pin", "direction", "domain", "C fF / supply V"], loc="upper left",
                 cellLoc="left", colLoc="left", colWidths=[0.13, 0.17, 0.17, 0.53])
    t.auto_set_font_size(False)
    t.set_fontsize(FS - 0.5)
    t.scale(1, 1.05)
    t.set_gid("pins")


def _layout(ax, lay: dd.Layout | None) -> None:
    from matplotlib.collections import PolyCollection
    if lay is None:
        ax.set_title("layout")
        _note(ax, "no GDS of this cell found\n(build/cells: run `make signoff`)")
        return
    for z, (style, polys) in enumerate(lay.layers):
        boundary = style.name.startswith("prBoundary")
        pc = PolyCollection(polys, facecolors="none" if boundary else style.fill, edgecolors=style.frame,
                            linewidths=0.8 if boundary else 0.3, alpha=1.0 if boundary else 0.45, zorder=z)
        pc.set_gid(f"layer|{style.name}")
        pc.set_label(style.name.split(".")[0])
        ax.add_collection(pc)
    x0, y0, x1, y1 = lay.bbox
    ax.set_title(f"layout {x1 - x0:.2f} x {y1 - y0:.2f} um (kit layer colours, sg13g2.lyp)")
    for text, lx, ly in lay.labels:
        ax.text(lx, ly, text, fontsize=FS - 1.5, ha="center", va="center", zorder=100, color="black",
                bbox={"boxstyle": "round,pad=0.1", "fc": "white", "ec": "none", "alpha": 0.7})
    w, h = x1 - x0, y1 - y0
    ax.set_xlim(x0 - 0.02 * w, x1 + 0.02 * w)
    ax.set_ylim(y0 - 0.12 * h, y1 + 0.02 * h)
    ax.set_aspect("equal")
    ax.set_anchor("W")
    ax.set_xticks([])
    ax.set_yticks([])
    bar = 0.5 if w < 3 else 1.0 if w < 8 else 2.0 if w < 25 else 5.0
    ax.plot([x0, x0 + bar], [y0 - 0.06 * h] * 2, color="black", lw=2, gid=f"scalebar|{bar}")
    ax.text(x0, y0 - 0.085 * h, f"{bar:g} um", ha="left", va="top", fontsize=FS - 1)
    handles = [h_ for h_ in ax.collections if not h_.get_label().startswith("prBoundary")]
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=FS - 2, frameon=False,
              handlelength=1.0)


def _timing(ax, corner: str, cv: dd.CellView | None, kit: dd.CellView | None, which: tuple[str, str],
            title: str) -> None:
    """Delay (which = cell_rise, cell_fall) or transition tables of the data arc against load at several slews,
    output rise solid and fall dashed; the kit cell's at the slew nearest our middle one, grey dotted."""
    ax.set_title(f"{title}, {corner}")
    a = dd.data_arc(cv) if cv else None
    if a is None or which[0] not in a.timing:
        _note(ax, "no timing arc" if cv else f"not in the {corner} Liberty")
        return
    t0 = a.timing[which[0]]
    loads_ff = [x * 1e3 for x in t0.index_2]
    for k, si in enumerate(_pick_slews(t0.index_1)):
        for name, ls in zip(which, ("-", "--")):
            t = a.timing[name]
            ax.plot(loads_ff, [v * 1e3 for v in t.values[si]], ls, color=SLEW_COLOURS[k % 3], lw=1, marker=".",
                    ms=2.5, gid=f"lib|{cv.name}|{corner}|{a.pin}>{a.out}|{name}|{si}",
                    label=f"{'rise' if 'rise' in name else 'fall'} {t.index_1[si] * 1e3:.0f} ps" if k < 3 else None)
    if kit is not None:
        ka = dd.data_arc(kit)
        mid = t0.index_1[len(t0.index_1) // 2]
        for name, ls in zip(which, (":", "-.")):
            kt = ka.timing[name]
            ki = _nearest(kt.index_1, mid)
            n = sum(1 for x in kt.index_2 if x <= t0.index_2[-1] * 1.001)
            ax.plot([x * 1e3 for x in kt.index_2[:n]], [v * 1e3 for v in kt.values[ki][:n]], ls, color=KIT_COLOUR,
                    lw=1.1, gid=f"kit|{kit.name}|{corner}|{ka.pin}>{ka.out}|{name}|{ki}",
                    label=f"{kit.name.replace('sg13g2_', '')} {'rise' if 'rise' in name else 'fall'} "
                          f"{kt.index_1[ki] * 1e3:.0f} ps")
    ax.set_xscale("log")
    ax.set_xlabel(f"load fF ({a.pin}->{a.out})")
    ax.set_ylabel("ps")
    ax.grid(alpha=0.3, lw=0.4)


def _energy(ax, cvs: dict[str, dd.CellView], kits: dict[str, dd.CellView]) -> None:
    ax.set_title("energy per output transition")
    any_ = False
    for corner, cv in cvs.items():
        a = dd.data_arc(cv)
        if a is None or not a.energy:
            continue
        any_ = True
        tabs = [e for e in a.energy.values()]
        t0 = next(iter(tabs[0].values()))
        si = len(t0.index_1) // 2
        for edge, ls in (("rise_power", "-"), ("fall_power", "--")):
            ys = [sum(e[edge].values[si][j] for e in tabs if edge in e) * 1e3 for j in range(len(t0.index_2))]
            ax.plot([x * 1e3 for x in t0.index_2], ys, ls, color=CORNER_COLOURS.get(corner, "k"), lw=1, marker=".",
                    ms=2.5, gid=f"lib|{cv.name}|{corner}|{a.pin}>{a.out}|{edge}|{si}",
                    label=f"{corner} {edge.split('_')[0]}")
    kit = kits.get("typ")
    if any_ and kit is not None:
        ka = dd.data_arc(kit)
        tabs = list(ka.energy.values())
        t0 = next(iter(tabs[0].values()))
        ours = next(iter(next(iter(dd.data_arc(cvs["typ"]).energy.values())).values())) if "typ" in cvs else None
        si = _nearest(t0.index_1, ours.index_1[len(ours.index_1) // 2]) if ours else len(t0.index_1) // 2
        lim = ours.index_2[-1] * 1.001 if ours else t0.index_2[-1]
        n = sum(1 for x in t0.index_2 if x <= lim)
        for edge, ls in (("rise_power", ":"), ("fall_power", "-.")):
            ys = [sum(e[edge].values[si][j] for e in tabs) * 1e3 for j in range(n)]
            ax.plot([x * 1e3 for x in t0.index_2[:n]], ys, ls, color=KIT_COLOUR, lw=1.1,
                    gid=f"kit|{kit.name}|typ|{ka.pin}>{ka.out}|{edge}|{si}",
                    label=f"{kit.name.replace('sg13g2_', '')} typ {edge.split('_')[0]}")
    if not any_:
        _note(ax, "no internal-power tables")
        return
    ax.set_xscale("log")
    ax.set_xlabel("load fF (mid input slew)")
    ax.set_ylabel("fJ (internal, all supplies)")
    ax.grid(alpha=0.3, lw=0.4)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)


LEAK_FLOOR = 1e-4   # nW: bars below this (or negative) are drawn at the floor and marked


def _leakage(ax, cvs: dict[str, dd.CellView], kits: dict[str, dd.CellView]) -> None:
    ax.set_title("static power per input state")
    states = []
    for cv in cvs.values():
        for w, _ in cv.leak_states:
            if w not in states:
                states.append(w)
    if not states:
        _note(ax, "no leakage_power states")
        return
    groups = [(s, False) for s in states]
    kit = kits.get("typ")
    if kit is not None:
        groups += [(w, True) for w, _ in kit.leak_states]
    n = len(cvs)
    width = 0.8 / max(1, n)
    for k, (corner, cv) in enumerate(cvs.items()):
        vals = dict(cv.leak_states)
        xs, ys = [], []
        for g, (w, is_kit) in enumerate(groups):
            src = dict(kits[corner].leak_states) if is_kit and corner in kits else (None if is_kit else vals)
            if src is None or w not in src:
                continue
            xs.append(g + (k - (n - 1) / 2) * width)
            ys.append(src[w])
        gid = f"leak|{cv.name}|{corner}"
        bars = ax.bar(xs, [max(v, LEAK_FLOOR) for v in ys], width, color=CORNER_COLOURS.get(corner, "k"),
                      label=corner, gid=gid)
        # the Liberty values of each group of bars (drawn floored at LEAK_FLOOR on the log axis)
        ax.leak_bars = {**getattr(ax, "leak_bars", {}), gid: (list(bars), ys)}
        for b, v in zip(bars, ys):
            if v < LEAK_FLOOR:
                ax.text(b.get_x() + b.get_width() / 2, LEAK_FLOOR * 1.3, "<", ha="center", fontsize=FS - 2)
    ax.set_yscale("log")
    ax.set_xticks(range(len(groups)), [("kit " + w if is_kit else w) or "all" for w, is_kit in groups],
                  rotation=30 if len(groups) > 4 else 0, ha="right" if len(groups) > 4 else "center")
    ax.set_ylabel("nW (all supplies)")
    ax.grid(alpha=0.3, lw=0.4, axis="y")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)


def _yield(ax, cell: str, mc: dict, kit: str | None, corners: list[str]) -> None:
    """Fraction converting at each VDDL step of the search: complete steps as dots on a line; steps the search
    stopped early (more failures than the target allows) as open triangles at their upper bound."""
    ax.set_title("Monte Carlo: converting vs VDDL")
    lows = []
    ymin = 100.0
    for corner in corners:
        for name, is_kit in ((cell, False), (kit, True)):
            p = dd.mc_for(mc, name, corner) if name else None
            if p is None or not p.search:
                continue
            pts = p.yield_curve()
            col = KIT_COLOUR if is_kit else CORNER_COLOURS.get(corner, "k")
            full = [(v, f * 100) for v, f, ok in pts if ok]
            part = [(v, f * 100) for v, f, ok in pts if not ok]
            lab = f"{'kit ' if is_kit else ''}{corner}"
            if full:
                ax.plot(*zip(*full), "--" if is_kit else "-", marker="o", ms=2.5, color=col,
                        lw=0.8 if is_kit else 1.0, gid=f"mc|{name}|{corner}|{p.netlist}|yield", label=lab)
            if part:
                ax.plot(*zip(*part), "v", mfc="none", color=col, ms=3.5, ls="none",
                        gid=f"mc|{name}|{corner}|{p.netlist}|yield_bound")
            ymin = min([ymin] + [y for _, y in full + part])
            if p.lowest_vddl is not None:
                ax.axvline(p.lowest_vddl, color=col, lw=0.8, ls=":" if is_kit else "-.",
                           gid=f"mc|{name}|{corner}|{p.netlist}|lowest")
                lows.append((p.lowest_vddl, col, is_kit))
    if not lows and ymin == 100.0 and not ax.get_lines():
        _note(ax, "not in the Monte Carlo study\n(reports/mc_study.json)")
        return
    if not any(dd.mc_for(mc, cell, c) for c in corners):
        ax.text(0.97, 0.5, f"{cell}: not in the study", transform=ax.transAxes, ha="right", fontsize=FS - 1.5,
                color="#555")
    target = next(iter(mc.values())).target * 100
    ax.axhline(target, color="black", lw=0.6, ls="--", gid="mc|target")
    top = 100.6
    bottom = max(-3.0, min(ymin, target) - 0.9 * (top - min(ymin, target)))   # room below for the legend
    ax.set_ylim(bottom, top)
    x0, x1 = ax.get_xlim()
    ax.text(x1, target, f"{target:.0f} % ", va="bottom", ha="right", fontsize=FS - 1.5)
    for k, (v, col, is_kit) in enumerate(sorted(lows)):
        ax.text(v, bottom + (0.06 + 0.1 * (k % 4)) * (top - bottom), f"{v:.2f}", color=col, fontsize=FS - 2,
                ha="right",)
    ax.set_xlabel("VDDL V (triangles: upper bounds)")
    ax.set_ylabel("% converting")
    ax.grid(alpha=0.3, lw=0.4)
    ax.legend(loc="lower left", ncol=2, fontsize=FS - 2, frameon=False)


def _hist(ax, key: str, cell: str, mc: dict, kit: str | None, corners: list[str]) -> None:
    import numpy as np
    ax.set_title(f"Monte Carlo: {'tPLH' if key == 'tplh' else 'tPHL'}, nominal supplies")
    series = []
    for corner in corners:
        for name, is_kit in ((cell, False), (kit, True)):
            p = dd.mc_for(mc, name, corner) if name else None
            data = getattr(p, key) if p else []
            if data:
                series.append((name, corner, is_kit, p.netlist, data))
    if not any(not s[2] for s in series):
        _note(ax, f"{cell}: no per-sample delays\nin reports/mc_study.json")
        return
    lo = min(min(s[4]) for s in series)
    hi = max(max(s[4]) for s in series)
    bins = np.linspace(lo, hi if hi > lo else lo + 1, 41)
    for name, corner, is_kit, netlist, data in series:
        col = KIT_COLOUR if is_kit else CORNER_COLOURS.get(corner, "k")
        counts, edges, patches = ax.hist(data, bins=bins, histtype="step" if is_kit else "stepfilled",
                                color=col, alpha=1.0 if is_kit else 0.55, lw=0.9,
                                ls="--" if is_kit and corner != corners[0] else "-",
                                label=f"{'kit ' if is_kit else ''}{corner} n={len(data)}")
        gid = f"mc|{name}|{corner}|{netlist}|{key}"
        for pch in patches:
            pch.set_gid(gid)
        ax.hist_counts = {**getattr(ax, "hist_counts", {}), gid: (list(counts), list(edges))}
    ax.set_xlabel(f"{'tPLH' if key == 'tplh' else 'tPHL'} ps (converting samples)")
    ax.set_ylabel("samples")
    ax.grid(alpha=0.3, lw=0.4)
    ax.legend(loc="upper right")


# ------------------------------------------------------------------------------------------------ pages
def draw_page(name: str, libs: dict[str, dict[str, dd.CellView]], lay: dd.Layout | None, mc: dict,
              kitref: dict[str, dict[str, dd.CellView]], size: tuple[float, float] | None = None,
              seq: dict | None = None):
    """The page of one cell as a matplotlib Figure (not saved)."""
    plt = _mpl()
    cvs = {c: lb[name] for c, lb in libs.items() if name in lb}
    cv = cvs.get("typ") or next(iter(cvs.values()))
    kit = dd.kit_of(cv)
    kits = {c: kr[kit] for c, kr in kitref.items() if kit and kit in kr}
    fig = plt.figure(figsize=A4)
    fig.text(0.05, 0.972, name, fontsize=16, weight="bold", va="top")
    func = "; ".join(f"{o} = {f}" for o, f in cv.functions.items()) or "no logic function"
    w, h = size if size else (None, None)
    lines = [f"function: {func}" + (f"   level shifter {cv.level_shifter}" if cv.level_shifter else "")
             + ("   isolation cell" if cv.isolation else ""),
             f"area {cv.area:.2f} um^2" + (f" = {w:.2f} x {h:.2f} um (LEF)" if w else "")
             + (f"; compared with the kit's {kit} (extracted from the kit GDS, same benches)" if kit else "")]
    ps = dd.sequencing_line(seq or {}, name)
    if ps:
        lines.append(ps)
    import textwrap
    for k, s in enumerate(lines):
        fig.text(0.05, 0.945 - 0.016 * k, textwrap.shorten(s, 150 if k < 2 else 190),
                 fontsize=FS + 0.5 if k < 2 else FS - 0.5, va="top")
    _tables(fig, [0.05, 0.795, 0.90, 0.1], cv, cvs)

    _layout(fig.add_axes([0.05, 0.515, 0.40, 0.255]), lay)
    _leakage(fig.add_axes([0.57, 0.69, 0.31, 0.08]), cvs, kits)
    _energy(fig.add_axes([0.57, 0.525, 0.31, 0.095]), cvs, kits)

    corners = list(libs)
    xs = [0.07 + k * 0.315 for k in range(3)]
    for k, corner in enumerate(corners[:3]):
        _timing(fig.add_axes([xs[k], 0.35, 0.25, 0.095]), corner, cvs.get(corner), kits.get(corner),
                ("cell_rise", "cell_fall"), "delay")
        _timing(fig.add_axes([xs[k], 0.205, 0.25, 0.095]), corner, cvs.get(corner), kits.get(corner),
                ("rise_transition", "fall_transition"), "transition")
    leg = [a for a in fig.axes if a.get_title(loc="left").startswith("delay") and a.get_lines()]
    if leg:
        hs, ls = leg[0].get_legend_handles_labels()
        fig.legend(hs, ls, loc="center", bbox_to_anchor=(0.5, 0.478), ncol=min(len(hs), 4), frameon=False,
                   fontsize=FS - 0.5, title="data arc; our input slews (solid: output rise, dashed: fall); kit "
                   "cell at the nearest slew (grey)", title_fontsize=FS - 0.5)
    mc_corners = sorted({k[1] for k in mc}, key=lambda c: list(sim.CORNERS).index(c) if c in sim.CORNERS else 9)
    if not cv.level_shifter:
        for k, what in enumerate(("converting vs VDDL", "tPLH", "tPHL")):
            ax = fig.add_axes([0.07 + 0.315 * k, 0.06, 0.25, 0.095])
            ax.set_title(f"Monte Carlo: {what}")
            _note(ax, "the Monte Carlo study covers\nthe level converters only")
    else:
        _mc_panels(fig, name, mc, kit, mc_corners)
    fig.text(0.05, 0.008, "tide-step datasheet (python -m tide_step.views.datasheet): views/tide_step_<corner>.lib, "
             "views/tide_step.lef, the signed-off GDS, reports/mc_study.json, reports/datasheets/kitref.json.",
             fontsize=FS - 1.5, color="#555")
    return fig


def _mc_panels(fig, name: str, mc: dict, kit: str | None, corners: list[str]) -> None:
    _yield(fig.add_axes([0.07, 0.06, 0.25, 0.095]), name, mc, kit, corners)
    _hist(fig.add_axes([0.385, 0.06, 0.25, 0.095]), "tplh", name, mc, kit, corners)
    _hist(fig.add_axes([0.70, 0.06, 0.25, 0.095]), "tphl", name, mc, kit, corners)


def summary_rows(libs: dict[str, dict[str, dd.CellView]], mc: dict, kitref: dict) -> list[dd.Summary]:
    """Every converter of the typ Liberty, then the kit cells."""
    typ = libs.get("typ") or next(iter(libs.values()), {})
    rows = [dd.summarise(cv, mc) for cv in typ.values() if cv.level_shifter]
    for name, kv in (kitref.get("typ") or {}).items():
        rows.append(dd.summarise(kv, mc, kit=True))
    return rows


def draw_summary(rows: list[dd.Summary]):
    plt = _mpl()
    fig = plt.figure(figsize=A4)
    fig.text(0.05, 0.972, "tide-step level converters: summary", fontsize=15, weight="bold", va="top")
    import textwrap
    about = (f"typ corner (tt, 25 C, {sim.CORNERS['typ'][2]} / {sim.CORNERS['typ'][3]} V). Delay and energy from the "
             f"Liberty tables (kit cells: tide_step.charz.kitchar, same benches on their extracted layouts) at "
             f"{dd.REF_SLEW * 1e3:.0f} ps input transition and {dd.REF_LOAD * 1e3:.0f} fF load, data input A -> Y. "
             "Static current (worst input state) and lowest VDDL (at which 99 % still convert) from the Monte Carlo "
             "study, mean at nominal supplies; n/a: the cell is not in reports/mc_study.json. Kit areas: the cell's "
             "bounding box in sg13g2_io.gds.")
    fig.text(0.05, 0.945, textwrap.fill(about, 135), fontsize=FS, va="top")
    ax = fig.add_axes([0.1, 0.61, 0.62, 0.26])
    pts = [r for r in rows if dd.finite(r.lowest_vddl) and dd.finite(r.tplh)]
    amax = max((r.area for r in pts), default=1.0)
    for r in pts:
        d = dd.worst_delay(r) * 1e3
        ax.scatter([r.lowest_vddl], [d], s=20 + 380 * r.area / amax, marker="*" if r.kit else "o",
                   color="#d0492a" if r.kit else "#1f6fb4", alpha=0.6, edgecolors="black", linewidths=0.4,
                   gid=f"summary|{r.cell}")
        ax.annotate(r.cell.replace("sg13g2_", ""), (r.lowest_vddl, d), fontsize=FS - 1.5, xytext=(4, 3),
                    textcoords="offset points")
    ax.set_xlabel("lowest VDDL with 99 % converting, V (typ)")
    ax.set_ylabel("worst of tPLH / tPHL, ps")
    ax.set_title("delay against lowest VDDL (marker area ~ cell area; stars: the kit's cells)")
    ax.grid(alpha=0.3, lw=0.4)
    if not pts:
        _note(ax, "no converter has both Liberty timing and a Monte Carlo row")
    tab = fig.add_axes([0.05, 0.03, 0.9, 0.54])
    tab.set_axis_off()
    fmt = lambda x, s, nd: "n/a" if not dd.finite(x) else f"{x * s:.{nd}f}"  # noqa: E731
    cells = [[r.cell + (" (kit)" if r.kit else ""), f"{r.area:.1f}", fmt(r.tplh, 1e3, 0), fmt(r.tphl, 1e3, 0),
              fmt(r.energy, 1e3, 0), "n/a" if not dd.finite(r.static) else f"{r.static * 1e9:.3g}",
              "n/a" if not dd.finite(r.lowest_vddl) else supply.least_text(r.lowest_vddl)] for r in rows]
    if not rows:
        _note(tab, "no level converter in the Liberty and no kit reference (reports/datasheets/kitref.json)")
        return fig
    t = tab.table(cellText=cells, colLabels=["cell", "area um^2", "tPLH ps", "tPHL ps", "energy fJ (r+f)",
                                             "static nA", "lowest VDDL V"],
                  loc="upper center", cellLoc="right", colLoc="center",
                  colWidths=[0.24, 0.11, 0.11, 0.11, 0.15, 0.13, 0.15])
    t.auto_set_font_size(False)
    t.set_fontsize(FS - 0.5 if len(rows) > 30 else FS)
    t.scale(1, min(1.2, 40 / max(1, len(rows))))
    t.set_gid("summary_table")
    for (r, c), cell in t.get_celld().items():
        if c == 0:
            cell.set_text_props(ha="left")
            cell._loc = "left"
        if r > 0 and rows[r - 1].kit:
            cell.set_facecolor("#fbe3dc")
    return fig


def _save(fig, stem: Path, pdf=None, png: bool = True) -> list[Path]:
    stem.parent.mkdir(parents=True, exist_ok=True)
    out = []
    for ext, kw in (("pdf", {}), ("png", {"dpi": PNG_DPI})):
        if ext == "png" and not png:
            continue
        p = stem.with_suffix(f".{ext}")
        tmp = stem.with_name(stem.name + f".part.{ext}")
        fig.savefig(tmp, **kw)
        tmp.replace(p)
        out.append(p)
    if pdf is not None:
        pdf.savefig(fig)
    return out


def page_cells(libs: dict[str, dict[str, dd.CellView]], cells: list[str] | None) -> list[str]:
    """The cells that get a page: every cell of the Liberty files (those of `cells` only, when given)."""
    names = sorted({n for lb in libs.values() for n in lb})
    return names if cells is None else [n for n in names if n in set(cells)]


def write_all(cells: list[str] | None, views_dir: Path, corners: list[str], cells_dir: Path, study: Path,
              out: Path, kitref: Path = Path("reports/datasheets/kitref.json"),
              sequencing: Path | None = None) -> list[Path]:
    """One page per cell (PDF + PNG) for the cells of the Liberty files (only `cells`, when given), the summary
    page, and the databook (summary first, then every page) as out/tide_step_databook.pdf. Returns the pages'
    PNG paths, cells first, summary last."""
    from matplotlib.backends.backend_pdf import PdfPages
    plt = _mpl()
    libs = dd.read_libs(Path(views_dir), corners)
    if not libs:
        from tide_step.errors import UserError
        raise UserError(f"{views_dir}: no Liberty file tide_step_<corner>.lib for {', '.join(corners)}")
    sizes = dd.lef_sizes(Path(views_dir) / "tide_step.lef")
    mc = dd.read_mc(study)
    kr = dd.read_kitref(kitref)
    seq = dd.read_sequencing(sequencing) if sequencing else {}
    lyp = sim.KIT / "libs.tech/klayout/tech/sg13g2.lyp"
    names = page_cells(libs, cells)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pngs = []
    book_tmp = out / "tide_step_databook.part.pdf"
    with PdfPages(book_tmp) as pdf:
        fig = draw_summary(summary_rows(libs, mc, kr))
        summary = _save(fig, out / "summary", pdf)[-1]
        plt.close(fig)
        for n in names:
            gds = Path(cells_dir) / f"{n}.gds"
            lay = dd.read_layout(gds, n, lyp) if gds.is_file() else None
            fig = draw_page(n, libs, lay, mc, kr, sizes.get(n), seq)
            pngs.append(_save(fig, out / n, pdf)[-1])
            plt.close(fig)
    os.replace(book_tmp, out / "tide_step_databook.pdf")
    return pngs + [summary]


EXAMPLES = ("spblc_x1", "dnlc_x1", "tgblc_iso_x1", "inv_lv_x1")


def write_examples(pages: list[Path], cells: list[str], out: Path) -> list[Path]:
    """The summary and the pages of `cells` (those that exist) as 256-colour PNGs in `out`, same pixels."""
    from PIL import Image
    out.mkdir(parents=True, exist_ok=True)
    by = {p.stem: p for p in pages}
    done = []
    for stem in [c for c in cells if c in by] + ["summary"]:
        dst = out / f"{stem}.png"
        tmp = out / f"{stem}.part.png"
        with Image.open(by[stem]) as im:
            im.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(tmp, optimize=True)
        tmp.replace(dst)
        done.append(dst)
    return done


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.views.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, default=Path("views"))
    ap.add_argument("--corner", default="typ,slow,fast")
    ap.add_argument("--cells", type=Path, default=Path("build/cells"), help="signed-off GDS (layout pictures)")
    ap.add_argument("--study", type=Path, default=Path("reports/mc_study.json"))
    ap.add_argument("--kitref", type=Path, default=Path("reports/datasheets/kitref.json"))
    ap.add_argument("--sequencing", type=Path, default=Path("reports/power_sequencing.json"),
                    help="power-sequencing figures (a row per converter; none when the file is missing)")
    ap.add_argument("-o", "--out", type=Path, default=Path("build/datasheets"))
    ap.add_argument("--only", default=None, help="comma-separated cells (default: every cell of the Liberty)")
    ap.add_argument("--examples", type=Path, default=None,
                    help="also copy the summary and the --example-cells pages there as small PNGs (reports/datasheets)")
    ap.add_argument("--example-cells", default=",".join(EXAMPLES))
    a = ap.parse_args(argv)
    study = a.study if a.study.is_file() else Path("build/mc/study.json")
    pages = write_all(a.only.split(",") if a.only else None, a.views, a.corner.split(","), a.cells, study, a.out,
                      a.kitref, a.sequencing)
    if a.examples is not None:
        done = write_examples(pages, a.example_cells.split(","), a.examples)
        print(f"datasheets: examples {', '.join(p.name for p in done)} -> {a.examples}")
    print(f"datasheets: {len(pages) - 1} pages + summary -> {a.out} (databook {a.out / 'tide_step_databook.pdf'}; "
          f"Monte Carlo from {study if study.is_file() else 'nowhere: no study found'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
