import argparse
import json
import sys
from pathlib import Path

from irstage import characterise, checks, library, model, report, samples, spec, stage
from irstage.cells import KitError, NetlistError
from irstage.characterise import CharacteriseError
from irstage.currents import CurrentError
from irstage.liberty import LibertyError
from irstage.library import LibraryError
from irstage.leakage import LeakageError
from irstage.logic import LogicError
from irstage.model import ModelError
from irstage.ngspice import SpiceError
from irstage.pending import PendingError
from irstage.playback import PlaybackError
from irstage.pincap import PinCapError
from irstage.report import ReportError
from irstage.samples import SamplesError
from irstage.solver import SolverError
from irstage.speed import SpeedError
from irstage.stage import StageError
from irstage.tables import TableError

FAILURES = (spec.SpecError, PendingError, NetlistError, KitError, ModelError, LibertyError, SpiceError,
            TableError, SolverError, LogicError, CharacteriseError, LibraryError, CurrentError,
            PinCapError, LeakageError, SamplesError, ReportError, StageError, PlaybackError,
            SpeedError, OSError)

COMMANDS = {
    "characterise": "DC current and charge tables of each cell from ngspice, written to "
                    "BUILD/CORNER/mcsm",
    "liberty": "NLDM library of the cells from the solver, written to "
               "BUILD/CORNER/irstage_CORNER.lib",
    "study": "sample counts of each device group from the development draw of the checks, "
             "every cell characterised at each candidate count under BUILD/CORNER/study; writes "
             "cells/sky130/samples.toml",
    "report": "reports/characterisation.md from the models, checks and sample study of BUILD",
    "check": "pin currents at unseen voltages and pin capacitances of each model against "
             "ngspice, written to BUILD/CORNER/checks; exit 1 if a cell misses a bound",
}


