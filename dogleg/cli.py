import argparse
import json
import sys
from pathlib import Path


CI_LENGTHS_UM = (0.5, 4.5)


def _load(args):
    from dogleg.sizing import spec

    specification = spec.load_spec(args.spec, Path(args.lock_dir))
    name = specification.design.name
    if specification.lock is None:
        print(f"design {name}: no lock applies, sized from the values of {args.spec}")
    else:
        print(f"design {name}: held to the locked limits of {specification.lock}")
    return specification


def _size_spec(specification, out: Path, work: Path, tables: Path, command: str) -> dict:
    from dogleg.sizing import bias, budget, spec, unit

    return unit.run(out, work, spec.design_from_spec(specification), budget.budget_from_spec(specification),
                    bias.bias_design_from_spec(specification), generator=command, tables_dir=tables,
                    specification=spec.spec_entry(specification))


def _size(args):
    from dogleg.sizing import slides

    if args.slides_example:
        print(slides.format_table(slides.slides_example(Path(args.tables))))
        return
    if args.spec is None:
        raise ValueError("name a specification, for example designs/dac8.toml")
    specification = _load(args)
    folder = Path("build") / specification.design.name
    out = Path(args.out) if args.out else folder / "sizing.json"
    work = Path(args.work) if args.work else folder / "sizing_runs"
    _size_spec(specification, out, work, Path(args.tables), f"dogleg size {args.spec}")


def _build(args):
    # sizes, renders and draws one specification into a folder of its own
    from dogleg.layout import cells
    from dogleg.netlist import render

    specification = _load(args)
    folder = Path(args.out) if args.out else Path("build") / specification.design.name
    sizing_path = folder / "sizing.json"
    print(f"build {specification.design.name} in {folder}")
    print("step 1 of 3: sizing")
    sizing = _size_spec(specification, sizing_path, folder / "sizing_runs", Path(args.tables),
                        f"dogleg build {args.spec}")
    print("step 2 of 3: netlists")
    for path in render.write(sizing_path, folder / "netlist"):
        print(f"wrote {path}")
    print("step 3 of 3: layout")
    _write_layout(cells, sizing, folder)


def _write_layout(cells, sizing, out: Path):
    from dogleg.layout import bias, logic, logic_band, steering

    # the array and the steering bank check the block order and are drawn before any file is written
    placed = steering.write(sizing, out)
    reason = logic_band.unfit(sizing)
    band = {} if reason else logic_band.write(sizing, out)
    result = (cells.write_all(sizing, out) | placed | logic.write(out, logic.sized(sizing)) | band
              | bias.write(sizing, out))
    for cell, entry in result.items():
        print(f"wrote {entry['gds']}  {entry['width_um']:.2f} x {entry['height_um']:.2f} um"
              f"  {entry['area_um2']:.1f} um2")
    if reason:
        print(f"note: {', '.join(logic_band.CELLS)} not drawn: {reason}")
        result["not_drawn"] = {"cells": list(logic_band.CELLS), "reason": reason}
    Path(out, "layout.json").write_text(json.dumps(result, indent=2, default=str) + "\n")


def _characterise(args):
    from dogleg.characterise import fit, tables, unit_check

    out = Path(args.out)
    work = Path(args.work)
    chosen = [part for part in ("tables", "mismatch", "unit_check", "ci") if getattr(args, part)]
    if not chosen:
        raise ValueError("name at least one of --tables, --mismatch, --unit-check, --ci")

    if args.tables:
        tables.run_tables(out, work / "tables", "dogleg characterise --tables", jobs=args.jobs)
    if args.mismatch:
        fit.characterise_mismatch(out, work / "mismatch", "dogleg characterise --mismatch", jobs=args.jobs)
    if args.unit_check:
        unit_check.compare_unit(args.sizing, out / fit.FIT_NAME, work / "unit")
        unit_check.compare_nmos_unit(args.sizing, out / fit.FIT_NAME, work / "unit_nmos")

    # short runs held against the committed tables
    if args.ci:
        fresh = work / "ci" / "tables"
        paths = tables.run_tables(fresh, work / "ci" / "table_runs", "dogleg characterise --ci",
                                  corners=("tt",), lengths_um=CI_LENGTHS_UM, jobs=args.jobs)
        for path in paths:
            worst = tables.compare_tables(out / path.name, path)
            shown = ", ".join(f"{column} {difference.relative:.2g}" for column, difference in worst.items())
            print(f"ci tables: {path.name} against the committed table, worst relative difference {shown}")
        unit_check.ci_mismatch(work / "ci" / "mismatch", committed_dir=out, jobs=args.jobs or 2)


def _netlist(args):
    from dogleg.netlist import render
    for path in render.write(args.sizing, args.out):
        print(f"wrote {path}")


def _layout(args):
    from dogleg.layout import cells
    from dogleg.netlist.render import load_sizing
    _write_layout(cells, load_sizing(args.sizing), Path(args.out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dogleg")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a converter from its specification")
    size.add_argument("spec", nargs="?", help="the specification, for example designs/dac8.toml")
    size.add_argument("--out", help="sizing.json to write, build/NAME/sizing.json unless named")
    size.add_argument("--work", help="folder of the sizing runs, build/NAME/sizing_runs unless named")
    size.add_argument("--tables", default="data/characterisation")
    size.add_argument("--lock-dir", default="signoff", help="where a design's locked limits, NAME.limits.toml, live")
    size.add_argument("--slides-example", action="store_true",
                      help="Przyborowski's 9-bit unit source with the SKY130 fit, beside the slides' numbers")
    size.set_defaults(handler=_size)

    build = commands.add_parser("build", help="size, render and draw a specification into build/NAME")
    build.add_argument("spec", help="the specification, for example designs/dac8.toml")
    build.add_argument("--out", help="the build folder, build/NAME unless named")
    build.add_argument("--tables", default="data/characterisation")
    build.add_argument("--lock-dir", default="signoff", help="where a design's locked limits, NAME.limits.toml, live")
    build.set_defaults(handler=_build)

    characterise = commands.add_parser("characterise", help="device tables, mismatch fit and the unit check")
    characterise.add_argument("--tables", action="store_true", help="ID, gm and gds tables at every corner")
    characterise.add_argument("--mismatch", action="store_true", help="pair Monte Carlo at tt and the fit")
    characterise.add_argument("--unit-check", action="store_true", help="predicted unit sigma against Monte Carlo")
    characterise.add_argument("--ci", action="store_true", help="short runs held against the committed tables")
    characterise.add_argument("--out", default="data/characterisation")
    characterise.add_argument("--work", default="build/characterise")
    characterise.add_argument("--sizing", default="build/dac8/sizing.json")
    characterise.add_argument("--jobs", type=int, default=None)
    characterise.set_defaults(handler=_characterise)

    netlist = commands.add_parser("netlist", help="render the cell netlists from sizing.json")
    netlist.add_argument("--sizing", default="build/dac8/sizing.json")
    netlist.add_argument("--out", default="build/dac8/netlist")
    netlist.set_defaults(handler=_netlist)

    layout = commands.add_parser("layout", help="draw the cells from sizing.json")
    layout.add_argument("--sizing", default="build/dac8/sizing.json")
    layout.add_argument("--out", default="build/dac8")
    layout.set_defaults(handler=_layout)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dogleg {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
