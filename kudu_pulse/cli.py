"""kudu-pulse: build PCells and cells, run the kit's DRC and LVS on them.

  kudu-pulse pcell NAME key=value ... -o OUT.gds --netlist OUT.cdl [--rules TABLE]
  kudu-pulse pcell --list
  kudu-pulse drc FILE.gds [--cell NAME]
  kudu-pulse lvs FILE.gds NETLIST.cdl [--cell NAME] [--ports "A B ..."]
                                by pin name, then the cell instanced by position in
                                its declared port order (a library cell's Verilog model)
  kudu-pulse sweep CASES.toml -o DIR [--rules TABLE]
  kudu-pulse cells [--list] [NAME ...] [-o DIR]
  kudu-pulse char [-o DIR] [--corners tt ss] [--publish]
                                extract, characterize; Liberty and datasheets
  kudu-pulse extraction [--cells DIR] [--library DIR] [-o DIR] [--publish]
                                Magic beside klayout-pex on every characterized cell
  kudu-pulse check-liberty FILE.lib --corner tt|ss [--library DIR | --spice FILE] [--gds FILE]
                                [--datasheets DIR] [--readme FILE] [--models DIR] [--cells CELL ...]
                                every entry against ngspice decks of its own, areas against the layout,
                                the Verilog models' delays against the file in Icarus
  kudu-pulse targets [--library DIR] [-o FILE] [--targets TABLE] [--publish]
                                measure targets.toml on the characterized library, find the
                                promises of the specification not built yet: UNMET.md
  kudu-pulse build              every cell and view into build/ (what `make cells` runs)
  kudu-pulse block [-o DIR] [--cells-dir DIR] [-j N] [--publish]
                                the test block flow/ through OpenROAD, DRC, LVS, simulation
                                (exit 2 when a step did not run to its end; --publish: the
                                README's block figures from its report)

Exit status: 0 success, 1 a check failed (DRC errors, LVS mismatch), 2 bad input
(a parameter, a missing or unreadable file), a missing kit ($PDK_ROOT/ihp-sg13g2)
or tool, or a DRC/LVS deck that did not run to its end.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .markers import MarkersMissing
from .rules import RuleError, load
from .signoff.kit import DeckFailed, KitMissing, ToolMissing, pdk_root
from .targets import TARGETS, TargetError

BUILD = Path("build")


class InputMissing(RuntimeError):
    """An input file (GDS, netlist, cases, rule table) that does not exist or cannot be read."""


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    try:
        return args.run(args)
    # bad input, no kit or tool (nothing written), or a deck that gave no verdict
    # (neither clean nor a violation): say why
    except (RuleError, TargetError, MarkersMissing, KitMissing, ToolMissing, InputMissing, DeckFailed) as e:
        print(f"kudu-pulse: error: {e}", file=sys.stderr)
        return 2


def _readable(*paths: Path | None) -> None:
    """Each given input is a file this process can read (None: not given), checked
    before anything is written; InputMissing names the first that is not."""
    for path in filter(None, paths):
        if not path.exists():
            raise InputMissing(f"input {path} does not exist")
        if not path.is_file():
            raise InputMissing(f"input {path} is not a file")
        try:
            path.open("rb").close()
        except OSError as e:
            raise InputMissing(f"input {path} cannot be read: {e.strerror}") from None


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="kudu-pulse", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(required=True, metavar="COMMAND")

    pc = sub.add_parser("pcell", help="build one PCell instance (or --list them)")
    pc.add_argument("name", nargs="?")
    pc.add_argument("params", nargs="*", metavar="key=value")
    pc.add_argument("-o", "--output", type=Path)
    pc.add_argument("--netlist", type=Path)
    pc.add_argument("--cell", help="cell name in the GDS (default: the PCell name)")
    pc.add_argument("--placement", type=Path, help="where to write the placement file "
                                                   "(default: beside the GDS)")
    pc.add_argument("--rules", type=Path)
    pc.add_argument("--list", action="store_true", help="print each PCell with its parameters")
    pc.set_defaults(run=_pcell)

    drc = sub.add_parser("drc", help="the kit's DRC (run_drc.py --no_density), counted per rule")
    drc.add_argument("gds", type=Path)
    drc.add_argument("--cell")
    drc.add_argument("--run-dir", type=Path)
    drc.set_defaults(run=_drc)

    lvs = sub.add_parser("lvs", help="the kit's KLayout LVS, by pin name and by position; exit 1 on mismatch")
    lvs.add_argument("gds", type=Path)
    lvs.add_argument("netlist", type=Path)
    lvs.add_argument("--cell", help="the cell (default: the layout's one top cell)")
    lvs.add_argument("--ports", help="the order the cell is instanced by, e.g. 'A B Y VDD VSS' "
                                     "(default: a library cell's Verilog model)")
    lvs.add_argument("--run-dir", type=Path)
    lvs.set_defaults(run=_lvs)

    sw = sub.add_parser("sweep", help="build a list of PCell instances into one GDS")
    sw.add_argument("cases", type=Path)
    sw.add_argument("-o", "--output", type=Path, default=BUILD / "pcells")
    sw.add_argument("--rules", type=Path)
    sw.add_argument("-j", "--jobs", type=int)
    sw.set_defaults(run=_sweep)

    cl = sub.add_parser("cells", help="build the row cells (or --list them)")
    cl.add_argument("names", nargs="*")
    cl.add_argument("-o", "--output", type=Path, default=BUILD / "cells")
    cl.add_argument("--publish", action="store_true",
                    help="also write the committed views (placement, LEF) beside each cell's source")
    cl.add_argument("--rules", type=Path)
    cl.add_argument("-j", "--jobs", type=int)
    cl.add_argument("--list", action="store_true",
                    help="print the named cells (default: all) as JSON, one per line")
    cl.set_defaults(run=_cells)

    ch = sub.add_parser("char", help="extract and characterize the built row cells: Liberty, datasheets")
    ch.add_argument("-o", "--output", type=Path, default=BUILD / "library")
    ch.add_argument("--cells", type=Path, default=BUILD / "cells", help="where `cells` left the GDS")
    ch.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=["tt", "ss", "ff"])
    ch.add_argument("--publish", action="store_true",
                    help="also write the committed Liberty, docs/datasheets and the README cell table")
    ch.set_defaults(run=_char)

    ex = sub.add_parser("extraction", help="Magic beside klayout-pex on every characterized cell: "
                                           "extraction.md (--publish: docs/extraction.md)")
    ex.add_argument("--cells", type=Path, default=BUILD / "cells", help="where `cells` left the GDS")
    ex.add_argument("--library", type=Path, default=BUILD / "library", help="where `char` left its output")
    ex.add_argument("-o", "--output", type=Path, default=BUILD / "extraction")
    ex.add_argument("--publish", action="store_true", help="also write docs/extraction.md")
    ex.set_defaults(run=_extraction)

    cc = sub.add_parser("check-liberty", help="every entry of a Liberty file against ngspice decks of its own; "
                        "exit 1 naming each that disagrees")
    cc.add_argument("liberty", type=Path, metavar="FILE.lib")
    cc.add_argument("--corner", required=True, help="tt (mos_tt 1.2 V 25 C) or ss (mos_ss 1.08 V 125 C)")
    where = cc.add_mutually_exclusive_group()
    where.add_argument("--library", type=Path, default=BUILD / "library",
                       help="`char` output: the extracted netlists under DIR/extract (default build/library)")
    where.add_argument("--spice", type=Path, help="one SPICE file with every cell's .subckt (a kit's schematics)")
    cc.add_argument("--gds", type=Path, help="one GDS with every cell, whose boundaries the areas are judged against "
                                             "(default against --library: each cell's extracted layout; with --spice, "
                                             "without it, every area disagrees)")
    cc.add_argument("--schematics", type=Path,
                    help="the cells' schematics (<cell>.cdl), which the datasheets' transistor counts and descriptions "
                         "are judged against (default: the library's own)")
    cc.add_argument("--datasheets", type=Path,
                    help="also check these datasheets: pulse widths and fmax simulated, every other figure given for "
                         "the file's cells against the file's entries by the page's rule, the lists 'worse than the "
                         "kit' against the pages' tables, every other line against the layout, the schematic, the "
                         "judged entries and the check's own benches")
    cc.add_argument("--readme", type=Path, help="also check this README's cell table (figures at the corner)")
    cc.add_argument("--models", type=Path, metavar="DIR",
                    help="also check the Verilog models DIR/<cell>.v in Icarus: each delay of a cell whose arcs are "
                         "all combinational against the file's at 80 ps, 5 fF (the typical file), and that any "
                         "other cell's model carries no delay")
    cc.add_argument("--cells", nargs="+", metavar="CELL",
                    help="only these cells (without it, against --library, the file must hold every cell of cells.toml)")
    cc.add_argument("-o", "--runs", type=Path, default=BUILD / "check",
                    help="run folders (default build/check); a deck run there before on the same text and files"
                         " is read back")
    cc.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: the CPUs this process may use)")
    cc.set_defaults(run=_check_liberty)

    tg = sub.add_parser("targets", help="measure every target of targets.toml; write the unmet ones")
    tg.add_argument("--library", type=Path, default=BUILD / "library", help="where `char` left its output")
    tg.add_argument("-o", "--output", type=Path, default=BUILD / "UNMET.md")
    tg.add_argument("--targets", type=Path, default=TARGETS, help="the table of targets and promises")
    tg.add_argument("--publish", action="store_true",
                    help="also write the committed UNMET.md and the README's status paragraph")
    tg.set_defaults(run=_targets)

    b = sub.add_parser("build", help="build every cell and view (make cells)")
    b.add_argument("-j", "--jobs", type=int)
    b.set_defaults(run=_build)

    bl = sub.add_parser("block", help="the test block (flow/) through ORFS, STA, DRC, LVS and "
                                      "gate-level simulation (make block); exit 1 on any failed check")
    bl.add_argument("-o", "--output", type=Path, default=BUILD / "block")
    bl.add_argument("--cells-dir", type=Path, default=BUILD / "cells",
                    help="where the cells' GDS are (built there when missing)")
    bl.add_argument("-j", "--jobs", type=int, help="NUM_CORES of the flow (default: nproc)")
    bl.add_argument("--publish", action="store_true",
                    help="also write the README's block figures from this run's report")
    bl.set_defaults(run=_block)
    return p


def _pcell(args) -> int:
    from .pcells import SPECS, build_pcell, spec
    from .views.gds import add_cell, new_layout, write_gds, write_json, write_text
    if args.list:
        for s in SPECS.values():
            print(json.dumps({"name": s.name, "description": s.description, "params": s.defaults()}))
        return 0
    if args.name:
        spec(args.name)               # an unknown name first: its error lists the known ones
    if not args.name or not args.output or not args.netlist:
        raise RuleError("pcell needs NAME, -o OUT.gds and --netlist OUT.cdl (or --list)")
    params = {}
    for item in args.params:
        key, eq, value = item.partition("=")
        if not eq:
            raise RuleError(f"parameter {item!r} is not key=value")
        params[key] = value
    _readable(args.rules)
    rules = load(args.rules)
    circuit, cell = build_pcell(args.name, args.cell or args.name, params, rules)
    layout = new_layout(rules)
    add_cell(layout, cell)
    write_gds(layout, args.output)
    write_text(args.netlist, circuit.cdl())
    write_json(args.placement or args.output.with_suffix(".placement.json"), cell.record())
    print(f"{args.output}: {circuit.name} {cell.frame.width / 1000:g} x "
          f"{(cell.frame.y_top - cell.frame.y_bottom) / 1000:g} um")
    return 0


def _drc(args) -> int:
    _readable(args.gds)               # the input and the kit first: nothing is written without them
    pdk_root()
    from .signoff.drc import run_drc
    run_dir = args.run_dir or BUILD / "drc" / args.gds.stem
    result = run_drc(args.gds, run_dir, args.cell)
    for rule, count in sorted(result.counts.items()):
        print(f"{rule}: {count}")
    print(f"{args.gds}: {result.total} DRC error(s) (report in {run_dir})")
    return 0 if result.clean else 1


def _lvs(args) -> int:
    _readable(args.gds, args.netlist)
    pdk_root()
    from .signoff.lvs import run_cell_lvs
    cell = args.cell or _top_cell(args.gds)
    ports = args.ports.replace(",", " ").split() if args.ports else _declared_ports(cell)
    run_dir = args.run_dir or BUILD / "lvs" / cell
    result = run_cell_lvs(args.gds, args.netlist, run_dir, cell, ports)
    print(f"{result.cell}: {'match' if result.match else 'MISMATCH'} ({result.message}; report in {run_dir})")
    return 0 if result.match else 1


def _top_cell(gds: Path) -> str:
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise InputMissing(f"{gds} is no layout KLayout reads: {e}") from None
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise InputMissing(f"{gds} has {len(tops)} top cells ({' '.join(tops)}): name one with --cell")
    return tops[0]


def _declared_ports(cell: str) -> list[str]:
    """A library cell's port order; a cell of no library has none to be checked against."""
    from .cells import catalog
    declared = {e.name: e for e in catalog()}
    if cell not in declared:
        raise InputMissing(f"no declared port order for {cell}: it is no cell of the library "
                           "(cells.toml); give --ports in the order the cell is instanced by")
    return declared[cell].ports


