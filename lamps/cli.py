"""The lamps command line."""

import argparse
import sys
from pathlib import Path

import jinja2

from . import netlist, sized
from .layout import bins, stack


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
    except (sized.SizedError, ValueError, KeyError, jinja2.TemplateError) as error:
        print(f"lamps: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
