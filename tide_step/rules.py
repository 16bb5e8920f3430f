"""Rule table read from the kit's KLayout DRC deck; every number comes from the deck files.

Main deck: rule_decks/*/*.drc and rule_decks/*.drc read `drc_rules['Key']` from
sg13g2_tech_default.json.  Extra deck: rule_decks/sg13g2_maximal.drc carries literal numbers in
`end.().output("Name", "Description = value")` and in its code (`0.27.um`).  A rule found in both
decks is one entry with both sources; differing numbers are recorded as conflicts.
"""
from __future__ import annotations

import json
import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

import yaml

from tide_step.errors import UserError

DRC = Path("libs.tech/klayout/tech/drc")
DECKS = DRC / "rule_decks"
JSON_FILE = DECKS / "sg13g2_tech_default.json"
EXTRA = DECKS / "sg13g2_maximal.drc"
LYP = Path("libs.tech/klayout/tech/sg13g2.lyp")
PARAM_SUFFIXES = ("_w", "_l", "_min", "_cr")
# rule-name prefix -> kit layer (names only; every number comes from the deck)
PREFIX_LAYER = {"Act": "Activ", "AFil": "Activ", "Gat": "GatPoly", "GFil": "GatPoly", "Cnt": "Cont",
                "CntB": "ContBar", "NW": "NWell", "PWB": "PWell", "NBL": "nBuLay", "TGO": "ThickGateOx",
                "Pas": "Passiv", "TM1": "TopMetal1", "TM2": "TopMetal2", "TV1": "TopVia1", "TV2": "TopVia2",
                "TM1Fil": "TopMetal1", "TM2Fil": "TopMetal2", "MIM": "MIM", "LBE": "LBE"}
CONDITIONS = [  # (regex on the description, condition text)
    (r"different net", "different net"), (r"same net", "same net"), (r"unrelated", "unrelated"),
    (r"not inside ThickGateOx|outside thick gate oxide", "not inside ThickGateOx"),
    (r"(?<!not )inside ThickGateOx|3\.3 ?V", "inside ThickGateOx"),
    (r"inside DigiBnd|\.digibnd", "inside DigiBnd"), (r"inside SRAM|\.SRAM", "inside SRAM"),
    (r"end cap", "end-of-line"), (r"in NWell", "in NWell"), (r"in PWell", "in PWell"),
    (r"parallel run", "wide line, parallel run"), (r"45-degree", "45-degree"), (r"abutted", "abutted tie"),
]
NUM = r"-?\d+(?:\.\d+)?"


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str
    kind: str
    layers: tuple[str, ...]
    condition: str
    description: str
    source: str
    line: int
    deck: str
    extra: dict = field(default_factory=dict, hash=False, compare=True)


class RuleTable:
    """Mapping rule name -> Rule; `path` names the file it came from (for messages)."""

    def __init__(self, rules: dict[str, Rule], path: Path | str = "<deck>"):
        self.rules, self.path = dict(sorted(rules.items())), path

    def value(self, name: str) -> float:
        if name not in self.rules:
            raise UserError(f"rule '{name}' missing from {self.path}")
        return self.rules[name].value

    def __getitem__(self, name: str) -> Rule:
        if name not in self.rules:
            raise UserError(f"rule '{name}' missing from {self.path}")
        return self.rules[name]

    def __contains__(self, name: object) -> bool:
        return name in self.rules

    def __iter__(self) -> Iterator[str]:
        return iter(self.rules)

    def __len__(self) -> int:
        return len(self.rules)


# ---------------------------------------------------------------- description -> fields
def _kind(desc: str) -> str:
    d = desc.lower()
    for words, kind in ((("ratio", "density", "coverage"), "other"), (("area", "µm²"), "area"),
                        (("enclosure",), "enclosure"), (("extension",), "extension"), (("overlap",), "overlap"),
                        (("width between", "space", "separation", "distance"), "space"),
                        (("width", "length", "size"), "width")):
        if any(w in d for w in words):
            return kind
    return "other"


def _unit(desc: str, kind: str) -> str:
    d = desc.lower()
    for words, unit in ((("density", "coverage"), "fraction"), (("number",), "count"), (("ratio",), "ratio"),
                        (("µm²", "µm2", "area"), "um^2")):
        if any(w in d for w in words):
            return unit
    return "um"


