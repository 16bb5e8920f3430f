"""Datasheets: every page comes from the views, and every plotted figure is the Liberty / study /
kit-reference value it claims to be (read back from the matplotlib objects and compared).

Uses the committed views/ (Liberty, LEF), reports/mc_study.json and reports/datasheets/kitref.json; layouts
are synthesised here (two cells) since build/ is not part of a fresh clone."""
import re
from pathlib import Path

import numpy as np
import pytest

from tide_step import supply
from tide_step.charz import sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.studies import study
from tide_step.views import liberty
from tide_step.views import datasheet as ds
from tide_step.views import datasheet_data as dd

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
STUDY = ROOT / "reports/mc_study.json"
KITREF = ROOT / "reports/datasheets/kitref.json"
CORNERS = ["typ", "slow", "fast"]
LYP = sim.KIT / "libs.tech/klayout/tech/sg13g2.lyp"


@pytest.fixture(scope="module")
def libs():
    got = dd.read_libs(VIEWS, CORNERS)
    assert set(got) == set(CORNERS), "the committed views must hold typ, slow and fast"
    return got


@pytest.fixture(scope="module")
def mc():
    got = dd.read_mc(STUDY)
    assert got, f"{STUDY} missing or empty (written by python -m tide_step.studies.study)"
    return got


@pytest.fixture(scope="module")
def kitref():
    got = dd.read_kitref(KITREF)
    assert set(got) == set(CORNERS) and all(set(v) == {dd.KIT_UP, dd.KIT_DOWN} for v in got.values())
    return got


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory, kit):
    """A folder of GDS; synth(name) lays a cell out there (from cells/<name>.cir) and returns its GDS."""
    d = tmp_path_factory.mktemp("ds_cells")
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")

    def synth_one(name: str) -> Path:
        if not (d / f"{name}.gds").is_file():
            synth.synth_cell(parse_cdl(ROOT / f"cells/{name}.cir")[name], r, t, geo, d, png=False)
        return d / f"{name}.gds"
    synth_one.dir = d
    return synth_one


def _converter(libs, mc):
    """A converter that has Liberty timing and a Monte Carlo row (with its kit cell's row as well)."""
    for name, cv in libs["typ"].items():
        kit = dd.kit_of(cv)
        if cv.level_shifter and dd.mc_for(mc, name, "typ") and kit and dd.mc_for(mc, kit, "typ"):
            return name
    pytest.fail("no converter of the views is in the Monte Carlo study together with its kit cell")


# ------------------------------------------------------------------------------------------------ reading
def test_liberty_reader_agrees_with_the_liberty_module(libs):
    """Every timing table datasheet_data reads is the one tide_step.views.liberty reads (the one STA uses)."""
    for corner in CORNERS:
        ref = liberty.read_tables(VIEWS / f"tide_step_{corner}.lib")
        text = (VIEWS / f"tide_step_{corner}.lib").read_text()
        assert set(libs[corner]) == set(re.findall(r"^  cell \((\w+)\)", text, re.M))
        for name, arcs in ref.items():
            cv = libs[corner][name]
            assert cv.area == float(re.search(rf"cell \({name}\) \{{\s*(?:/\*[^\n]*\*/\s*)?area : ([0-9.]+);",
                                              text).group(1))
            for key, tabs in arcs.items():
                for t, (i1, i2, v) in tabs.items():
                    got = cv.arcs[key].timing[t]
                    assert (got.index_1, got.index_2, got.values) == (i1, i2, v)