def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def _build_and_jobs(command, jobs):
    command.add_argument("--build", default="build", metavar="BUILD",
                         help="build folder, relative to the working folder "
                              "(default: %(default)s)")
    command.add_argument("--jobs", type=_jobs, default=jobs,
                         help="parallel workers, one ngspice process or solver each "
                              "(default: %(default)s, the CPUs this process may use)")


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
        _build_and_jobs(command, jobs)
        if name == "report":
            command.add_argument("--timing", required=True, metavar="FOLDER",
                                 help="build folder whose models each ran alone on two cores, for "
                                      "the wall times")
            command.add_argument("--run", required=True,
                                 help="the run that made the figures, as the report names it")
        if name == "study":
            command.add_argument("--reuse", action="store_true",
                                 help="take the study's models already built from the same "
                                      "netlists, whatever code made them")
        command.add_argument("cells", nargs="+", metavar="CELL",
                             help=f"cell name, one of {cells}")
    text = ("delay and slew of each stage case at the driver output and the far end, from the "
            "solver; the case names its corner")
    command = commands.add_parser("stage", help=text, description=text)
    _build_and_jobs(command, jobs)
    command.add_argument("--transistor", action="store_true",
                         help="also run each case at transistor level in ngspice and print the "
                              "errors")
    command.add_argument("--gate", action="store_true",
                         help="as --transistor, and exit 1 when a case not listed in "
                              "signoff/pending misses the stage bound; writes BUILD/stage/gate.json")
    command.add_argument("--playback", action="store_true",
                         help="also play each case back in ngspice on the models' tables, beside "
                              "the solver at the playback's tolerance; with --gate, exit 1 when a "
                              "case not listed in signoff/pending misses the playback bound, and "
                              "write BUILD/stage/playback.json")
    command.add_argument("--report", metavar="RUN",
                         help="run every case batched and alone in the solver and in ngspice, "
                              "and write reports/stage.md naming RUN; with --playback, write "
                              "reports/playback.md instead")
    command.add_argument("--only", action="append", metavar="NAME",
                         help="run only the named case; may be given again")
    command.add_argument("cases", nargs="+", metavar="CASE", help="stage case file (TOML)")
    text = ("the solver's speed against ngspice on stage cases and on one Liberty arc of "
            "nand2_1 at tt; writes reports/solver-speed.md")
    command = commands.add_parser("speed", help=text, description=text)
    _build_and_jobs(command, jobs)
    command.add_argument("--run", required=True,
                         help="the run that made the figures, as the report names it")
    command.add_argument("--before", nargs=2, metavar=("LIBRARY", "WHENCE"),
                         help="a library of the same models from earlier code, whose tables "
                              "are set against BUILD/tt/irstage_tt.lib, and the run that wrote "
                              "it, as the report names it")
    command.add_argument("cases", nargs="+", metavar="CASE", help="stage case file (TOML)")
    text = ("reports/liberty.md from a written library, the sign-off's report and reference "
            "table of it, and the log of the irstage liberty run that wrote it")
    command = commands.add_parser("liberty-report", help=text, description=text)
    command.add_argument("--lib", required=True, metavar="LIB",
                         help="the written library, such as build/tt/irstage_tt.lib")
    command.add_argument("--signoff", required=True, metavar="REPORT_JSON",
                         help="the sign-off's report, such as build/signoff/irstage/report.json")
    command.add_argument("--reference", required=True, metavar="CSV",
                         help="the sign-off's table of own against kit figures, such as "
                              "build/signoff/irstage/models/reference.tt.csv")
    command.add_argument("--log", required=True, metavar="LIBERTY_LOG",
                         help="what irstage liberty printed while it wrote LIB")
    command.add_argument("--run", required=True,
                         help="the run that made the files, as the report names it")
    command.add_argument("--corner", default="tt", help=f"corner, one of {corners} "
                                                        f"(default: %(default)s)")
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
        if arguments.command == "stage" and arguments.report and arguments.playback:
            from irstage import playback
            results = playback.benchmark(arguments.cases, Path(arguments.build), arguments.jobs,
                                         log=_log)
            folder = spec.writable_folder(Path(arguments.build) / "stage")
            (folder / "playback-report.json").write_text(json.dumps(results, indent=1) + "\n")
            (spec.ROOT / "reports" / "playback.md").write_text(
                report.playback(results, arguments.report))
            return 0
        if arguments.command == "speed":
            from irstage import speed
            before, whence = arguments.before or (None, None)
            results = speed.run(arguments.cases, Path(arguments.build), arguments.jobs,
                                before, log=_log)
            if whence is not None:
                results["library_whence"] = whence
            folder = spec.writable_folder(Path(arguments.build) / "speed")
            (folder / "speed.json").write_text(json.dumps(results, indent=1) + "\n")
            (spec.ROOT / "reports" / "solver-speed.md").write_text(
                report.solver_speed(results, arguments.run))
            return 0
        if arguments.command == "liberty-report":
            results = report.liberty_figures(arguments.lib, arguments.signoff,
                                             arguments.reference, arguments.log, arguments.corner)
            (spec.ROOT / "reports" / "liberty.md").write_text(report.liberty(results, arguments.run))
            return 0
        if arguments.command == "stage" and arguments.report:
            results = stage.benchmark(arguments.cases, Path(arguments.build), arguments.jobs,
                                      log=_log)
            folder = spec.writable_folder(Path(arguments.build) / "stage")
            (folder / "report.json").write_text(json.dumps(results, indent=1) + "\n")
            (spec.ROOT / "reports" / "stage.md").write_text(report.stage(results, arguments.report))
            return 0
        if arguments.command == "stage":
            return stage.run(arguments.cases, Path(arguments.build), arguments.jobs,
                             arguments.only, arguments.transistor, arguments.gate, log=_log,
                             with_playback=arguments.playback)
        corner = spec.corner(arguments.corner)
        netlists = {cell: spec.netlist_path(cell) for cell in arguments.cells}
        build = Path(arguments.build)

        if arguments.command == "characterise":
            # kit and folders first, so no ngspice run is wasted on them
            spec.model_library()
            spec.kit_liberty(corner.name)
            for folder in ("mcsm", "runs"):
                spec.writable_folder(build / corner.name / folder)
            characterise.characterise_cells(list(netlists), corner.name, build, arguments.jobs,
                                            netlists=netlists, log=_log)
        elif arguments.command == "study":
            spec.writable_folder(build / corner.name / "study")
            _, chosen = samples.study(list(netlists), corner.name, build, arguments.jobs,
                                      reuse=arguments.reuse, log=_log)
            found = samples.read_all()
            found.setdefault(corner.name, {}).update(chosen)
            samples.write(found)
        elif arguments.command == "report":
            timing = {}
            for cell in arguments.cells:
                found = model.load(Path(arguments.timing) / corner.name / "mcsm" / f"{cell}.npz")
                if found.samples["jobs"] != 2 or found.samples.get("cells_in_run") != 1:
                    raise report.ReportError(f"{cell}: not timed alone on 2 workers in "
                                             f"{arguments.timing}")
                timing[cell] = found.samples["seconds"]
            text = report.characterisation(corner.name, arguments.cells, build, arguments.run,
                                           timing)
            (spec.ROOT / "reports" / "characterisation.md").write_text(text)
        elif arguments.command == "check":
            listed = checks.listed_misses(corner.name, arguments.cells, checks.PENDING)
            missed = checks.check_cells(corner.name, arguments.cells, build, arguments.jobs,
                                        log=_log)
            for cell in sorted(set(missed) & listed):
                _log(f"{cell} {corner.name}: missed, and listed in signoff/pending")
            unlisted = [cell for cell in missed if cell not in listed]
            passing = sorted(listed - set(missed))
            if unlisted:
                print(f"irstage: {' '.join(unlisted)} missed a bound at {corner.name}",
                      file=sys.stderr)
                return 1
            if passing:
                print(f"irstage: {' '.join(passing)} passed at {corner.name}, so their rows "
                      f"must leave signoff/pending", file=sys.stderr)
                return 1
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
