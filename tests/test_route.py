"""The track search of route.py: the backjumping search finds the same first assignment as plain chronological
backtracking with a full re-check per node, in fewer nodes; cmlc_x4 synthesises within the node budget."""
from pathlib import Path

import pytest

from tide_step.circuits import upconv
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
        n0 = route.nodes()
        try:
            r = real(self, need, assign)
        except route._Budget:
            r = "budget"
        seen.append((self, list(need), r, route.nodes() - n0))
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
    n0 = route.nodes()
    res = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    used = route.nodes() - n0
    # MP2 1.2, MN2 2.4, output chain 1.2/1.5-INV2-INV4 (43 sites with one INV4 on Q, f77556f; 39 with the old
    # sizes before the weighted placer)
    assert res.gds.is_file() and res.sites == 36
    assert used < 100000, used   # 407020 before backjumping (refused at the 400000 cap)


def _mpk_cell(tmp_path, topo):
    """The release-2 TG-family isolation netlist (hv NAND2 + clamp MPK, upconv iso="mpk") these layout tests were
    written on; the committed cells compute the clamp in the VDDL domain since h30."""
    name = f"{topo}_iso_x1"
    f = tmp_path / f"{name}.cir"
    f.write_text(upconv.cdl(topo, 1, True, p={"iso": "mpk"}))
    return parse_cdl(f)[name]


def test_pairing_by_shared_net_puts_the_nand_pull_up_beside_its_pull_down(tmp_path):
    """place.pairings offers, besides the netlist-order pairing, the one where a gate's N and P fingers that
    share a signal net stand on one column: in tgblc_iso_x1 gate AN drives MNT, MNB1 (N) and MPB1 (P); the
    NAND2's MPB1 and MNB1 share the output Z1, MNT and MPB1 only the supply (the iso="mpk" netlist)."""
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = _mpk_cell(tmp_path, "tgblc")
    hv = t.domains["hv"]
    folded = place.fold([d for d in sub.devices if t.domain_of_model(d.model) is hv], hv, geo, sub.name)

    def an_column(cols):
        return next((c.n.dev, c.p.dev) for c in cols if c.gate == "AN" and c.n and c.p)
    sets = place.pairings(folded, quiet=frozenset({"VSS", "VDDH"}))
    assert an_column(sets[0]) == ("MNT", "MPB1")            # netlist order
    assert ("MNB1", "MPB1") in [an_column(s) for s in sets]  # by the shared net Z1


