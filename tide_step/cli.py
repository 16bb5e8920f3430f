"""Thin command-line front end: each subcommand hands its arguments to one stage module."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tide_step import supply
from tide_step.errors import UserError


class _Parser(argparse.ArgumentParser):
    """argparse that reports a bad argument on one line (exit 2), without the usage block. Every option's help
    ends with its default as the parser holds it ('(default: 200)'), so no help text states a literal default by
    hand; an option whose default is computed (None in the parser) says in its own help what is taken, and
    tests/test_help_claims.py checks each such sentence against the code."""

    def _add_action(self, action):
        h = action.help or ""
        if action.option_strings and action.default not in (None, False, argparse.SUPPRESS) and "default" not in h:
            action.help = (h + " " if h else "") + "(default: %(default)s)"
        return super()._add_action(action)

    def error(self, message: str):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} -h)\n")


def positive_int(v: str) -> int:
    try:
        n = int(v)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{v!r} is not a whole number") from None
    if n <= 0:
        raise argparse.ArgumentTypeError(f"{v} must be > 0")
    return n


def positive_float(v: str) -> float:
    try:
        x = float(v)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{v!r} is not a number") from None
    if not x > 0 or x == float("inf"):
        raise argparse.ArgumentTypeError(f"{v} must be a finite number > 0")
    return x


def supply_volts(name: str):
    """argparse type of a supply option: any number (its range depends on the other supply and is checked by
    tide_step.supply.check in the command, before anything runs); not a number: one line with the range."""
    def parse(v: str) -> float:
        try:
            return float(v)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{v!r} is not a number in volts (allowed {supply.span(name)}, "
                                             f"{supply.rule(name, 'up')})") from None
    parse.__name__ = "volts"
    return parse


def fraction(v: str) -> float:
    x = positive_float(v)
    if x > 1:
        raise argparse.ArgumentTypeError(f"{v} must be a fraction in (0, 1]")
    return x


def _rules(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("rules", help="extract or check the rule table read from the kit's KLayout DRC deck")
    rsub = p.add_subparsers(dest="action", required=True)
    ex = rsub.add_parser("extract", help="read the kit's DRC deck and write the rule table (YAML)",
                         description="Read libs.tech/klayout/tech/drc (main deck + sg13g2_tech_default.json, "
                                     "and the extra deck sg13g2_maximal.drc) and write one table: rule name, value, "
                                     "kind, layers, condition, source file and line.")
    ex.add_argument("kit", type=Path, help="the kit root, e.g. $PDK_ROOT/ihp-sg13g2")
    ex.add_argument("-o", "--output", type=Path, required=True, help="YAML file to write")
    ck = rsub.add_parser("check", help="re-read the deck and fail on any value that differs from the table")
    ck.add_argument("table", type=Path, help="rule table YAML written by 'rules extract'")
    ck.add_argument("kit", type=Path, help="the kit root, e.g. $PDK_ROOT/ihp-sg13g2")


def _synth(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("synth", help="turn CDL netlists into DRC-clean GDS cells on a template",
                       description="For each .SUBCKT in each CDL file: fold, order into diffusion strips, "
                                   "draw gates/contacts/Metal1/Metal2, write <output>/<cell>.gds and a PNG preview.")
    p.add_argument("netlists", type=Path, nargs="+", help="CDL files (sg13_lv_*/sg13_hv_* devices)")
    p.add_argument("--rules", type=Path, required=True, help="rule table from 'rules extract'")
    p.add_argument("--template", type=Path, required=True, help="row template, e.g. tmpl/two_rail.yaml")
    p.add_argument("-o", "--output", type=Path, required=True, help="output folder (GDS, PNG)")
    p.add_argument("--no-png", action="store_true", help="skip the PNG preview")


def _mc(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("mc", help="extract a cell and run an ngspice Monte Carlo (mismatch) in one session",
                       description="Extract build/cells/CELL.gds with Magic (unless --schematic) and run all samples "
                                   "of each (corner, VDDL) point in one ngspice session with the kit's mismatch "
                                   "models: fraction that converts (95 % Clopper-Pearson), tPLH/tPHL, static "
                                   "currents, energy, VX. Results go to build/mc/ as CSV + JSON. Extracted netlists simulate with "
                                   "the kit MOS pre_layout=0, schematics with the kit default. sg13g2_LevelUp is "
                                   "cut from the kit's sg13g2_io.gds and extracted the same way (tide_step.charz.kitref).")
    p.add_argument("cell", help="cell name, e.g. spblc_x1 (netlist cells/CELL.cir, layout build/cells/CELL.gds), "
                        "or sg13g2_LevelUp (the kit's reference)")
    p.add_argument("--samples", type=positive_int, default=200)
    p.add_argument("--corner", default="typ", help="comma list of typ, slow, fast")
    p.add_argument("--seed", type=int, default=1, help="the same seed gives the same samples")
    p.add_argument("--schematic", action="store_true", help="simulate the CDL instead of the extracted layout")
    p.add_argument("--process", action="store_true",
                   help="add global process variation (the kit's mos_tt_stat; typ corner only) to mismatch")
    p.add_argument("--vddl", type=supply_volts("VDDL"),
                   help=f"input supply in V: > 0, at most {supply.LV_MAX:g} V (the thin-oxide devices' rating) and "
                        "below the corner's VDDH (default: the corner's nominal)")
    p.add_argument("--vddl-search", action="store_true", help="bisect (to 10 mV or finer, in whole-mV steps) for the lowest VDDL that converts")
    p.add_argument("--yield", dest="target", type=fraction, default=0.99, help="fraction that must convert (search)")
    p.add_argument("--load", type=positive_float,
                   help="output load in F (default: 4 x the input capacitance of inv_hv_x1, measured at typ, per "
                        "unit drive of the cell, about 19.6 fF per unit: the Monte Carlo study's load; the result "
                        "line prints the load taken)")
    p.add_argument("-j", "--jobs", type=positive_int, default=1, help="independent points (corners) in parallel")
    p.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the CDL sources")
    p.add_argument("--build", type=Path, default=Path("build"), help="build folder (cells/ inside, mc/ written)")
    p.add_argument("--rules", type=Path, default=Path("rules/sg13g2.yaml"),
                   help="rule table for synthesising the cell when its layout is missing or older than its netlist")
    p.add_argument("--template", type=Path, default=Path("tmpl/two_rail.yaml"), help="row template (synthesis)")


def _views(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("views", help="LEF, Liberty per corner (own ngspice characterisation), Verilog, datasheets",
                       description="For every signed-off cell with a GDS in --cells: LEF (views/tide_step.lef), "
                                   "Liberty per corner characterised with ngspice on the Magic-extracted netlist "
                                   "(views/tide_step_<corner>.lib), behavioural Verilog (views/tide_step.v) and a "
                                   "one-page datasheet per cell with the databook (build/datasheets/<cell>.pdf/.png, "
                                   "tide_step_databook.pdf).")
    p.add_argument("--corner", default="typ", help="comma-separated corners from sim.CORNERS, e.g. typ,slow")
    p.add_argument("-j", "--jobs", type=positive_int, default=4, help="parallel ngspice processes")
    p.add_argument("--cells", type=Path, default=Path("build/cells"), help="folder with the cells' GDS and CDL")
    p.add_argument("-o", "--output", type=Path, default=Path("views"), help="output folder")
    p.add_argument("--template", type=Path, default=Path("tmpl/two_rail.yaml"),
                   help="row template (LEF SITE); checked against the rule table and every cell's layout")
    p.add_argument("--rules", type=Path, default=Path("rules/sg13g2.yaml"), help="rule table (template check)")
    p.add_argument("--netlists", type=Path, nargs="+", default=None,
                   help="source CDLs with the *.TIDE function lines (default cells/*.cir)")
    p.add_argument("--signoff", type=Path, default=Path("reports/signoff.md"),
                   help="sign-off report: only cells with 0 DRC markers and an LVS match are taken "
                        "('none': every GDS in --cells)")
    p.add_argument("--table", type=positive_int, default=None,
                   help="NLDM table points per axis (slew x load) of every file written; default 4 at typ, 3 at slow, "
                        "fast and every VDDL-sweep point (tide_step.charz.tables.table_points)")
    p.add_argument("--work", type=Path, default=Path("build/views"), help="scratch folder (extracted netlists)")
    p.add_argument("--datasheets", type=Path, default=Path("build/datasheets"),
                   help="folder for the one-page datasheets (PDF + PNG per cell, databook); 'none' skips them")
    p.add_argument("--study", type=Path, default=Path("reports/mc_study.json"),
                   help="Monte Carlo study results shown on the converters' datasheets")


def _size(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("size", help="mismatch-aware sizing until the Monte Carlo yield holds at a target VDDL",
                       description="Re-size, re-synthesise, re-extract and Monte-Carlo cells/CELL.cir until >= --yield "
                                   "of the samples convert at --vddl on every corner (tide_step/studies/size.py explains the "
                                   "method); writes cells/<topo>_lv_x<n>.cir when met.")
    p.add_argument("cell", help="cell name, e.g. cclc_x1 (cells/CELL.cir)")
    p.add_argument("--vddl", default="0.85", help="target VDDL, one value or one per corner (e.g. 0.85,0.90); "
                        "0.3 V to 1.1 x the corner's nominal VDDL, within the supply ranges of tide_step.supply")
    p.add_argument("--corner", default="typ,slow", help="comma list of typ, slow, fast")
    p.add_argument("--yield", dest="target", type=float, default=0.99, help="fraction that must convert, in (0, 1)")
    p.add_argument("--samples", type=int, default=200)
    p.add_argument("--seed", type=int, default=1, help="the same seed gives the same samples and the same steps")
    p.add_argument("--method", choices=("mismatch", "sweep"), default="mismatch",
                   help="mismatch-aware step (default) or the plain width sweep (comparison)")
    p.add_argument("--max-iter", type=int, default=10)
    p.add_argument("--no-write", action="store_true", help="do not write cells/<topo>_lv_x<n>.cir")
    p.add_argument("-j", "--jobs", type=int, default=3, help="parallel ngspice processes")
    p.add_argument("--cells", type=Path, default=Path("cells"))
    p.add_argument("--build", type=Path, default=Path("build"))
    p.add_argument("--rules", type=Path, default=Path("rules/sg13g2.yaml"))
    p.add_argument("--template", type=Path, default=Path("tmpl/two_rail.yaml"))


def parser() -> _Parser:
    """The `tide-step` command line: every subcommand with its options."""
    ap = _Parser(prog="tide-step", description=
                                 "Generate IHP SG13G2 level-converter cells from CDL netlists and the kit's rule deck.")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    _rules(sub)
    _synth(sub)
    _views(sub)
    _mc(sub)
    _size(sub)
    p = sub.add_parser("signoff", add_help=False, help="synth + kit DRC/LVS + template/abutment check of every cell "
                       "(python -m tide_step.signoff; `tide-step signoff -h` for its options)")
    p.add_argument("args", nargs=argparse.REMAINDER)
    return ap


def main(argv: list[str] | None = None) -> int:
    ap = parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["signoff"]:   # its options are its own (argparse REMAINDER drops a leading option)
        from tide_step.signoff import run as signoff
        return guard(lambda: signoff.main(argv[1:]))
    args = ap.parse_args(argv)
    return guard(lambda: _dispatch(args))


def _dispatch(args) -> int:
    if args.cmd == "signoff":
        from tide_step.signoff import run as signoff
        return signoff.main(args.args)
    if args.cmd == "rules":
        from tide_step import rules
        if args.action == "extract":
            return rules.main_extract(args.kit, args.output)
        return rules.main_check(args.table, args.kit)
    if args.cmd == "synth":
        from tide_step.layout import synth
        return synth.main(args.netlists, args.rules, args.template, args.output, png=not args.no_png)
    if args.cmd == "views":
        from tide_step.views import build as views
        return views.main_views([c.strip() for c in args.corner.split(",") if c.strip()], args.cells,
                                args.output, args.jobs, args.template,
                                args.netlists or sorted(Path("cells").glob("*.cir")),
                                args.signoff, args.work, args.table,
                                None if str(args.datasheets).lower() == "none" else args.datasheets, args.study,
                                args.rules)
    if args.cmd == "mc":
        from tide_step.charz import mc
        return mc.main(args.cell, args.samples, args.corner.split(","), args.seed, args.schematic, args.vddl,
                       args.vddl_search, args.target, args.jobs, args.load, args.cells, args.build,
                       args.process, args.rules, args.template)
    if args.cmd == "size":
        from tide_step.studies import size
        return size.main_size(args.cell, args.vddl, args.corner, args.target, args.samples, args.seed, args.jobs,
                              args.cells, args.build, args.rules, args.template, args.method, not args.no_write,
                              args.max_iter)
    return 1


def guard(fn) -> int:
    """Run a command; bad input ends as one line on stderr and exit 2, never a traceback."""
    try:
        return fn()
    except UserError as e:
        print(f"tide-step: error: {one_line(e)}", file=sys.stderr)
        return 2
    except OSError as e:   # a file or folder the user named cannot be read or written
        where = f"{e.filename}: " if getattr(e, "filename", None) else ""
        print(f"tide-step: error: {where}{e.strerror or e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("tide-step: interrupted", file=sys.stderr)
        return 130
    except RuntimeError as e:   # a tool (ngspice, magic, klayout) failed: not the user's input
        print(f"tide-step: tool failure: {one_line(e)}", file=sys.stderr)
        return 1


def one_line(e: Exception) -> str:
    """The message on one line (tool output tails are joined with ' | ')."""
    return " | ".join(ln.strip() for ln in str(e).splitlines() if ln.strip())


if __name__ == "__main__":
    sys.exit(main())