def _layers(name: str, desc: str, known: set[str]) -> tuple[str, ...]:
    """Layer of the rule prefix, then kit layer names in the description (in order of appearance)."""
    prefix = re.match(r"[A-Za-z]+\d*(?:Fil)?", name).group(0)
    m = re.fullmatch(r"(M|V)(\d)(Fil)?", prefix)
    first = f"{'Metal' if m.group(1) == 'M' else 'Via'}{m.group(2)}" if m else PREFIX_LAYER.get(prefix, prefix)
    hits = sorted((h.start(), lay) for lay in known
                  for h in re.finditer(rf"(?<![A-Za-z]){re.escape(lay)}(?![A-Za-z0-9])", desc))
    return tuple(dict.fromkeys(([first] if first in known else []) + [lay for _, lay in hits]))


def _condition(name: str, desc: str) -> str:
    text = f"{name} {desc}"
    conds = [c for rx, c in CONDITIONS if re.search(rx, text, re.I)]
    return "; ".join(dict.fromkeys(conds))


def _clean(desc: str, name: str = "") -> str:
    """Description without section number, rule name and trailing value."""
    desc = re.sub(r"^\s*[\d.]+\s+", "", desc.strip())
    desc = re.sub(rf"^(?:Rule\s+)?(?:{re.escape(name)}|[\w.#{{}}()]+(?=\s*:))\s*:?\s*", "", desc, flags=re.I)
    desc = re.sub(rf"\s*(?:is|=|:)?\s*{NUM}\s*(?:µm²|µm2|µm|μm|um|\.um|%)?\.?\s*$", "", desc)
    return re.sub(r"\s+", " ", desc).strip(" .:")


def _rel(kit: Path, p: Path) -> str:
    return p.relative_to(kit).as_posix()


def _need(kit: Path, rel: Path) -> Path:
    p = kit / rel
    if not p.exists():
        raise UserError(f"kit file not found: {p} (kit {kit})")
    return p


# ---------------------------------------------------------------- main deck (JSON values)
def _loop_numbers(lines: list[str], i: int, var: str) -> list[int] | None:
    """Values of `var` in `arr.each_with_index ... var = index + start`; None if not such a loop."""
    back = "\n".join(lines[:i + 1])
    m = re.findall(rf"\b{var}\s*=\s*(?:index\s*\+\s*(\w+)|(\w+)\s*\+\s*index)", back)
    start = m and re.findall(rf"\b{''.join(m[-1])}\s*=\s*(\d+)\s*$", back, re.M)
    arr = start and re.findall(r"(\w+)(?:\.zip\([^)]*\))?\.each_with_index", back)
    items = arr and re.findall(rf"\b{arr[-1]}\s*=\s*\[([^\]]*)\]", back)
    if not items:
        return None
    return [int(start[-1]) + k for k in range(len([x for x in items[-1].split(",") if x.strip()]))]


def _norm(name: str) -> set[str]:
    return {re.sub(r"#\{[^}]*\}", sub, name).lower().replace(".", "_") for sub in ("n", "")}


