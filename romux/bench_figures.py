"""Prints the log of one of signoff's command benches and checks that it holds the figures asked for."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class FigureError(Exception):
    pass


def run_log(out, bench, corner):
    """The log that signoff sim writes for a command bench at one corner under its --out folder."""
    return Path(out) / "spec" / bench / corner / "command.log"


def read_figures(text):
    """{name: value} of every "name = number" line, in the order printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name} is printed as '{value}', not a number") from None
        if not math.isfinite(number):
            raise FigureError(f"{name} is printed as {value}")
        if name in figures:
            raise FigureError(f"{name} is printed twice")
        figures[name] = number
    return figures


def check(text, wanted):
    figures = read_figures(text)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the bench's output")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="signoff sim's --out folder")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("figures", nargs="+", help="figures that must be printed")
    args = parser.parse_args(argv)

    path = run_log(args.out, args.bench, args.corner)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"{args.bench}: {path} can't be read ({error})", file=sys.stderr)
        return 1
    sys.stdout.write(text if text.endswith("\n") or not text else text + "\n")
    try:
        check(text, args.figures)
    except FigureError as error:
        print(f"{args.bench} at {args.corner}: {error}, see {path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
