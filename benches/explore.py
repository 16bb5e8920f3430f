"""Exploration sweeps behind every sizing in tide_step.circuits.upconv.SIZES (results: benches/README.md).

    .venv/bin/python benches/explore.py SWEEP[,SWEEP..] [-j N]
    SWEEP in: cclc tgblc tgblcg spblc fine skew drive drive2 (plain cells);
          isocclc isonand isochain isolpk isolen isoclamp (isolation cells, Y = A | !EN); or all
Each row: one variant, X1 load (4*Cin(inv_hv_x1)) unless stated, measured with tide_step.charz.benches.bench.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

from tide_step.charz import benches
from tide_step.circuits import upconv

J = 4
LOAD = 4 * benches.CIN_HV_X1


def one(label, topo, iso=False, p=None, drive=1, front=None, out=None, corners=("typ", "slow"), vmin=False,
        clamp=False):
    name = f"v_{topo}"
    text = upconv.cdl(topo, drive, iso, p=p, front=front, out=out, name=name)
    sp = benches.spice_of_cdl_text(text, name)
    load = 4 * drive * benches.CIN_HV_X1
    row = {"label": label, "ndev": sum(1 for l in text.splitlines() if l.startswith("M"))}
    for c in corners:
        row[c] = benches.bench(sp, name, c, load, iso=iso, has_vx=topo != "cclc")
        if iso:
            row[c + "_en"] = benches.en_bench(sp, name, c, load)
    if vmin:
        row["vmin"] = benches.lowest_vddl(sp, name, load, iso=iso)
    if clamp:
        row["clamp"] = benches.clamp_bench(sp, name, "typ", load,
                                           benches.UNCLAMPED["cclc" if topo == "cclc" else
                                                            "tg_mpk" if (p or {}).get("iso") == "mpk" else "tg"])
    return row


def ns(x):
    return "fail" if x is None or x != x else f"{x * 1e9:.3g}"


def table(rows, corners=("typ", "slow")):
    hdr = "| variant | dev | " + " | ".join(f"{c} conv | {c} tPLH ns | {c} tPHL ns | {c} I(VDDH) A=1 uA | "
                                           f"{c} I(VDDH) A=0 nA | {c} VX A=1 V | {c} E(VDDH) r/f fJ" for c in corners)
    hdr += " | VDDL min V |" if any("vmin" in r for r in rows) else " |"
    out = [hdr, "|" + "---|" * (hdr.count("|") - 1)]
    for r in rows:
        cells = [r["label"], str(r["ndev"])]
        for c in corners:
            m = r[c]
            cells += ["yes" if m["converts"] else "NO", ns(m.get("tplh")), ns(m.get("tphl")),
                      f"{m['ih_hi'] * 1e6:.3g}", f"{m['ih_lo'] * 1e9:.3g}",
                      f"{m['vx_hi']:.3f}" if "vx_hi" in m else "-",
                      f"{m['eh_r'] * 1e15:.0f}/{m['eh_f'] * 1e15:.0f}"]
        if "vmin" in r:
            cells.append("none" if r["vmin"] is None else f"{r['vmin']:.2f}")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def iso_table(rows, corners=("typ", "slow")):
    """Isolation rows: data edges (A, EN=1) and enable edges (A=0: EN fall = clamp entry, EN rise = release)."""
    hdr = ("| variant | dev | " + " | ".join(
        f"{c} conv | {c} tPLH/tPHL ns | {c} clamp/release ns | {c} I(VDDH) A=1/A=0 uA | {c} worst edge ns"
        for c in corners) + " |")
    out = [hdr, "|" + "---|" * (hdr.count("|") - 1)]
    for r in rows:
        cells = [r["label"], str(r["ndev"])]
        for c in corners:
            m, e = r[c], r[c + "_en"]
            edges = [m.get("tplh"), m.get("tphl"), e.get("t_clamp"), e.get("t_release")]
            worst = "fail" if any(x is None or x != x for x in edges) else f"{max(edges) * 1e9:.2f}"
            cells += ["yes" if m["converts"] and e["en_ok"] else "NO" if not m["converts"] else "EN: NO",
                      f"{ns(m.get('tplh'))}/{ns(m.get('tphl'))}", f"{ns(e.get('t_clamp'))}/{ns(e.get('t_release'))}",
                      f"{m['ih_hi'] * 1e6:.3g}/{m['ih_lo'] * 1e6:.3g}", worst]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def clamp_table(rows):
    out = ["| variant | EN=0 Ymin V (VDDL on) | I(VDDH) EN=0 A=1/A=0 nA | VDDL off: Ymin A=0/mid/1 V | "
           "VDDL off I(VDDH) nA | DC limit from unclamped state (Y=0), Y A=0/mid/1 V, I(VDDH) uA | forced? |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        c = r["clamp"]
        out.append(f"| {r['label']} | {c['en0_ymin']:.3f} | {c['en0_dc_ih_a1'] * 1e9:.3g}/{c['en0_dc_ih_a0'] * 1e9:.3g} | "
                   f"{c['a0_off_ymin']:.2f}/{c['amid_off_ymin']:.2f}/{c['a1_off_ymin']:.2f} | "
                   f"{c['a0_off_ih'] * 1e9:.3g} | {c['a0_dc_y']:.2f}/{c['amid_dc_y']:.2f}/{c['a1_dc_y']:.2f}, "
                   f"{c['a0_dc_ih'] * 1e6:.3g} | {'yes' if c['clamp_forced_dc'] else 'no (latch memory)'} |")
    return "\n".join(out)


def sweep(specs, **kw):
    with ThreadPoolExecutor(J) as ex:
        return list(ex.map(lambda s: one(*s[:2], **{**kw, **(s[2] if len(s) > 2 else {})}), specs))


def cclc():
    specs = []
    for lp in (0.4, 0.8, 2.0):
        for wn in (0.74, 1.0, 1.9):
            specs.append((f"MP1/2 0.30/{lp}, MN1/2 {wn}/0.45", "cclc", {"p": dict(lp=lp, wn=wn)}))
    specs.append(("paper Fig.1: Y = latch node (MP2 1.5/0.4, MN2 wide)", "cclc",
                  {"p": dict(direct=True, lp=0.4, wp=0.3, wp2=1.5, wn=1.9)}))
    specs.append(("lv input inverter 0.42/0.55 (smaller)", "cclc", {"p": dict(wni=0.42, wpi=0.55)}))
    print(table(sweep(specs, vmin=True)))


def tg(topo, key, values, extra=None):
    specs = [(f"{key}={v}", topo, {"p": {key: v, **(extra or {})}}) for v in values]
    return specs


def tgblc():
    specs = tg("tgblc", "lpt", (0.4, 1.0, 2.0, 4.0, 10.0))
    specs += [("lpt=2.0, no MNT (PMOS only)", "tgblc", {"p": dict(lpt=2.0, wnt=0)}),
              ("lpt=2.0, MNT 1.0/0.45", "tgblc", {"p": dict(lpt=2.0, wnt=1.0)}),
              ("lpt=0.4, MP1 0.3/2.0", "tgblc", {"p": dict(lpt=0.4, lp1=2.0)}),
              ("lpt=2.0, MN1 1.48", "tgblc", {"p": dict(lpt=2.0, wn1=1.48)})]
    print(table(sweep(specs, vmin=True)))


def tgblcg():
    specs = tg("tgblcg", "lpt", (0.4, 1.0, 2.0, 4.0, 10.0, 20.0))
    print(table(sweep(specs, vmin=True)))


def spblc():
    specs = tg("spblc", "lps", (0.4, 1.0, 2.0, 5.0))
    specs += [("lps=1.0, gates (TL, A)", "spblc", {"p": dict(lps=1.0, sp_gates=("TL", "A"))}),
              ("lps=1.0, gates (A, TL)", "spblc", {"p": dict(lps=1.0, sp_gates=("A", "TL"))}),
              ("lps=0.4, both diode-connected", "spblc", {"p": dict(lps=0.4, sp_gates=("D", "D"))}),
              ("lps=1.0, gates (A, diode)", "spblc", {"p": dict(lps=1.0, sp_gates=("A", "D"))}),
              ("lps=1.0, stack of 3 (gates A)", "spblc", {"p": dict(lps=1.0, nstack=3)})]
    print(table(sweep(specs, vmin=True)))


def drive():
    specs = []
    chains = {2: [(0.74, 1.5), (1.48, 3.0), (1.48, 3.0)], 4: [(0.74, 1.5), (1.48, 3.0), (2.96, 6.0)]}
    for topo in upconv.TOPOLOGIES:
        for d in (2, 4):
            for f in (1, 2):
                specs.append((f"{topo} X{d} front x{f}, one output inverter", topo, {"drive": d, "front": f,
                              "out": [upconv.INV2 if d == 2 else upconv.INV4], "p": dict(wp=0.3 / f) if topo == "cclc" else {}}))
            specs.append((f"{topo} X{d} front x1, 3-stage output {chains[d]}", topo,
                          {"drive": d, "front": 1, "out": chains[d]}))
    print(table(sweep(specs)))


def drive2():
    specs = [(f"cclc X4 front x{f} (MN1/2 only), one output inverter", "cclc",
              {"drive": 4, "front": f, "out": [upconv.INV4], "p": dict(wp=0.3 / f)}) for f in (2, 3, 4)]
    specs += [(f"cclc X4 latch x{f} (MN1/2 {1.9 * f:.2f}, MP1/2 {0.3 * f:.2f}), one output inverter", "cclc",
               {"drive": 4, "front": f, "out": [upconv.INV4], "p": dict(wp=0.3)}) for f in (2, 3)]
    specs += [(f"cclc X2 latch x2 (MN1/2 3.8, MP1/2 0.6), one output inverter", "cclc",
               {"drive": 2, "front": 2, "out": [upconv.INV2], "p": dict(wp=0.3)})]
    specs += [(f"{t} X2 front x1, 3-stage output [INV1, INV1, INV2]", t,
               {"drive": 2, "out": [upconv.INV1, upconv.INV1, upconv.INV2]}) for t in ("tgblc", "spblc")]
    print(table(sweep(specs)))


# ---- isolation cells, Y = A | !EN (EN=0 clamps Y=1) --------------------------------------------------------
S1 = (0.30, 0.30)      # minimum hv inverter (N, P) after the NAND2: the clamp pull-up MPK charges its gate
S2 = (0.50, 0.60)


def isocclc():
    """CCLC: lv ENB inverter + lv NOR2 + lv inverter in front of the latch; NOR2 series PMOS and ENB sizes;
    the forced-clamp option (hv EN inverter with a weak pull-up, NMOS on B)."""
    specs = []
    for d in (1, 4):
        for wpn in (1.12, 2.24):
            for nb in ((0.74, 1.12), (0.42, 0.55)):
                specs.append((f"cclc_iso X{d}, NOR2 series P {wpn}, ENB inverter {nb[0]}/{nb[1]}", "cclc",
                              {"iso": True, "drive": d, "p": dict(wpn=wpn, wnb=nb[0], wpb=nb[1])}))
    for lpk in (10.0, 40.0):
        specs.append((f"cclc_iso X1 forced: MPK 0.3/{lpk} + MNK, MNF on B", "cclc",
                      {"iso": True, "p": dict(wpk=0.3, lpk=lpk), "clamp": True}))
    specs.append(("cclc_iso X1 chosen (latched clamp)", "cclc", {"iso": True, "clamp": True}))
    rows = sweep(specs)
    print(iso_table(rows))
    print()
    print(clamp_table([r for r in rows if "clamp" in r]))


def isonand():
    """TG family (TGBLC X1, MPK 0.3/4, VX path L 2.0): the NAND2 and the first inverter after it."""
    base = dict(lpk=4.0, lpt=2.0, iso="mpk")
    specs = []
    for wnn, wpn in ((1.48, 1.5), (1.48, 0.75), (1.48, 0.5), (0.74, 0.5), (0.74, 0.3), (0.5, 0.3)):
        specs.append((f"NAND2 N {wnn} (each) / P {wpn}, then {S1}, INV1", "tgblc",
                      {"iso": True, "p": dict(base, wnn=wnn, wpn=wpn), "out": [S1, upconv.INV1]}))
    for ch in ([upconv.INV1, upconv.INV1], [S2, upconv.INV1], [(0.74, 0.30), upconv.INV1]):
        specs.append((f"NAND2 N 0.74 / P 0.3, then {ch[0]}, INV1", "tgblc",
                      {"iso": True, "p": dict(base, wnn=0.74, wpn=0.3), "out": ch}))
    specs.append(("NAND2 N 1.48 / P 1.5 drives Y directly (8 devices)", "tgblc",
                  {"iso": True, "p": dict(base, wnn=1.48, wpn=1.5), "out": []}))
    for lpf in (0.4, 1.0):
        specs.append((f"NAND2 N 0.74 / P 0.3, {S1}, INV1 + regenerative MPF 0.3/{lpf} (gate Z2) on Z1", "tgblc",
                      {"iso": True, "p": dict(base, wnn=0.74, wpn=0.3, wpf=0.3, lpf=lpf), "out": [S1, upconv.INV1]}))
    specs.append(("NAND2 N 0.74 / P 0.3, S1, INV1, MPK 0.3/40 + lv ENB inverter and MNC 0.74 (gate ENB) on AN",
                  "tgblc", {"iso": True, "p": dict(wnn=0.74, wpn=0.3, lpk=40.0, lpt=2.0, lvc=0.74, iso="mpk"), "out": [S1, upconv.INV1]}))
    print(iso_table(sweep(specs)))


def isochain():
    """TG family X2 / X4 (TGBLC L(MPT) 2.0, NAND2 N 0.74 / P 0.3, MPK 0.3/4): the inverters after the NAND2."""
    p = dict(lpk=4.0, lpt=2.0, iso="mpk")
    chains = {2: ([S1, upconv.INV2], [S2, upconv.INV2], [upconv.INV1, upconv.INV2], [S1, upconv.INV1, upconv.INV1, upconv.INV2]),
              4: ([S1, upconv.INV4], [S2, upconv.INV4], [(1.0, 2.0), upconv.INV4], [upconv.INV1, upconv.INV4],
                  [S1, upconv.INV1, upconv.INV2, upconv.INV4], [S1, S2, upconv.INV1, upconv.INV4])}
    specs = [(f"tgblc_iso X{d}: NAND2, " + ", ".join(str(s) for s in ch), "tgblc",
              {"iso": True, "drive": d, "p": p, "out": list(ch)}) for d in (2, 4) for ch in chains[d]]
    print(iso_table(sweep(specs)))


def isolpk():
    """The clamp pull-up MPK (W 0.3): length -> clamp entry time against the static current with A=0, EN=1
    (TGBLC L(MPT) 2.0, chosen NAND2 and chains)."""
    specs = [(f"tgblc_iso X{d} MPK 0.3/{l}", "tgblc", {"iso": True, "drive": d, "p": dict(lpk=l, lpt=2.0, iso="mpk")})
             for d in (1, 2, 4) for l in (2.0, 2.5, 2.8, 3.0, 3.2, 3.5, 4.0, 6.0, 10.0, 40.0)]
    print(iso_table(sweep(specs)))


def isolen():
    """VX-path length of the isolation cells (chosen NAND2, chains and MPK: the release-2 iso="mpk" cells), every drive."""
    specs = []
    for topo, key, vals in (("tgblc", "lpt", (1.8, 2.0, 2.2, 2.4)), ("tgblcg", "lpt", (2.5, 3.0, 3.2, 3.4, 3.6)),
                            ("spblc", "lps", (1.0, 1.1, 1.2, 1.3))):
        specs += [(f"{topo}_iso X{d} {key}={v}", topo, {"iso": True, "drive": d, "p": {key: v, "iso": "mpk"}})
                  for v in vals for d in (1, 2, 4)]
    print(iso_table(sweep(specs)))


def isoclamp():
    """The chosen isolation cells (X1): clamp with VDDL on / off, forced or latched."""
    rows = sweep([(f"{t}_iso X1 (chosen)", t, {"iso": True, "clamp": True}) for t in upconv.TOPOLOGIES])
    print(clamp_table(rows))


def fine():
    specs = []
    for topo, key, vals in (("tgblc", "lpt", (2.0, 2.4, 2.8)), ("tgblcg", "lpt", (2.0, 2.5, 3.0)),
                            ("spblc", "lps", (1.0, 1.2, 1.4))):
        specs += [(f"{topo} {key}={v}", topo, {"p": {key: v}}) for v in vals]
    print(table(sweep(specs)))


def skew():
    specs = []
    for topo in ("tgblc", "spblc", "cclc"):
        for o in ((0.74, 1.5), (1.1, 1.5), (1.48, 1.5), (1.48, 3.0)):
            specs.append((f"{topo} X1 back inverter N {o[0]} / P {o[1]}", topo, {"out": [o]}))
    print(table(sweep(specs)))


if __name__ == "__main__":
    if "-j" in sys.argv:
        J = int(sys.argv[sys.argv.index("-j") + 1])
    which = sys.argv[1]
    every = ["cclc", "tgblc", "tgblcg", "spblc", "fine", "skew", "drive", "drive2",
             "isocclc", "isonand", "isochain", "isolpk", "isolen", "isoclamp"]
    for name in every if which == "all" else which.split(","):
        print(f"\n### {name}\n")
        globals()[name]()