def _sweep(args) -> int:
    from .jobs import build_sweep
    _readable(args.cases, args.rules)
    start = time.monotonic()
    gds = build_sweep(args.cases, args.output, args.rules, args.jobs)
    print(f"{gds} built in {time.monotonic() - start:.0f} s")
    return 0


def _cells(args) -> int:
    from .cells import catalog, entry, laid_out
    from .jobs import build_row_cells
    if args.list:                     # the named cells (an unknown name lists the known ones), or all
        for e in [entry(name) for name in args.names] or catalog():
            print(json.dumps(_cell_listing(e, args.output)))
        return 0
    _readable(args.rules)
    pdk_root()                        # listing needs no kit; building does
    start = time.monotonic()
    build_row_cells(args.output, args.names or None, args.rules, args.jobs, args.publish)
    print(f"{len(args.names) or len(laid_out())} cells built into {args.output} "
          f"in {time.monotonic() - start:.0f} s")
    return 0


def _built_cells(cells_dir: Path) -> list[Path]:
    """What `kudu-pulse cells` leaves for each laid-out cell and extraction reads."""
    from .cells import laid_out
    return [cells_dir / f"{e.name}{suffix}" for e in laid_out() for suffix in (".gds", ".probes.json")]


def _char(args) -> int:
    pdk_root()
    _readable(*_built_cells(args.cells))
    from .char.library import build_library
    build_library(args.cells, args.output, args.corners, args.publish)
    return 0