def test_energy_and_leakage_read_from_the_liberty(libs):
    text = (VIEWS / "tide_step_typ.lib").read_text()
    cv = libs["typ"]["spblc_iso_x1"]
    body = text[text.index("cell (spblc_iso_x1)"):text.index("cell (spblc_iso_x2)")]
    whens = re.findall(r'when : "([^"]+)";\s*(?:related_pg_pin : \w+;\s*)?value : ([-0-9.e+]+);', body)
    per: dict[str, float] = {}
    for w, v in whens:   # one group per state and supply
        per[w] = per.get(w, 0.0) + float(v)
    assert cv.leak_states == list(per.items()) and len(per) == 4
    # the A -> Y internal power group of VDDH (the groups' order follows the supplies, not a rule)
    first = re.search(r'internal_power \(\) \{\s*related_pin : "A";\s*related_pg_pin : VDDH;\s*'
                      r'rise_power \(energy_\w+\) \{\s*values \( \\\s*"([^"]+)"', body).group(1)
    assert cv.arcs[("A", "Y")].energy["VDDH"]["rise_power"].values[0] == [float(x) for x in first.split(",")]
    assert dd.truth_table(cv) == (["A", "EN", "Y"], [[0, 0, 1], [0, 1, 0], [1, 0, 1], [1, 1, 1]])


def test_yield_curve_is_the_search_steps(mc):
    for p in mc.values():
        curve = p.yield_curve()
        assert len(curve) == len({round(s["vddl"], 3) for s in p.search})
        for s in p.search:
            f = dict((v, (fr, ok)) for v, fr, ok in curve)[round(s["vddl"], 3)]
            if not s.get("stopped_early"):
                assert f == (s["converts"] / s["samples"], True)
            else:   # an upper bound: every sample not yet simulated counted as converting
                assert f[1] is False and f[0] < p.target
        if p.lowest_vddl is not None:   # the lowest VDDL passed, and is the lowest passing step
            passing = [v for v, fr, ok in curve if ok and fr >= p.target]
            assert min(passing) == pytest.approx(p.lowest_vddl)
        assert len(p.tplh) == len(p.tphl) == p.nominal["converts"]


