"""The lamps command line."""

import argparse
import sys
from pathlib import Path

import jinja2

from .blocks.ueno_vref import loop, region
from .design import netlist, sized
from .fitness import benchmark, pool, report, space_yield
from .layout import bins, stack
from .search import benchmark as search_benchmark
from .search import compare, size
from .spice import deck

CIRCUIT = "circuits/ueno_vref"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lamps")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render a netlist template from a sized design")
    render.add_argument("template")
    render.add_argument("sized")
    render.add_argument("output")
    render.add_argument(
        "--parameters", action="store_true",
        help="give every size as a subcircuit parameter that alterparam can change",
    )

    layout = commands.add_parser("layout", help="draw a cell from a sized design")
    layout.add_argument("cell", choices=[stack.NAME, *bins.CELLS])
    layout.add_argument("sized")
    layout.add_argument("output")

    score = commands.add_parser("score", help="the figures at every corner and the score of a sized design")
    score.add_argument("sized")
    score.add_argument("--circuit", help="folder of the templates, space and fitness (default: the sized design's)")
    score.add_argument("--corners", default=",".join(deck.CORNERS), help="comma-separated process corners")
    score.add_argument("--workers", type=int, help="sessions run at once (default: one per core)")
    score.add_argument("--folder", default=str(pool.FOLDER), help="run folders of the workers")

    bench = commands.add_parser("bench-fitness", help="kept sessions against a fresh ngspice -b per candidate")
    bench.add_argument("--candidates", type=int, default=50)
    bench.add_argument("--seed", type=int, default=1)
    bench.add_argument("--circuit", default=CIRCUIT)
    bench.add_argument("--workers", type=int)
    bench.add_argument("--folder", default="build/bench-fitness")

    draw = commands.add_parser(
        "space-yield",
        help="share of uniform random candidates that work at every corner, and the failing corners by stage, corner and side",
    )
    draw.add_argument("--candidates", type=int, default=200)
    draw.add_argument("--seed", type=int, default=1)
    draw.add_argument("--circuit", default=CIRCUIT)
    draw.add_argument("--workers", type=int, help="sessions run at once (default: one per core)")
    draw.add_argument("--folder", default=str(space_yield.FOLDER))

    bench_optim = commands.add_parser("bench-optim", help="each optimiser's own CPU time per evaluation against one simulation")
    bench_optim.add_argument("--dimension", type=int, default=20)
    bench_optim.add_argument("--budget", type=int, default=1000)
    bench_optim.add_argument("--seed", type=int, default=1)
    bench_optim.add_argument("--candidates", type=int, default=10, help="random vectors beside the hand-sized design")
    bench_optim.add_argument("--circuit", default=CIRCUIT)
    bench_optim.add_argument("--folder", default=str(search_benchmark.FOLDER))

    side = commands.add_parser("compare", help="the optimisers side by side on the fitness, a few seeds each")
    side.add_argument("--optimisers", default=",".join(compare.OPTIMISERS))
    side.add_argument("--seeds", default="1,2,3")
    side.add_argument("--budget", type=int, default=300)
    side.add_argument("--corners", default="tt", help="comma-separated process corners")
    side.add_argument("--jobs", type=int, default=pool.cores(), help="runs at once, one worker each")
    side.add_argument("--circuit", default=CIRCUIT)
    side.add_argument("--folder", default=str(compare.FOLDER))

    sizing = commands.add_parser("size", help="size a block at every corner, then its finalists through the checks and benches")
    sizing.add_argument("--optimiser", default=size.OPTIMISER, choices=list(compare.OPTIMISERS))
    sizing.add_argument("--budget", type=int, default=size.BUDGET, help="candidates of the search")
    sizing.add_argument("--seed", type=int, default=size.SEED)
    sizing.add_argument("--corners", default=",".join(deck.CORNERS), help="comma-separated process corners")
    sizing.add_argument("--workers", type=int, help="sessions run at once (default: one per core)")
    sizing.add_argument("--finalists", type=int, default=size.FINALISTS)
    sizing.add_argument("--point", action="store_true",
                        help="run the finalists' benches at tt, 27 C, 1.8 V alone, without mismatch samples")
    sizing.add_argument("--circuit", default=CIRCUIT)
    sizing.add_argument("--folder", default=str(size.FOLDER), help="journal and run folders; a run there continues")
    sizing.add_argument("--out", default=str(size.OUT), help="folder of the winner and the report")

    adoption = commands.add_parser("adopt", help="copy a sizing run's winner over the sized design and write its fault patch")
    adoption.add_argument("run", nargs="?", default=str(size.OUT))
    adoption.add_argument("--circuit", default=CIRCUIT)

    stability = commands.add_parser("stability", help="loop gain at pgate by Tian's method over corners, temperatures and supplies")
    stability.add_argument("--corners", default=",".join(deck.CORNERS), help="comma-separated process corners")
    stability.add_argument("--temps", default=",".join(f"{value:g}" for value in loop.TEMPERATURES), help="comma-separated temperatures in C")
    stability.add_argument("--supplies", default=",".join(f"{value:g}" for value in loop.SUPPLIES), help="comma-separated supplies in V")
    stability.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    stability.add_argument("--folder", default=str(loop.FOLDER), help="one run folder for each point under this")
    stability.add_argument("--netlist", default=str(loop.NETLIST), help="netlist of the block")
    stability.add_argument(
        "--signoff", action="store_true",
        help="run one point as a signoff command bench, from the SIGNOFF_* variables",
    )

    commands.add_parser("region", help="saturation margins of every device at 1.4 V, at the corners and on mismatch samples")

    # argparse takes a list of temperatures that starts with a minus sign for an option
    argv = list(sys.argv[1:] if argv is None else argv)
    for index, word in enumerate(argv[:-1]):
        if word == "--temps" and argv[index + 1].startswith("-"):
            argv[index:index + 2] = [f"--temps={argv[index + 1]}"]
            break

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            text = netlist.render(args.template, args.sized, parameters=args.parameters)
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text(text)
        elif args.command == "layout":
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            if args.cell == stack.NAME:
                stack.write(sized.load(args.sized, stack.DEVICES), args.output)
            else:
                bins.write(sized.load(args.sized), args.cell, args.output)
        elif args.command == "score":
            return report.score(args.sized, args.circuit, args.corners.split(","), args.workers, args.folder)
        elif args.command == "bench-fitness":
            return benchmark.run(args.circuit, args.candidates, args.seed, args.workers, args.folder)
        elif args.command == "space-yield":
            return space_yield.run(args.circuit, args.candidates, args.seed, args.workers, args.folder)
        elif args.command == "bench-optim":
            return search_benchmark.run(args.dimension, args.budget, args.seed, args.candidates, args.circuit, args.folder)
        elif args.command == "compare":
            return compare.run(args.circuit, args.optimisers.split(","), [int(seed) for seed in args.seeds.split(",")],
                               args.budget, args.corners.split(","), args.jobs, args.folder)
        elif args.command == "size":
            return size.run(args.circuit, args.optimiser, args.seed, args.budget, args.corners.split(","), args.workers,
                            args.finalists, args.point, args.folder, args.out)
        elif args.command == "adopt":
            return size.adopt(args.run, args.circuit)
        elif args.command == "stability":
            if args.signoff:
                return loop.signoff()
            return loop.sweep(
                args.netlist, args.corners.split(","),
                [float(value) for value in args.temps.split(",")],
                [float(value) for value in args.supplies.split(",")],
                args.jobs, args.folder,
            )
        elif args.command == "region":
            return region.main()
    except (sized.SizedError, ValueError, KeyError, jinja2.TemplateError) as error:
        print(f"lamps: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
