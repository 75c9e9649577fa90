# Command line

import argparse
import sys
from pathlib import Path

from gwatta.analysis.closed_form import AnalysisError


def analyse(args):
    from gwatta.analysis import operating, report

    devices = operating.Devices()
    r_ons = args.r_on or [1.0, 2.0]
    for r_on in r_ons:
        print(report.candidate_section(args.vdd, r_on, devices), flush=True)
    if args.report:
        path = Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report.build(vdd=args.vdd, r_ons=tuple(r_ons), devices=devices))
        print(f"analyse: wrote {path}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gwatta")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("analyse", help="class-E operating-point candidates of the stated network")
    command.add_argument("--vdd", type=float, default=1.5, help="power-stage supply in V (default 1.5)")
    command.add_argument("--r-on", type=float, action="append", help="switch on-resistance per half in ohm, "
                                                                      "repeatable (default 1 and 2)")
    command.add_argument("--report", help="also write the full report as Markdown to this file")
    command.set_defaults(run=analyse)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except AnalysisError as error:
        print(f"gwatta {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