# ------------------------------------------------------------------------------------------------ pages
def test_page_plots_equal_liberty_study_and_kit_values(libs, mc, kitref, gds_dir):
    name = _converter(libs, mc)
    lay = dd.read_layout(gds_dir(name), name, LYP)
    fig = ds.draw_page(name, libs, lay, mc, kitref, dd.lef_sizes(VIEWS / "tide_step.lef").get(name))
    kit = dd.kit_of(libs["typ"][name])
    seen = {"lib": 0, "kit": 0, "mc": 0}
    for ax in fig.axes:
        for ln in ax.get_lines():
            gid = ln.get_gid() or ""
            parts = gid.split("|")
            if parts[0] in ("lib", "kit") and len(parts) == 6:
                src, cell, corner, arc, table, si = parts
                cv = (libs if src == "lib" else kitref)[corner][cell]
                a = cv.arcs[tuple(arc.split(">"))]
                x = np.array(ln.get_xdata()) / 1e3
                if table in liberty_timing():
                    t = a.timing[table]
                    want = np.array(t.values[int(si)][:len(x)]) * 1e3
                else:       # energy: the sum over the supplies of that edge's table
                    t = next(iter(a.energy.values()))[table]
                    want = np.array([sum(e[table].values[int(si)][j] for e in a.energy.values())
                                     for j in range(len(x))]) * 1e3
                assert np.allclose(x, t.index_2[:len(x)]) and np.allclose(ln.get_ydata(), want), gid
                seen[src] += 1
            elif parts[0] == "mc" and parts[-1] in ("yield", "yield_bound"):
                p = dd.mc_for(mc, parts[1], parts[2])
                assert p.netlist == parts[3]
                complete = parts[-1] == "yield"
                curve = [(v, f) for v, f, ok in p.yield_curve() if ok == complete]
                assert list(ln.get_xdata()) == [v for v, _ in curve]
                assert list(ln.get_ydata()) == [f * 100 for _, f in curve]
                seen["mc"] += 1
            elif parts[0] == "mc" and parts[-1] == "lowest":
                assert ln.get_xdata()[0] == dd.mc_for(mc, parts[1], parts[2]).lowest_vddl
            elif gid == "mc|target":
                assert ln.get_ydata()[0] == pytest.approx(100 * dd.mc_for(mc, name, "typ").target)
        for gid, (bars, vals) in getattr(ax, "leak_bars", {}).items():     # leakage bars
            _, cell, corner = gid.split("|")
            ours = [v for _, v in libs[corner][cell].leak_states]
            kits = [v for _, v in kitref[corner][kit].leak_states] if corner in kitref else []
            assert vals == ours + kits and all(b.get_gid() == gid for b in bars)
            assert [b.get_height() for b in bars] == [max(v, ds.LEAK_FLOOR) for v in vals]
            seen["leak"] = seen.get("leak", 0) + 1
    # every corner's delay and transition of our cell and the kit's, energy, and the yield curves are there
    assert seen.get("leak") == 3
    assert seen["lib"] >= 3 * 2 * 2 * 3 + 3 * 2 and seen["kit"] >= 3 * 2 * 2 + 2 and seen["mc"] >= 2
    # histograms: the bars count exactly the study's per-sample delays
    for key in ("tplh", "tphl"):
        ax = next(a for a in fig.axes if a.get_title(loc="left").startswith(f"Monte Carlo: {key[:1]}{key[1:].upper()}"))
        groups: dict[str, list] = {}
        for pch in ax.patches:
            groups.setdefault(pch.get_gid(), []).append(pch)
        assert groups
        assert set(groups) == set(ax.hist_counts)
        for gid, patches in groups.items():
            _, cell, corner, netlist, k = gid.split("|")
            data = getattr(mc[(cell, corner, netlist)], k)
            counts, edges = ax.hist_counts[gid]
            assert k == key and len(data) > 0 and sum(counts) == len(data)
            assert list(np.histogram(data, bins=edges)[0]) == counts
            verts = {(round(x, 9), round(y, 9)) for x, y in patches[0].get_path().vertices}
            for i, n in enumerate(counts):       # the drawn outline is those counts
                assert (round(edges[i], 9), round(n, 9)) in verts and (round(edges[i + 1], 9), round(n, 9)) in verts
    # the layout: every drawn polygon is the GDS's, in the kit's colours, with a scale bar
    ax = next(a for a in fig.axes if a.get_title(loc="left").startswith("layout"))
    styles = dd.read_lyp(LYP)
    cols = [c for c in ax.collections if (c.get_gid() or "").startswith("layer|")]
    assert {c.get_gid().split("|")[1] for c in cols} >= {"Activ.drawing", "GatPoly.drawing", "Metal1.drawing"}
    import matplotlib.colors as mcolors
    for c in cols:
        st = next(s for s in styles.values() if s.name == c.get_gid().split("|")[1])
        if not st.name.startswith("prBoundary"):
            assert np.allclose(c.get_facecolor()[0][:3], mcolors.to_rgb(st.fill))
    bar = [ln for ln in ax.get_lines() if (ln.get_gid() or "").startswith("scalebar|")]
    assert len(bar) == 1
    xs = bar[0].get_xdata()
    assert xs[1] - xs[0] == pytest.approx(float(bar[0].get_gid().split("|")[1]))


def liberty_timing():
    return dd.TIMING


def test_layout_polygons_are_the_gds(gds_dir):
    import klayout.db as db
    gds = gds_dir("inv_lv_x1")
    lay = dd.read_layout(gds, "inv_lv_x1", LYP)
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    styles = dd.read_lyp(LYP)
    by_name = {s.name: ld for ld, s in styles.items()}
    for style, polys in lay.layers:
        ld = by_name[style.name]
        want = db.Region(c.begin_shapes_rec(ly.find_layer(*ld))).merged().area() * ly.dbu ** 2
        got = sum(abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(p, p[1:] + p[:1]))) / 2 for p in polys)
        assert got == pytest.approx(want, rel=1e-9), style.name
    bnd = c.bbox_per_layer(ly.find_layer(*dd.BOUNDARY))
    assert lay.bbox == pytest.approx((bnd.left * ly.dbu, bnd.bottom * ly.dbu, bnd.right * ly.dbu, bnd.top * ly.dbu))
    assert {t for t, _, _ in lay.labels} >= {"A", "Y"}


