"""The supply voltages a converter may be simulated at, and the one check of every supply a user gives.

Every cell sits between two supplies: VDDL feeds the thin-oxide (sg13_lv_*) devices, VDDH the thick-oxide
(sg13_hv_*) ones. A level-up converter takes its input on VDDL and drives its output on VDDH; a down-shifter
(dnlc) the mirror, input on VDDH, output on VDDL. In both directions the allowed ranges are therefore

    VDDL in (0, min(LV_MAX, VDDH))     (LV_MAX itself allowed when VDDH is above it)
    VDDH in (VDDL, HV_MAX]

and a value outside them is not a level conversion this project characterises: VDDL at or above VDDH is neither
a level-up (input at or above the output) nor a down-shift (input at or below the output), and a supply above
the devices' rating is outside what the kit's models and the process specification cover. Every command that
takes a supply (`tide-step mc --vddl`, `tide-step size --vddl`, `python -m tide_step.studies.size --vddl`, the
benches) calls `check` before it synthesises, extracts, simulates or writes anything; the Monte Carlo runners
call it again on every point.

Ratings (the kit's documents):
- LV_MAX 1.65 V: SG13G2 Process Specification (Rev. 1.2), sections 2.1 NMOS, 2.2 PMOS and 2.3 iNMOS state the
  thin-oxide devices for V_GS <= 1.65 V (at 125 C); the kit's own 1.5 V standard-cell and IO libraries are
  characterised up to the same 1.65 V (their fast corner).
- HV_MAX 3.6 V: the same specification, sections 2.4 HV-NMOS, 2.5 HV-PMOS and 2.6 HV-iNMOS, specifies its
  thick-oxide tables for V_GS <= 3.3 V, marked "Maximum", for gate lengths of at least 0.6 um (NMOS) / 0.5 um
  (PMOS), i.e. at the nominal supply. The kit's IO cell library, the thick-oxide logic it ships, is
  characterised up to 3.6 V (its fast corner, 3.3 V + 10 %), and so is this project's fast corner
  (sim.CORNERS): 3.6 V, the highest supply the kit itself characterises, is the highest VDDH taken.
"""
from __future__ import annotations

import math

from tide_step.errors import UserError

LV_MAX = 1.65   # V, thin-oxide (sg13_lv_*) devices: VDDL
HV_MAX = 3.6    # V, thick-oxide (sg13_hv_*) devices: VDDH
RATING = {"VDDL": (LV_MAX, "the thin-oxide sg13_lv devices' rating"),
          "VDDH": (HV_MAX, "the thick-oxide sg13_hv devices' highest characterised supply")}
# direction -> (input supply, output supply)
DIRECTIONS = {"up": ("VDDL", "VDDH"), "down": ("VDDH", "VDDL")}
KIND = {"up": "a level-up converter", "down": "a down-shifter"}


def _ok(v) -> bool:
    return isinstance(v, (int, float)) and math.isfinite(v) and v > 0


def span(supply: str, vddl: float | None = None, vddh: float | None = None) -> str:
    """The allowed range of one supply as text, given the other one when it is known, e.g. '(0, 1.65] V'."""
    if supply == "VDDL":
        if vddh is not None and _ok(vddh) and vddh <= LV_MAX:
            return f"(0, {vddh:g}) V"
        return f"(0, {LV_MAX:g}] V"
    if supply == "VDDH":
        lo = vddl if vddl is not None and _ok(vddl) else 0
        return f"({lo:g}, {HV_MAX:g}] V"
    raise ValueError(f"supply {supply!r}")


def rule(supply: str, direction: str, other: float | None = None) -> str:
    """The rule behind span(): what the supply is in this direction and what bounds it."""
    inp, out = DIRECTIONS[direction]
    role = "input" if supply == inp else "output"
    other_name = "VDDH" if supply == "VDDL" else "VDDL"
    other_role = "output" if role == "input" else "input"
    at = f" = {other:g} V" if other is not None and _ok(other) else ""
    lim, why = RATING[supply]
    if supply == "VDDL":
        return (f"{KIND[direction]}'s {role} supply VDDL must be > 0, at most {lim:g} V, {why}, and below its "
                f"{other_role} supply {other_name}{at}")
    return (f"{KIND[direction]}'s {role} supply VDDH must be above its {other_role} supply {other_name}{at} and at "
            f"most {lim:g} V, {why}")


def volts(option: str, text: str, supply: str = "VDDL") -> float:
    """A supply value as the user typed it -> float; not a number: UserError naming the option and the range."""
    try:
        return float(str(text).strip())
    except ValueError:
        raise UserError(f"{option} {text!r} is not a number in volts (allowed {span(supply)})") from None


def check(vddl: float, vddh: float, direction: str = "up", given: dict[str, str] | None = None,
          where: str = "") -> tuple[float, float]:
    """Refuse a (VDDL, VDDH) pair outside the ranges above: UserError, one line naming the option (given:
    supply -> the option it came from, e.g. {"VDDL": "--vddl"}; a supply not in it is named as itself), the
    value, the allowed range and the rule. `where` ends the subject, e.g. ' at typ'. Returns the pair."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r}")
    given = given or {}
    val = {"VDDL": vddl, "VDDH": vddh}

    def refuse(supply: str):
        other = vddh if supply == "VDDL" else vddl
        v = val[supply]
        shown = f"{v:g}" if isinstance(v, (int, float)) else repr(v)
        return UserError(f"{given.get(supply, supply)} {shown} V is out of range{where}: allowed "
                         f"{span(supply, vddl, vddh)} ({rule(supply, direction, other)})")

    inp, out = DIRECTIONS[direction]
    # the user's options first, so the message names what the user typed; then the corner's own values
    order = sorted((inp, out), key=lambda s: s not in given)
    for s in order:
        if not _ok(val[s]) or val[s] > RATING[s][0]:
            raise refuse(s)
    if not vddl < vddh:
        raise refuse(order[0])
    return vddl, vddh


def least_text(v: float, decimals: int = 3) -> str:
    """A least supply (a lowest VDDL at which a yield or a conversion was shown) as text that never claims less:
    rounded up, never to nearest, to `decimals` places, and written with two places when the last one is 0
    (0.884 -> '0.884', 0.9125 -> '0.913', 0.85 -> '0.85'). The searches step in whole mV, so at the default
    three places the text is the very step that passed."""
    q = 10 ** decimals
    t = f"{math.ceil(round(v * q, 6)) / q:.{decimals}f}"
    while decimals > 2 and t.endswith("0"):
        t, decimals = t[:-1], decimals - 1
    return t
