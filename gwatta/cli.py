# Command line

import argparse
import math
import sys
import time
from pathlib import Path

from gwatta import measure, sizing
from gwatta.analysis import operating, report
from gwatta.analysis.closed_form import AnalysisError
from gwatta.bench import RunError
from gwatta.studies import margins, topologies, turnon


# option bounds
POSITIVE = ("vdd", "r_on")
LEAST = {"points": 0, "rounds": 0, "jobs": 1, "draws": 1}
FILES = ("sizing", "start")
MARGINS = {"samples": (1, 1000), "seed": (0, None), "jobs": (1, 64)}


class OptionError(ValueError):
    """A command-line value outside its bounds; the message names the option and the value."""


def _option(name):
    return "--" + name.replace("_", "-")


def check(args):
    """Every number and file that the subcommand was given, against its bounds."""
    for name in POSITIVE:
        values = getattr(args, name, None)
        for value in values if isinstance(values, list) else [values]:
            if value is not None and not (math.isfinite(value) and value > 0):
                raise OptionError(f"{_option(name)} {value:g} is not a finite number above 0")
    for name, least in LEAST.items():
        value = getattr(args, name, None)
        if value is not None and value < least:
            raise OptionError(f"{_option(name)} {value} is below {least}")
    for name in FILES:
        path = getattr(args, name, None)
        if path is not None and not Path(path).is_file():
            raise OptionError(f"{_option(name)} {path} is not a file")
    if args.command == "margins":
        check_margins(args)


def check_margins(args):
    """The counts, seed and paths of gwatta margins."""
    for name, (least, most) in MARGINS.items():
        value = getattr(args, name)
        if value < least:
            raise OptionError(f"{_option(name)} {value} is below {least}")
        if most is not None and value > most:
            raise OptionError(f"{_option(name)} {value} is above {most}")
    if not args.work.strip():
        raise OptionError("--work is empty")
    if Path(args.work).is_file():
        raise OptionError(f"--work {args.work} is a file")
    if args.table is not None and not args.table.strip():
        raise OptionError("--table is empty")
    if args.table is not None and Path(args.table).is_dir():
        raise OptionError(f"--table {args.table} is a folder")


def analyse(args):
    devices = operating.Devices()
    r_ons = args.r_on or [1.0, 2.0]
    for r_on in r_ons:
        print(report.candidate_section(args.vdd, r_on, devices), flush=True)
    if args.report:
        path = Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        runs = Path(args.schematic) if args.schematic else None
        path.write_text(report.build(vdd=args.vdd, r_ons=tuple(r_ons), devices=devices, schematic_runs=runs))
        print(f"analyse: wrote {path}", flush=True)
    return 0


