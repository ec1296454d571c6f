import argparse
import sys
from pathlib import Path

from irstage import characterise, library, spec
from irstage.cells import KitError, NetlistError
from irstage.characterise import CharacteriseError
from irstage.liberty import LibertyError
from irstage.library import LibraryError
from irstage.logic import LogicError
from irstage.model import ModelError
from irstage.ngspice import SpiceError
from irstage.solver import SolverError
from irstage.tables import TableError

FAILURES = (spec.SpecError, NetlistError, KitError, ModelError, LibertyError, SpiceError,
            TableError, SolverError, LogicError, CharacteriseError, LibraryError, OSError)

COMMANDS = {
    "characterise": "DC current and charge tables of each cell from ngspice, written to "
                    "BUILD/CORNER/mcsm",
    "liberty": "NLDM library of the cells from the solver, written to "
               "BUILD/CORNER/irstage_CORNER.lib",
}


def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def parser():
    corners = ", ".join(spec.corners())
    cells = ", ".join(spec.cell_names()) or "none"
    jobs = spec.default_jobs()
    top = argparse.ArgumentParser(prog="irstage", description="Multi-port current source models "
                                  "of sky130A cells, a stage solver and a Liberty writer.")
    commands = top.add_subparsers(dest="command", required=True, metavar="command")
    for name, text in COMMANDS.items():
        command = commands.add_parser(name, help=text, description=text)
        command.add_argument("--corner", required=True, help=f"corner, one of {corners}")
        command.add_argument("--build", default="build", metavar="BUILD",
                             help="build folder, relative to the working folder "
                                  "(default: %(default)s)")
        command.add_argument("--jobs", type=_jobs, default=jobs,
                             help="parallel workers, one ngspice process or solver each "
                                  "(default: %(default)s, the CPUs this process may use)")
        command.add_argument("cells", nargs="+", metavar="CELL",
                             help=f"cell name, one of {cells}")
    return top


def _log(text):
    # flushed, so a piped log shows each cell as it ends
    print(text, flush=True)


def _one_line(error):
    text = " ".join(str(error).split())
    return text or type(error).__name__


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        corner = spec.corner(arguments.corner)
        netlists = {cell: spec.netlist_path(cell) for cell in arguments.cells}
        build = Path(arguments.build)

        if arguments.command == "characterise":
            # kit and folders first, so no ngspice run is wasted on them
            spec.model_library()
            spec.kit_liberty(corner.name)
            for folder in ("mcsm", "runs"):
                spec.writable_folder(build / corner.name / folder)
            for cell, netlist in netlists.items():
                characterise.characterise(cell, corner.name, build, arguments.jobs,
                                          netlist=netlist, log=_log)
        else:
            library.build(corner.name, arguments.cells, build, arguments.jobs, log=_log)
    except KeyboardInterrupt:
        print("irstage: interrupted", file=sys.stderr)
        return 130
    except FAILURES as error:
        print(f"irstage: {_one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