def _extraction(args) -> int:
    pdk_root()
    _readable(*_built_cells(args.cells))
    from .char.extraction import compare
    try:
        compare(args.cells, args.library, args.output, args.publish)
    except FileNotFoundError as e:         # no characterized library yet: say which
        print(f"kudu-pulse: error: {e}", file=sys.stderr)
        return 2
    print(f"{args.output / 'extraction.md'} written")
    return 0


def _check_liberty(args) -> int:
    from .cells import laid_out
    from .check import CheckError, check_liberty
    from dataclasses import replace
    from .check.views import SCHEMATICS, library_views
    pdk_root()
    _readable(args.liberty, args.spice, args.gds, args.readme)
    if args.models and not args.models.is_dir():
        raise InputMissing(f"{args.models} is not a folder of models")
    views = library_views(args.library, args.schematics or SCHEMATICS)
    if args.spice:
        netlist = lambda cell: args.spice
        views = replace(views, layout=None)         # a schematic has no extracted layout beside it
    else:
        netlist = lambda cell: args.library / "extract" / cell / f"{cell}.spice"
    if args.gds:
        views = replace(views, layout=lambda cell: args.gds)
    dynamic = {e.name for e in laid_out() if e.char and e.char.get("dynamic")}
    # a file checked whole against the library must hold every cell the library characterized
    expected = [] if args.spice or args.cells else [e.name for e in laid_out() if e.char]
    try:
        report = check_liberty(args.liberty, args.corner, netlist, args.runs, args.cells, dynamic,
                               args.datasheets, args.jobs, expected=expected, views=views, readme=args.readme,
                               models=args.models)
    except CheckError as e:
        raise InputMissing(str(e)) from None
    print(report.table())
    print(report.summary())
    return 1 if report.failed else 0