def _main_file(kit: Path, path: Path, data: dict, jlines: dict, layers: set[str], out: dict) -> None:
    rel = _rel(kit, path)
    lines = path.read_text(encoding="utf-8").splitlines()
    reads = [(i, m.group(1), line) for i, line in enumerate(lines)
             for m in re.finditer(r"drc_rules\['([^']+)'\]", line) if not line.lstrip().startswith("#")]
    keys = {k for _, k, _ in reads}
    kvars = {m.group(1): m.group(2) for line in lines if (m := re.match(r"\s*(\w+)\s*=\s*drc_rules\['([^']+)'\]", line))}
    for i, key, line in reads:
        if key not in data:
            raise UserError(f"DRC rule key '{key}' read at {rel}:{i + 1} is missing from {JSON_FILE.name}")
    for i, key, line in reads:
        if key.endswith(PARAM_SUFFIXES) and key.rsplit("_", 1)[0] in keys:
            continue  # parameter of another rule, attached below
        if not isinstance(data[key], (int, float)):
            continue  # e.g. "No value"
        # the output name: first rule-name literal after the read that matches the key
        cands = []
        for j in range(i, min(i + 80, len(lines))):
            for m in re.finditer(r"""['"]([A-Za-z][\w#{}]*\.[\w.#{}]*)['"]""", lines[j]):
                n = _norm(m.group(1))
                exact = key.lower() in n
                if exact or any(x.startswith(key.lower() + "_") for x in n):
                    cands.append((not exact, j, m.group(1)))
        _, j, tmpl = min(cands) if cands else (False, i, key.replace("_", "."))
        var = re.search(r"#\{(\w+)\}", tmpl)
        nums = _loop_numbers(lines, j, var.group(1)) if var else None
        names = ([(re.sub(r"#\{\w+\}", str(n), tmpl), n) for n in nums] if nums
                 else [(re.sub(r"_?#\{[^}]*\}", "", tmpl), None)])
        params = {}
        for pi, pkey, pline in reads:
            if pkey != key and pkey.startswith(key + "_") and pkey.endswith(PARAM_SUFFIXES) and abs(pi - i) < 8:
                expr = re.search(r"\.to_[fi]\s*([*/+-]\s*[\d.]+)", pline)
                params[pkey] = {"value": data[pkey], "json_line": jlines[pkey], "line": pi + 1,
                                **({"expr": expr.group(1).replace(" ", "")} if expr else {})}
        msg = re.search(r"['\"]\s*,\s*(?:\n\s*)?\"([^\"]+)\"", "\n".join(lines[j:j + 3]))
        msg = re.sub(r"#\{format_percent\((\w+)\)\}", r"#{\1}", msg.group(1) if msg else "")
        msg = re.sub(r"#\{(\w+)\}", lambda v: f"{data[kvars[v.group(1)]]:g}" if v.group(1) in kvars else v.group(0), msg)
        near = sorted(range(max(i - 8, 0), min(i + 8, len(lines))), key=lambda k: abs(k - i))
        comment = next((lines[k].strip(" #") for k in near
                        if (c := re.match(r"\s*#\s*(?:Rule\s+)?([\w.()]+)\s*:", lines[k]))
                        and key.lower() in _norm(c.group(1))), tmpl)
        for name, n in names:
            text = re.sub(rf"#\{{{var.group(1)}\}}", str(n), msg) if var and n is not None else msg
            desc = _clean(text if text and "#{" not in text else comment, name)
            kind = _kind(desc)
            extra = {"json_key": key, "json_line": jlines[key], "read_line": i + 1, "checked": {"main": "json"}}
            if params:
                extra["params"] = params
            if name not in out:
                out[name] = Rule(name, float(data[key]), _unit(desc, kind), kind, _layers(name, desc, layers),
                                 _condition(name, desc), desc, rel, j + 1, "main", extra)


def _json(kit: Path) -> tuple[dict, dict]:
    path = _need(kit, JSON_FILE)
    text = path.read_text(encoding="utf-8")
    try:
        data = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as e:
        raise UserError(f"{path}: not a DRC rule JSON ({e})") from e
    jlines = {}
    for n, line in enumerate(text.splitlines(), 1):
        for k in re.findall(r'"(\w+)"\s*:', line):
            jlines.setdefault(k, n)
    return data, jlines


# ---------------------------------------------------------------- extra deck (literals)
def _literals(lines: list[str], rows) -> list[tuple[int, float, bool]]:
    """(row, |number|, plain) for numbers on code lines that size something in um;
    plain = a bare `N.um` literal, else a number inside an expression such as `(0.29*0.5).um`."""
    out = []
    for k in rows:
        code = lines[k].split("#")[0]
        if ".um" not in code:
            continue
        plain = {float(x) for x in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)\.um2?\b", code)}
        out += [(k, float(x), float(x) in plain) for x in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)(?![\w])", code)
                if float(x) in plain or "(" in code]
    return out