def size(args):
    command = "gwatta size " + " ".join(f"--{key} {value}" for key, value in
                                        (("points", args.points), ("rounds", args.rounds), ("seed", args.seed),
                                         ("jobs", args.jobs), ("work", args.work), ("output", args.output)))
    command += "".join(f" --range {change}" for change in args.range or [])
    command += f" --start {args.start}" if args.start else ""
    command += "".join(f" --set {change}" for change in args.set or [])
    start = sizing.load(Path(args.start) if args.start else sizing.SIZING)[0]
    started = time.monotonic()
    sizing.run(args.points, args.rounds, args.seed, args.jobs, Path(args.work), output=Path(args.output),
               command=command, start=sizing.with_values(start, args.set or []),
               ranges=sizing.with_ranges(args.range or []), log=lambda line: print(line, flush=True))
    print(f"size: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


def study(args):
    knobs, _ = sizing.load(Path(args.sizing))
    found = turnon.run(knobs, args.jobs, Path(args.work), log=lambda line: print(line, flush=True))
    text = ("Over the whole run:\n\n" + turnon.table(found) + "\nPeaks over the last "
            f"{measure.MEASURED} periods of the ramped drive:\n\n" + turnon.steady_table(found))
    print(text, flush=True)
    if args.table:
        Path(args.table).write_text(text)
        print(f"study: wrote {args.table}", flush=True)
    return 0


def mismatch_margins(args):
    knobs, _ = sizing.load(Path(args.sizing))
    started = time.monotonic()
    found = margins.run(knobs, args.samples, args.seed, args.jobs, Path(args.work),
                        log=lambda line: print(line, flush=True))
    text = margins.table(found)
    print(text, flush=True)
    if args.table:
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text(text)
        print(f"margins: wrote {args.table}", flush=True)
    print(f"margins: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


def topology_search(args):
    names = args.topology or list(topologies.TOPOLOGIES)
    command = ("gwatta topologies " + "".join(f"--topology {name} " for name in args.topology or [])
               + " ".join(f"--{key} {value}" for key, value in
                          (("draws", args.draws), ("rounds", args.rounds), ("seed", args.seed), ("jobs", args.jobs),
                           ("work", args.work), ("report", args.report), ("plot", args.plot))))
    started = time.monotonic()
    topologies.run(names, args.draws, args.rounds, args.seed, args.jobs, Path(args.work), Path(args.report),
                   Path(args.plot), command, log=lambda line: print(line, flush=True))
    print(f"topologies: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


def command_line():
    """The parser of every subcommand."""
    parser = argparse.ArgumentParser(prog="gwatta")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("analyse", help="class-E operating-point candidates of the stated network")
    command.add_argument("--vdd", type=float, default=1.5, help="power-stage supply in V (default 1.5)")
    command.add_argument("--r-on", type=float, action="append", help="switch on-resistance per half in ohm, "
                                                                      "repeatable (default 1 and 2)")
    command.add_argument("--report", help="also write the full report as Markdown to this file")
    command.add_argument("--schematic", help="folder of the schematic runs (build/schematic) to add to the report")
    command.set_defaults(run=analyse)

    command = commands.add_parser("size", help="transistor-level sizing of pa_core at every corner")
    command.add_argument("--points", type=int, default=40, help="points drawn about the start (default 40)")
    command.add_argument("--rounds", type=int, default=10, help="rounds of steps about the best (default 10)")
    command.add_argument("--range", action="append", help="other bounds of one knob, NAME=LOW,HIGH (repeatable)")
    command.add_argument("--start", help="sizing file whose knobs start the search (default design/pa_core.sizing.toml)")
    command.add_argument("--set", action="append", help="a knob of the start point, NAME=VALUE (repeatable)")
    command.add_argument("--seed", type=int, default=1, help="seed of the search (default 1)")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each (default 4)")
    command.add_argument("--work", default="build/sizing", help="run folders (default build/sizing)")
    command.add_argument("--output", default="design/pa_core.sizing.toml", help="sizing file to write")
    command.set_defaults(run=size)

    command = commands.add_parser("study", help="row 6 peaks and rooms of every start at the fast corners")
    command.add_argument("--sizing", default="design/pa_core.sizing.toml", help="sizing file of the point")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each (default 4)")
    command.add_argument("--work", default="build/study", help="run folders (default build/study)")
    command.add_argument("--table", help="also write the Markdown table to this file")
    command.set_defaults(run=study)

    command = commands.add_parser("margins", help="least row 6 rooms and largest well peak over mismatch samples")
    command.add_argument("--sizing", default="design/pa_core.sizing.toml", help="sizing file of the point")
    command.add_argument("--samples", type=int, default=20, help="mismatch samples at each corner (default 20)")
    command.add_argument("--seed", type=int, default=1, help="seed of the first sample (default 1)")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each (default 4)")
    command.add_argument("--work", default="build/margins", help="run folders (default build/margins)")
    command.add_argument("--table", help="also write the Markdown table to this file")
    command.set_defaults(run=mismatch_margins)

    command = commands.add_parser("topologies", help="row 6 search of drain efficiency over stack topologies")
    command.add_argument("--topology", action="append", choices=list(topologies.TOPOLOGIES),
                         help="a topology to search, repeatable (default every one)")
    command.add_argument("--draws", type=int, default=300, help="random draws of each topology (default 300)")
    command.add_argument("--rounds", type=int, default=5, help="rounds of steps at each ceiling (default 5)")
    command.add_argument("--seed", type=int, default=1, help="seed of the first topology (default 1)")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each (default 4)")
    command.add_argument("--work", default="build/topologies", help="run folders (default build/topologies)")
    command.add_argument("--report", default="doc/row6_bound.md", help="Markdown report (default doc/row6_bound.md)")
    command.add_argument("--plot", default="doc/row6_bound.png", help="PNG plot (default doc/row6_bound.png)")
    command.set_defaults(run=topology_search)

    return parser


def main(argv=None):
    args = command_line().parse_args(argv)
    try:
        check(args)
        return args.run(args)
    except (AnalysisError, OptionError, RunError) as error:
        print(f"gwatta {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