def _targets(args) -> int:
    from .char.targets import write_unmet
    write_unmet(args.library, args.output, args.publish, args.targets)
    return 0


def _build(args) -> int:
    from .views.all import build_all
    build_all(BUILD, args.jobs)
    return 0


def _block(args) -> int:
    from .flow.block import problems, publish, publishable, run_block, summary
    if args.publish:
        publishable()
    report = run_block(args.output, args.cells_dir, args.jobs)
    print(summary(report))
    print(f"report: {args.output / 'report.json'}")
    if report.errors:                 # a step that did not run to its end (the flow, a deck) has no verdict
        return 2
    if args.publish:
        publish(report)
        print("README.md: block figures written")
    return 1 if problems(report) else 0


def _cell_listing(e, out_dir: Path) -> dict:
    """A cell's name, size and views; a cell without layout yet has no GDS, LEF or placement."""
    from .views.lef import committed as committed_lef
    record = json.loads(e.placement.read_text()) if e.layout and e.placement.exists() else {}
    width, height = record.get("size_um", [None, None])
    drawn = lambda path: str(path) if e.layout else None
    return {"name": e.name, "height": height, "width": width,
            "gds": drawn(out_dir / f"{e.name}.gds"), "schematic": str(e.schematic),
            "lef": drawn(committed_lef(e.name)), "verilog": str(e.verilog),
            "placement": drawn(e.placement)}


if __name__ == "__main__":
    sys.exit(main())
