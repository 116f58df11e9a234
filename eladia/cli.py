# ----------------------------------------------------------------------
# cli.py   The eladia command
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import bench, block, build, cells, chain, char, liberty, mc, netlist, sim


def command_build(args):
    names = args.cells or list(cells.LAID_OUT)
    if args.schematic and len(names) != 1:
        raise build.BuildError("--schematic takes exactly one cell")
    for name in names:
        cells.cell(name)
    folder = Path(args.build)
    if not args.cells:
        build.kit_root()
        build.schematics(folder)
    for name in names:
        build.build_cell(name, build=folder, schematic=args.schematic)
    if args.extract:
        build.extract(names, build=folder)


def command_char(args):
    for path in char.main(args.corner.split(","), Path(args.build)):
        print(f"eladia char: wrote {path}")


def command_sim(args):
    if args.chain:
        found = chain.run(args.cell, args.corner, Path(args.build))
        print(chain.table(cells.cell(args.cell), found))
        return
    found = sim.simulate(args.cell, args.corner, Path(args.build))
    print(sim.table(args.cell, found))


def command_mc(args):
    build_dir = Path(args.build)
    corner, found = mc.run(args.cell, args.corner, args.runs, args.first_seed, build_dir,
                           global_spread=args.global_spread)
    result = mc.summary(args.cell, corner, found, args.global_spread)
    print(mc.table(result))
    print(f"eladia mc: wrote {mc.write(result, build_dir)}")


def command_block(args):
    block.main(args.netlist)


def parser():
    top = argparse.ArgumentParser(prog="eladia", description="adiabatic cells for sky130 hd rows")
    commands = top.add_subparsers(dest="command", required=True)

    make = commands.add_parser("build", help="lay out cells into build/")
    make.add_argument("cells", nargs="*", help="cell names (default: every laid-out cell, and the CDL of all)")
    make.add_argument("--schematic", help="CDL to use in place of the one written from the table")
    make.add_argument("--build", default=str(build.ROOT / "build"),
                      help="build folder (default: build/ of the repository)")
    make.add_argument("--no-extract", dest="extract", action="store_false",
                      help="skip signoff extract")
    make.set_defaults(run=command_build)

    characterise = commands.add_parser("char", help="characterise the laid-out cells into build/lib")
    characterise.add_argument("--corner", required=True,
                              help="corner name, or several joined by commas")
    characterise.add_argument("--build", default=str(build.ROOT / "build"),
                              help="build folder (default: build/ of the repository)")
    characterise.set_defaults(run=command_char)

    evaluate = commands.add_parser("sim", help="run the eval bench of one cell at several corners")
    evaluate.add_argument("cell", help="a laid-out cell")
    evaluate.add_argument("--corner", required=True,
                          help="corner name, or several joined by commas (tt and ss stand for the full names)")
    evaluate.add_argument("--build", default=str(build.ROOT / "build"),
                          help="build folder with extracted/ (default: build/ of the repository)")
    evaluate.add_argument("--chain", action="store_true",
                          help="energy per cycle as a stage in a chain, beside the nearest hd cell, "
                               "at 1, 10 and 50 MHz")
    evaluate.set_defaults(run=command_sim)

    sample = commands.add_parser("mc", help="run the eval bench of one cell over mismatch samples")
    sample.add_argument("cell", help="a laid-out cell")
    sample.add_argument("--runs", type=int, required=True, help="number of samples")
    sample.add_argument("--corner", required=True,
                        help="corner name, tt and ss standing for the full names; "
                             "samples are drawn from its process's mismatch section")
    sample.add_argument("--first-seed", type=int, default=1, help="seed of the first sample (default: 1)")
    sample.add_argument("--global", dest="global_spread", action="store_true",
                        help="draw from the kit's mc section, global process spread around tt with no "
                             "mismatch, in place of the corner's mismatch section")
    sample.add_argument("--build", default=str(build.ROOT / "build"),
                        help="build folder with extracted/ (default: build/ of the repository)")
    sample.set_defaults(run=command_mc)

    route = commands.add_parser("block", help="place and route the adder, or a netlist, into build/block")
    route.add_argument("--netlist", help="structural Verilog of eladia and kit cells to route in place of the adder")
    route.set_defaults(run=command_block)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (build.BuildError, cells.UnknownCell, netlist.NetlistError, char.CharError, liberty.FiguresError,
            bench.BenchError, sim.SimError, chain.ChainError, mc.McError, block.BlockError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"eladia: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