def _extra(kit: Path, layers: set[str]) -> dict[str, Rule]:
    path = _need(kit, EXTRA)
    rel = _rel(kit, path)
    lines = path.read_text(encoding="utf-8").splitlines()
    assigns = [(i, m.group(1), line) for i, line in enumerate(lines) if (m := re.match(r"\s*(\w+)\s*=", line))]
    out: dict[str, Rule] = {}
    for i, line in enumerate(lines):
        m = re.search(r'\.output\("([^"]+)",\s*"(.*)"\)', line)
        val = m and re.search(rf"=\s*({NUM})\s*(?:µm²|µm|um|%)?\s*\.?$", m.group(2))
        if not val:
            continue  # no numeric value (e.g. "Cont must be covered with Metal1")
        name, msg = m.group(1), m.group(2)
        # the code block: from the `->` that opens it to the output line
        start = next((k for k in range(i, -1, -1) if re.match(r"\s*->", lines[k])), i)
        lits = _literals(lines, range(start, i + 1))
        if not lits:  # number in a variable named after the rule, e.g. ThickGateOx_TGO_e
            rid = re.escape(name.replace(".", "_"))
            block = "\n".join(lines[start:i + 1])
            used = {v for _, v, _ in assigns if re.search(rf"(^|_){rid}(_|$)", v)}
            if any(re.search(rf"\b{re.escape(v.split('_tmp')[0])}", block) for v in used):
                lits = _literals(lines, [k for k, v, _ in assigns if v in used and k < i])
        desc = _clean(msg, name)
        kind = _kind(desc)
        mval = float(val.group(1))
        extra: dict = {"message_value": mval, "message_line": i + 1}
        simple = sorted({v for _, v, plain in lits if plain})
        if hit := next((k for k, v, _ in lits if v == mval), None):  # the code uses the message's number
            extra.update(code_value=mval, code_line=hit + 1)
        elif len(simple) == 1:  # one plain `N.um` literal that differs from the message
            extra.update(code_value=simple[0], code_line=next(k for k, v, p in lits if p) + 1)
        elif lits:
            extra.update(code_values=simple or sorted({v for _, v, _ in lits}),
                         code_lines=sorted({k + 1 for k, _, _ in lits}), code_note="message value not found in code")
        extra["checked"] = {"extra": "code" if "code_value" in extra else "message"}
        value = extra.get("code_value", mval)
        out.setdefault(name, Rule(name, value, _unit(desc, kind), kind, _layers(name, desc, layers),
                                  _condition(name, desc), desc, rel, i + 1, "extra", extra))
    return out


_BOUND = re.compile(r"\b(min|max)(?:imum\b|\.|\b)", re.I)


def upper_bound(description: str) -> bool | None:
    """Whether a rule description states a maximum (True) or a minimum (False), by its first 'min'/'max' word
    ('Max. Metal1 density', 'Metal1 maximum width'; 'Min. and max. Via1 width' is a minimum first); None when
    it states neither."""
    m = _BOUND.search(description)
    return None if m is None else m.group(1).lower() == "max"


def stricter(a: float, b: float, *descriptions: str) -> float:
    """The stricter of two values of one rule: the smaller of a maximum, the larger of a minimum. The sense is
    that of the first description stating one (the main deck's, then the extra deck's); a rule stating neither
    (a width, a space, an enclosure) is a minimum."""
    upper = next((u for u in map(upper_bound, descriptions) if u is not None), False)
    return min(a, b) if upper else max(a, b)


def _merge(main: Rule | None, ext: Rule | None, data: dict, jlines: dict) -> Rule:
    """One entry per name; value = what the deck code checks (both decks run at sign-off: the stricter)."""
    if ext is None:
        return main
    e = dict(ext.extra)
    if main is None:  # JSON may still hold the key although the main deck never reads it
        key = next((k for k in data if k.lower() == ext.name.replace(".", "_").lower()), None)
        if key is not None and isinstance(data[key], (int, float)):
            e.update(json_key=key, json_value=float(data[key]), json_line=jlines[key], json_read_by_main=False)
        base = ext
    else:
        e = {**main.extra, **e, "checked": {**main.extra["checked"], **e["checked"]},
             "json_value": main.value, "extra_source": ext.source, "extra_line": ext.line}
        base = main
    vals = {"message": e["message_value"]}
    if "code_value" in e:
        vals["code"] = e["code_value"]
    if "json_value" in e:
        vals["json"] = e["json_value"]
    value = e.get("code_value", e["message_value"])
    if main is not None:
        value = stricter(main.value, value, main.description, ext.description)
        e["value_from"] = "stricter of main json / extra " + e["checked"]["extra"]
    if len(set(vals.values())) > 1:
        e["conflicts"] = [f"{k} {v:g}" for k, v in vals.items()]
    return Rule(base.name, value, base.unit, base.kind, base.layers, base.condition, base.description,
                base.source, base.line, "main+extra" if main else "extra", e)


