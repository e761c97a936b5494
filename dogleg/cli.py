import argparse
import json
import sys
from pathlib import Path


CI_LENGTHS_UM = (0.5, 4.5)


def _size(args):
    from dogleg.sizing import bias, budget, slides, spec, unit

    if args.slides_example:
        print(slides.format_table(slides.slides_example(Path(args.tables))))
        return
    specification = spec.load_spec(args.spec)
    unit.run(Path(args.out), Path(args.work), design=spec.design_from_spec(specification),
             generator=f"dogleg size {args.spec}", tables_dir=Path(args.tables),
             budget=budget.budget_from_spec(specification), bias_design=bias.bias_design_from_spec(specification))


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
    result = cells.write_all(load_sizing(args.sizing), Path(args.out))
    for cell, entry in result.items():
        print(f"wrote {entry['gds']}  {entry['width_um']:.2f} x {entry['height_um']:.2f} um"
              f"  {entry['area_um2']:.1f} um2")
    Path(args.out, "layout.json").write_text(json.dumps(result, indent=2, default=str) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dogleg")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the unit source and the steering cell")
    size.add_argument("spec", nargs="?", default="designs/dac8.toml")
    size.add_argument("--out", default="build/dac8/sizing.json")
    size.add_argument("--work", default="build/dac8/sizing_runs")
    size.add_argument("--tables", default="data/characterisation")
    size.add_argument("--slides-example", action="store_true",
                      help="Przyborowski's 9-bit unit source with the SKY130 fit, beside the slides' numbers")
    size.set_defaults(handler=_size)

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
