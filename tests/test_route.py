"""The track search of route.py: the backjumping search finds the same first assignment as plain chronological
backtracking with a full re-check per node, in fewer nodes; cmlc_x4 synthesises within the node budget."""
from pathlib import Path

import pytest

from tide_step.layout import place, route, synth
from tide_step.netlist import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"


def _full_ok(ctx, assign) -> bool:
    """The check before the search was made incremental: everything re-checked from scratch."""
    geo = ctx.geo
    by_y = {}
    for (d, net), y in assign.items():
        by_y.setdefault((d, y), []).append(ctx.piece(d, net))
    for ivs in by_y.values():
        ivs.sort()
        for (a0, a1), (b0, b1) in zip(ivs, ivs[1:]):
            if b0 - a1 < geo.m2_space:
                return False
    half = geo.m2_w // 2 + geo.m2_space
    for net, x in ctx.xv.items():
        ys = [y for (d, n), y in assign.items() if n == net]
        if len(ys) < 2:
            continue
        for (d, n), y in assign.items():
            if n != net and min(ys) < y < max(ys):
                a, b = ctx.piece(d, n)
                if a < x + half and b > x - half:
                    return False
    for d, ss in ctx.segs.items():
        a = {n: y for (dd, n), y in assign.items() if dd == d}
        tm = {n: xs for (dd, n), xs in ctx.terms.items() if dd == d}
        if not route._lane_ok(route._extend(ss, tm, a, geo), geo):
            return False
    return True


class _Out(Exception):
    pass


def _chronological(ctx, need, cap):
    nodes = [0]

    def go(i, assign):
        nodes[0] += 1
        if nodes[0] > cap:
            raise _Out
        if i == len(need):
            return dict(assign)
        for y in ctx.tracks[need[i][0]]:
            assign[need[i]] = y
            if _full_ok(ctx, assign):
                r = go(i + 1, assign)
                if r is not None:
                    return r
            del assign[need[i]]
        return None
    return go(0, {}), nodes[0]


@pytest.mark.parametrize("name", ["cclc_x1", "tgblc_x2", "cmlc_iso_x1"])
def test_backjumping_finds_the_chronological_first_assignment(tmp_path, monkeypatch, name):
    seen = []
    real = route._Ctx.search

    def spy(self, need, assign):
        n0 = route.NODES[0]
        try:
            r = real(self, need, assign)
        except route._Budget:
            r = "budget"
        seen.append((self, list(need), r, route.NODES[0] - n0))
        if r == "budget":
            raise route._Budget
        return r
    monkeypatch.setattr(route._Ctx, "search", spy)
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / f"cells/{name}.cir")[name]
    synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    compared = 0
    for ctx, need, got, used in seen[:40]:
        fresh = route._Ctx(ctx.terms, ctx.segs, ctx.tracks, ctx.geo, ctx.xv, ctx.doms)
        try:
            want, nodes = _chronological(fresh, need, 3000)
        except _Out:
            continue
        if got == "budget":   # out of budget: then chronological search needs at least as many nodes
            assert nodes >= used
            continue
        assert got == want
        assert used <= nodes
        compared += 1
    assert compared >= 1


def test_cmlc_x4_synthesises_within_the_node_budget(tmp_path):
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/cmlc_x4.cir")["cmlc_x4"]
    n0 = route.NODES[0]
    res = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    used = route.NODES[0] - n0
    # MP2 1.2, MN2 2.4, output chain 1.2/1.5-INV2-INV4 (43 sites with one INV4 on Q, f77556f; 39 with the old
    # sizes before the weighted placer)
    assert res.gds.is_file() and res.sites == 36
    assert used < 100000, used   # 407020 before backjumping (refused at the 400000 cap)


def test_pairing_by_shared_net_puts_the_nand_pull_up_beside_its_pull_down():
    """place.pairings offers, besides the netlist-order pairing, the one where a gate's N and P fingers that
    share a signal net stand on one column: in tgblc_iso_x1 gate AN drives MNT, MNB1 (N) and MPB1 (P); the
    NAND2's MPB1 and MNB1 share the output Z1, MNT and MPB1 only the supply."""
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/tgblc_iso_x1.cir")["tgblc_iso_x1"]
    hv = t.domains["hv"]
    folded = place.fold([d for d in sub.devices if t.domain_of_model(d.model) is hv], hv, geo, sub.name)

    def an_column(cols):
        return next((c.n.dev, c.p.dev) for c in cols if c.gate == "AN" and c.n and c.p)
    sets = place.pairings(folded, quiet=frozenset({"VSS", "VDDH"}))
    assert an_column(sets[0]) == ("MNT", "MPB1")            # netlist order
    assert ("MNB1", "MPB1") in [an_column(s) for s in sets]  # by the shared net Z1