def test_summary_page_equals_the_summary_values(libs, mc, kitref):
    rows = ds.summary_rows(libs, mc, kitref)
    conv = [n for n, cv in libs["typ"].items() if cv.level_shifter]
    assert [r.cell for r in rows] == conv + list(kitref["typ"])
    fig = ds.draw_summary(rows)
    scat = [c for ax in fig.axes for c in ax.collections if (c.get_gid() or "").startswith("summary|")]
    assert scat, "no converter in the scatter plot"
    by = {r.cell: r for r in rows}
    for c in scat:
        r = by[c.get_gid().split("|")[1]]
        x, y = c.get_offsets()[0]
        assert x == pytest.approx(r.lowest_vddl) and y == pytest.approx(max(r.tplh, r.tphl) * 1e3)
        a = dd.data_arc((libs["typ"].get(r.cell) or kitref["typ"][r.cell]))
        assert r.tplh == pytest.approx(a.timing["cell_rise"].at(dd.REF_SLEW, dd.REF_LOAD))
        assert r.lowest_vddl == dd.mc_for(mc, r.cell, "typ").lowest_vddl
    assert any(by[c.get_gid().split("|")[1]].kit for c in scat), "the kit's cells belong in the scatter plot"
    tab = next(a.tables[0] for a in fig.axes if a.tables)
    cells = tab.get_celld()
    for i, r in enumerate(rows, 1):
        assert cells[(i, 0)].get_text().get_text().startswith(r.cell)
        assert cells[(i, 1)].get_text().get_text() == f"{r.area:.1f}"
        assert cells[(i, 2)].get_text().get_text() == ("n/a" if r.tplh is None else f"{r.tplh * 1e3:.0f}")
        assert cells[(i, 6)].get_text().get_text() == ("n/a" if r.lowest_vddl is None else supply.least_text(r.lowest_vddl))


def test_write_all_pages_from_the_views(libs, gds_dir, tmp_path):
    """One PDF + PNG page per cell of the Liberty, the summary, and a databook with all of them."""
    names = sorted(libs["typ"])
    few = ["spblc_x1", "inv_lv_x1", "fill_1"]
    assert set(few) <= set(names)
    for n in few:
        gds_dir(n)
    pngs = ds.write_all(few, VIEWS, CORNERS, gds_dir.dir, STUDY, tmp_path, KITREF)
    assert [p.name for p in pngs] == [f"{n}.png" for n in sorted(few)] + ["summary.png"]
    import matplotlib.image as mpimg
    for p in pngs:
        assert p.with_suffix(".pdf").stat().st_size > 10_000
        h, w = mpimg.imread(str(p)).shape[:2]
        assert (w, h) == (int(ds.A4[0] * ds.PNG_DPI), int(ds.A4[1] * ds.PNG_DPI))
    book = (tmp_path / "tide_step_databook.pdf").read_bytes()
    assert len(re.findall(rb"/Type\s*/Page[^s]", book)) == len(few) + 1
    assert not list(tmp_path.glob("*.part*"))
    # with no subset every cell of the Liberty gets its page
    assert ds.page_cells(dd.read_libs(VIEWS, CORNERS), None) == names


def test_study_json_round_trip(tmp_path):
    """A real (tiny) study point through study.run -> write_json -> read_mc: fractions and delays kept."""
    import argparse
    res = study.run(("spblc_x1", "typ", "schematic"), 3, 3, 0.99, 1, tmp_path)
    a = argparse.Namespace(samples=3, search_samples=3, target=0.99, seed=1, corners=["typ"], cells="spblc_x1",
                           extracted_only=False)
    study.write_json(tmp_path / "s.json", [res], a)
    p = dd.read_mc(tmp_path / "s.json")[("spblc_x1", "typ", "schematic")]
    assert p.lowest_vddl == res["lowest_vddl"] and p.nominal["converts"] == res["nominal"]["converts"]
    assert len(p.tplh) == res["nominal"]["converts"]
    assert np.mean(p.tplh) == pytest.approx(res["nominal"]["stats"]["tplh"]["mean"] * 1e12, abs=0.1)
    assert [s["vddl"] for s in p.search] == [s["vddl"] for s in res["search"]]
