"""Cells that stay safe with one supply off: each circuit measure of the converters, removed from the committed
schematic, brings back the half-powered fault it is there for, and the committed cell meets the target on the
same bench (tide_step.charz.seq; the extracted figures of every cell at every corner are
reports/power_sequencing.md)."""
import re

import pytest

from conftest import case_text, case_yaml

from tide_step.charz import benches, seq
from tide_step.circuits import upconv
from tide_step.studies import sequencing as S


def _without(cell: str, device: str) -> str:
    text = benches.spice_of_cell(cell)
    out = re.sub(rf"(?m)^X{device} .*\n", "", text)
    assert out != text, f"{cell} has no device {device}"
    return out


def _dut(cell: str, text: str) -> seq.Dut:
    down = cell.startswith("dnlc")
    iso = "_iso_" in cell
    return seq.Dut(cell, text, "down" if down else "up", iso=iso, latched=iso and not cell.startswith(("tg", "sp")))


# cell, the measure (device), the corner where its fault is largest, the supply that goes off
REMOVED = case_yaml("power_safe/measures_removed.yaml")
HALF = [(m["cell"], m["remove"], m["corner"], m["supply_off"]) for m in REMOVED["keepers"]]


@pytest.mark.parametrize("cell,device,corner,off", HALF, ids=[f"{c}-{d}" for c, d, _, _ in HALF])
def test_keeper_holds_the_half_powered_current_under_the_limit(kit, cell, device, corner, off):
    with_k = S.half_current(seq.holds(_dut(cell, benches.spice_of_cell(cell)), corner, off))
    without = S.half_current(seq.holds(_dut(cell, _without(cell, device)), corner, off))
    assert with_k[0] <= S.LIMIT_A, with_k
    assert without[0] > 1e3 * S.LIMIT_A, f"without {device} the fault comes back (uA level): {without}"


def test_cmlc_keeper_holds_the_clamp_with_vddl_off(kit, tmp_path):
    """cmlc_iso_x1 at slow (where the unkept Q leaks away within about 0.1 ms): the committed cell loses its clamp
    with VDDL off (its keeper does not route on the template yet: an open row of reports/open_figures.md); the
    circuit with the keeper MNK (upconv SIZES["cmlc"] wk) keeps it and also powers up clamped."""
    cell = "cmlc_iso_x1"
    bad = seq.holds(_dut(cell, benches.spice_of_cell(cell)), "slow", "VDDL")
    assert S.clamp_class(bad, "slow") == "lost"
    (tmp_path / f"{cell}.cir").write_text(upconv.cdl("cmlc", 1, iso=True, p={"wk": 0.30}))
    text = benches.spice_of_cell(cell, tmp_path)
    assert "XMNK " in text
    hs = seq.holds(_dut(cell, text), "slow", "VDDL")
    assert S.clamp_class(hs, "slow") == "latched+pwrup"
    assert S.clamp_figure(hs, [], "slow", latched=True)[0] <= S.LIMIT_FRAC


def test_cclc_power_up_capacitor_brings_the_latch_up_clamped(kit):
    """cclc_iso_x1, VDDH ramped up with VDDL off: with MPD (gate capacitance C -> VDDH) the latch comes up at
    Y = VDDH, the clamp value; without it at Y = 0."""
    m = next(m for m in REMOVED["power_up"] if m["cell"] == "cclc_iso_x1")
    cell, corner, off = m["cell"], m["corner"], m["supply_off"]
    up = [r for r in seq.holds(_dut(cell, benches.spice_of_cell(cell)), corner, off) if r["state"] == "pwrup"]
    bad = [r for r in seq.holds(_dut(cell, _without(cell, m["remove"])), corner, off) if r["state"] == "pwrup"]
    assert up and bad
    assert min(r["dc_y"] for r in up) > 0.9 * 3.3
    assert max(r["dc_y"] for r in bad) < 0.1 * 3.3


def test_cclc_keeper_gated_by_c_keeps_y_up_on_a_fast_vddh_ramp(kit, tmp_path):
    """cclc_iso_x1 at fast, VDDH ramped in 10 ns with VDDL off: MKB gated by C (which comes up with VDDH through
    MPD) pulls B down during the ramp and Y follows VDDH; gated by Y (the earlier cells) it waits for Y, B rides
    up with VDDH and Y lags far below it (schematic clamp figure 0.03 against 0.73; extracted 0.04 against 0.85,
    reports/power_sequencing.md)."""
    cell = "cclc_iso_x1"

    def figure(text: str) -> float:
        return S.clamp_figure([], seq.ramps(_dut(cell, text), "fast", 10e-9), "fast", latched=True)[0]

    assert " C DN " in next(ln for ln in benches.spice_of_cell(cell).splitlines() if ln.startswith("XMKB "))
    (tmp_path / f"{cell}.cir").write_text(upconv.cdl("cclc", 1, iso=True, p={"kgate": "Y"}))
    old = benches.spice_of_cell(cell, tmp_path)
    assert " Y DN " in next(ln for ln in old.splitlines() if ln.startswith("XMKB "))
    assert figure(benches.spice_of_cell(cell)) <= S.LIMIT_FRAC
    assert figure(old) > 0.5


