import argparse
import os
import sys

from irstage import characterise, library
from irstage.ngspice import SpiceError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="irstage")
    commands = parser.add_subparsers(dest="command", required=True)

    models = commands.add_parser("characterise", help="DC current and charge tables of cells")
    models.add_argument("--corner", required=True)
    models.add_argument("--build", default="build")
    models.add_argument("--jobs", type=int, default=os.cpu_count())
    models.add_argument("cells", nargs="+")

    lib = commands.add_parser("liberty", help="NLDM library from the solver")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--build", default="build")
    lib.add_argument("--jobs", type=int, default=os.cpu_count())
    lib.add_argument("cells", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterise":
            for cell in arguments.cells:
                characterise.characterise(cell, arguments.corner, arguments.build, arguments.jobs)
        elif arguments.command == "liberty":
            library.build(arguments.corner, arguments.cells, arguments.build, arguments.jobs)
    except SpiceError as error:
        print(f"irstage: ngspice run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