def extract(kit: Path) -> RuleTable:
    kit = Path(kit)
    if not kit.is_dir():
        raise UserError(f"kit path not found: {kit}")
    for rel in (DECKS / "feol", DECKS / "beol"):
        _need(kit, rel)
    data, jlines = _json(kit)
    layers = set(re.findall(r"<name>(\w+)\.\w+</name>", _need(kit, LYP).read_text(encoding="utf-8")))
    main: dict[str, Rule] = {}
    for path in sorted((kit / DECKS).rglob("*.drc")):
        if path.name != EXTRA.name and "drc_rules[" in path.read_text(encoding="utf-8"):
            _main_file(kit, path, data, jlines, layers, main)
    ext = _extra(kit, layers)
    rules = {n: _merge(main.get(n), ext.get(n), data, jlines) for n in sorted(set(main) | set(ext))}
    return RuleTable(rules, kit / DRC)


# ---------------------------------------------------------------- YAML I/O, check, CLI
def _plain(x):
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in sorted(x.items())}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    return x


def write(table: RuleTable, path: Path) -> None:
    path = Path(path)
    doc = {"rules": [{"name": r.name, "value": r.value, "unit": r.unit, "kind": r.kind, "layers": list(r.layers),
                      "condition": r.condition, "description": r.description, "source": r.source,
                      "line": r.line, "deck": r.deck, "extra": _plain(r.extra)} for r in table.rules.values()]}
    text = yaml.safe_dump(doc, sort_keys=False, allow_unicode=True, width=200)
    tmp = None
    try:
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(tmp, path.stat().st_mode & 0o777 if path.exists() else 0o644)  # mkstemp makes 0600
        os.replace(tmp, path)
    except OSError as e:
        if tmp and os.path.exists(tmp):
            os.unlink(tmp)
        raise UserError(f"cannot write rule table {path}: {e.strerror or e}") from e


def load(path: Path) -> RuleTable:
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text(encoding="utf-8"))
        rules = {}
        for d in doc["rules"]:
            r = Rule(str(d["name"]), float(d["value"]), d["unit"], d["kind"], tuple(d["layers"]), d["condition"],
                     d["description"], d["source"], int(d["line"]), d["deck"], dict(d.get("extra") or {}))
            rules[r.name] = r
    except OSError as e:
        raise UserError(f"cannot read rule table {path}: {e.strerror or e}") from e
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as e:
        raise UserError(f"malformed rule table {path}: {e}") from e
    return RuleTable(rules, path)


def check(table_path: Path, kit: Path) -> list[str]:
    table, deck = load(table_path), extract(kit)
    msgs = []
    for name in sorted(set(table) | set(deck)):
        if name not in deck:
            msgs.append(f"{name}: in table {table_path} but not in the deck")
        elif name not in table:
            r = deck[name]
            msgs.append(f"{name}: missing from table {table_path} (deck {r.value:g} at {r.source}:{r.line})")
        elif table[name].value != deck[name].value:
            r = deck[name]
            where = f"{r.source}:{r.line}" + (f", {JSON_FILE.name}:{r.extra['json_line']}" if "json_line" in r.extra else "")
            msgs.append(f"{name}: table {table[name].value:g} deck {r.value:g} ({where})")
    return msgs


def main_extract(kit: Path, out: Path) -> int:
    table = extract(kit)
    write(table, out)
    decks: dict[str, int] = {}
    for r in table.rules.values():
        decks[r.deck] = decks.get(r.deck, 0) + 1
    conflicts = sum("conflicts" in r.extra for r in table.rules.values())
    print(f"{len(table)} rules -> {out} (" + ", ".join(f"{k} {v}" for k, v in sorted(decks.items()))
          + f"; {conflicts} with conflicting values)")
    return 0


def main_check(table: Path, kit: Path) -> int:
    msgs = check(table, kit)
    for m in msgs:
        print(m)
    if not msgs:
        print(f"{table}: all rule values match the deck")
    return 1 if msgs else 0