def test_tg_isolation_draws_no_enable_current(kit, tmp_path):
    """tgblc_iso_x1 enabled with A = 0: the clamp computed on the VDDL side draws nothing beyond the TG front's
    designed current; the earlier hv clamp PMOS (gate EN at 1.2 V, source at 3.3 V) drew microamperes."""
    cell = "tgblc_iso_x1"
    on = seq.on_states(_dut(cell, benches.spice_of_cell(cell)), "typ")
    en = max(r["il"] + r["ih"] for r in on if r["en"] == 1 and not r.get("designed"))
    assert en <= S.LIMIT_A
    p = {**upconv.SIZES["tgblc"], "iso": "mpk"}
    (tmp_path / f"{cell}.cir").write_text(upconv.cdl("tgblc", 1, iso=True, p=p))
    text = benches.spice_of_cell(cell, tmp_path)
    assert "XMPK " in text
    on_old = seq.on_states(_dut(cell, text), "typ")
    en_old = max(r["il"] + r["ih"] for r in on_old if r["en"] == 1 and not r.get("designed"))
    assert en_old > 1e3 * S.LIMIT_A, "the hv clamp PMOS of the earlier cells drew microamperes"


def test_sized_cells_keep_the_power_sequencing_devices():
    """The mismatch-aware sizing (tide_step.studies.size) freezes the keepers and the power-up capacitor: every
    such device of a converter's X1 cell is in its *_lv_x1 variant with the same W and L."""
    from tide_step.netlist import parse_cdl
    from tide_step.studies import size
    checked = 0
    for topo in ("cclc", "cmlc", "tgblc", "tgblcg", "spblc"):
        x1 = parse_cdl(benches.CELLS / f"{topo}_x1.cir")[f"{topo}_x1"]
        lv = parse_cdl(benches.CELLS / f"{topo}_lv_x1.cir")[f"{topo}_lv_x1"]
        got = {d.name: d for d in lv.devices}
        for d in x1.devices:
            if d.name in size.SEQUENCING_DEVICES:
                assert d.name in got, f"{topo}_lv_x1 lost {d.name}"
                assert (got[d.name].w, got[d.name].l) == (d.w, d.l), (topo, d.name)
                checked += 1
    assert checked >= 2, "cclc_x1 has MKB and MPD"


@pytest.mark.parametrize("kgate", ["C", "Y"])
def test_ramp_clamp_figure_agrees_with_an_independent_deck(kit, tmp_path, kgate):
    """cclc_iso_x1 (schematic, fast), VDDH ramped 0 -> 3.6 V in 10 ns with VDDL, A and EN at 0 V: the bench's clamp
    figure of that ramp against a transient of our own written here, max (VDDH(t) - Y) / 3.6 V from VDDH at half
    its value to 300 ns later. With the keeper gated by C the figure is small, gated by Y (the earlier cells) large;
    the bench must agree with the deck on both (a finer time step here: within 0.05 + 15 %). The deck is
    tests/cases/power_safe/ramp_deck.sp."""
    cell = "cclc_iso_x1"
    (tmp_path / f"{cell}.cir").write_text(upconv.cdl("cclc", 1, iso=True, p={"kgate": kgate}))
    text = benches.spice_of_cell(cell, tmp_path)
    r = next(x for x in seq.ramps(_dut(cell, text), "fast", 10e-9) if x["key"] == "up:VDDH>VDDL/A=low/EN=low")
    from tide_step.charz import sim
    vh = sim.CORNERS["fast"][3]
    deck = case_text("power_safe/ramp_deck.sp", cell=cell, kgate=kgate, models=sim.model_lines('fast'), netlist=text,
                     vh=vh)
    own = sim.run(deck)["dmax"] / vh
    assert r["clamp_err"] == pytest.approx(own, abs=0.05, rel=0.15), (r["clamp_err"], own)
    if kgate == "C":
        assert own <= 0.10
    else:
        assert own > 0.5