def test_stepped_diffusion_is_narrower_and_keeps_act_c_from_the_wider_gate():
    """place._shares with stepped=True: in buf_hv_x4 the inverter's PMOS MP0 (W 1.5) and the fingers of MP1
    (W 2.0) meet on VDDH with different widths; the stepped row shares that diffusion, so it is narrower
    than the row that breaks it, the step lies Act.c from the wider finger's gate edge and at least Gat.d
    from the narrower finger's, and the contact column there fits the narrower finger."""
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/buf_hv_x4.cir")["buf_hv_x4"]
    hv = t.domains["hv"]
    folded = place.fold(sub.devices, hv, geo, sub.name)
    internal = place.internal_nets(sub, set(), {fs[0].dev: len(fs) for fs in folded if fs})
    cols = place.pairings(folded, quiet=frozenset({"VSS", "VDDH"}))[0]
    orders = place.order(geo, "hv", cols, internal, keep=10, quiet=frozenset({"VSS", "VDDH"}))
    steps = 0
    for seq in orders:
        plain = place.place_order(hv, seq, geo, internal, 0)
        step = place.place_order(hv, seq, geo, internal, 0, stepped=True)
        assert step.width <= plain.width
        ends = {(p, x1): (w, x1) for p, x0, x1, w in step.activ}
        for p, x0, x1, w in step.activ:
            if (p, x0) not in ends or ends[(p, x0)][0] == w:
                continue
            steps += 1
            assert plain.width > step.width
            i = next(k for k, gx in enumerate(step.gate_x) if gx > x0)   # the finger right of the step
            fl, fr = getattr(seq[i - 1], p), getattr(seq[i], p)
            wide_gap = (step.gate_x[i] - fr.l // 2 - x0) if fr.w > fl.w else (x0 - step.gate_x[i - 1] - fl.l // 2)
            narrow_gap = (x0 - step.gate_x[i - 1] - fl.l // 2) if fr.w > fl.w else (step.gate_x[i] - fr.l // 2 - x0)
            assert wide_gap == geo.act_ext == 230
            assert narrow_gap >= geo.gate_act == 70
            lane = next(ln.x for ln in step.lanes if step.gate_x[i - 1] < ln.x < step.gate_x[i])
            assert route._activ_w(step, p, lane, geo.cont // 2 + geo.act_enc) == min(fl.w, fr.w)
    assert steps >= 1


def test_net_phases_and_miller_weighted_coupling(tmp_path):
    """place.net_phases walks the inverting stages from the data input (the enable held): in tgblcg_iso_x1
    AN and Z2 move against A, Z1 and Y with it; VX (fed from A through MP1 and from AN through MNT) and the
    tie nets TL/NB have no phase. wirecap.estimate counts a coupling between opposite-moving nets twice."""
    from tide_step.layout import wirecap
    sub = _mpk_cell(tmp_path, "tgblcg")  # the iso="mpk" netlist
    ph = place.net_phases(sub, {"VDDH", "VDDL", "VSS"}, {"EN"})
    assert {n: ph[n] for n in ("A", "AN", "Z1", "Z2", "Y")} == {"A": 0, "AN": 1, "Z1": 0, "Z2": 1, "Y": 0}
    assert not {"VX", "TL", "NB", "EN"} & set(ph)
    a, b = ("AN", (0, 0, 10000, 200)), ("Z1", (0, 500, 10000, 700))
    w = {"AN": 1.0, "Z1": 1.0, "Y": 1.0}
    base = wirecap.estimate([], [a], w, set()) + wirecap.estimate([], [b], w, set())
    same = wirecap.estimate([], [a, b], w, set(), {"AN": 0, "Z1": 0}) - base
    opposite = wirecap.estimate([], [a, b], w, set(), ph) - base
    assert same > 0 and abs(opposite - 2 * same) < 1e-6 * same


def test_one_half_cell_moves_the_long_clamp_off_the_row_end(tmp_path):
    """synth._stepped, second pass (_lighter with _ends_inward): in tgblc_iso_x1 the first pick puts the
    clamp MPK (L 2.8 um) at the row's end with Z1 on its outer side, so Z1 crosses the row to it. The
    second pass moves that end column into the row: MPK then sits beside the Z1 inverter with Z1 facing
    it, MNE shares its diffusion NE with MNB1 (the NAND's series pair), no more sites are drawn and the
    wiring estimate drops. Turned end columns keep every finger (same device, gate and source/drain nets)
    and put their supply side at the row's end."""
    from tide_step.layout.wirecap import estimate
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = _mpk_cell(tmp_path, "tgblc")  # the iso="mpk" netlist (the clamp MPK)
    hv = t.domains["hv"]
    sup, probes = set(t.rails), {"VX"}
    weights = place.net_weights(sub, sup)
    phases = place.net_phases(sub, sup, {"EN"})
    pins = tuple(p for p in sub.pins if p not in t.rails)
    devs = [d for d in sub.devices if t.domain_of_model(d.model) is hv]
    per_dom = [place.candidates(sub, hv, devs, geo, probes=probes, site=t.site_w, weights=weights,
                                tracks=(hv.channel[1] - hv.channel[0] - geo.m2_w) // t.m2_pitch + 1)]
    pls, rt = synth._first_routable(per_dom, t, geo, sub.name, pins, weights=weights, phases=phases)
    last = pls[0].columns[-1]
    assert last.p.dev == "MPK" and last.p.right == "Z1"      # the first pick: Z1 at the row's end

    def fingers(pl):
        return sorted((f.dev, f.gate, frozenset((f.left, f.right))) for c in pl.columns for f in (c.n, c.p) if f)
    folded = place.fold(devs, hv, geo, sub.name)
    internal = place.internal_nets(sub, probes, {fs[0].dev: len(fs) for fs in folded if fs})
    outside = {n for d in sub.devices if d not in devs for n in (d.d, d.g, d.s)} | set(sub.pins)
    turned = synth._ends_inward(pls[0], geo, internal, {"VSS", "VDDH"}, outside)
    assert turned and all(fingers(q) == fingers(pls[0]) for q in turned)
    assert any(q.columns[-1].p.right == "VDDH" for q in turned)

    got, rt2 = synth._stepped(sub, t, geo, probes, weights, pins, pls, rt, phases=phases)
    cols = got[0].columns
    k = next(i for i, c in enumerate(cols) if c.p and c.p.dev == "MPK")
    assert 0 < k < len(cols) - 1
    assert cols[k].p.left == "Z1" and cols[k - 1].p.right == "Z2" and cols[k - 1].p.dev == "MPB2"
    assert cols[k].n.dev == "MNE" and cols[k + 1].n.dev == "MNB1" and cols[k].n.right == cols[k + 1].n.left == "NE"
    assert synth._drawn_sites(got, rt2, t) <= synth._drawn_sites(pls, rt, t)
    assert estimate(rt2.m1, rt2.m2, weights, sup, phases) < 0.85 * estimate(rt.m1, rt.m2, weights, sup, phases)


def test_router_node_count_is_per_thread(tmp_path):
    """route.nodes() counts the calling thread's search nodes only: a cell routed in another thread moves
    that thread's count, never this one's."""
    import threading
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/cclc_x1.cir")["cclc_x1"]
    seen = {}

    def other():
        n0 = route.nodes()
        synth.synth_cell(sub, r, t, geo, tmp_path / "other", png=False)
        seen["other"] = route.nodes() - n0
    mine = route.nodes()
    th = threading.Thread(target=other)
    th.start()
    th.join()
    assert seen["other"] > 0
    assert route.nodes() == mine


def test_a_cell_synthesised_among_other_threads_is_the_lone_cell(tmp_path):
    """mc synthesises a stale layout inside the study's thread pool, so several cells may be placed and routed
    by threads of one process at once. Each must come out byte for byte as when drawn alone (the sign-off's
    layout): with one node count shared by the threads, cclc_x2's placement search ran out of its caps early
    and turned the input inverter's PMOS round."""
    from concurrent.futures import ThreadPoolExecutor
    r, t, geo = synth.load_context(RULES, TMPL)
    alone = synth.synth_all([ROOT / "cells/cclc_x2.cir"], r, t, geo, tmp_path / "alone", png=False)[0]
    names = ["cclc_x1", "cclc_x2", "cclc_x4", "tgblc_x1"]

    def one(n):
        return synth.synth_all([ROOT / f"cells/{n}.cir"], r, t, geo, tmp_path / "pool", png=False)[0]
    with ThreadPoolExecutor(len(names)) as ex:
        got = {c.name: c for c in ex.map(one, names)}
    assert got["cclc_x2"].gds.read_bytes() == alone.gds.read_bytes()
