"""Read the figures that an ngspice run printed as 'name = number'."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)")
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b", re.I)


class MeasureError(Exception):
    """The run's output can't give the figure: a missing, failed or garbled value."""


def read_values(path):
    """Every 'name = number' line of a log, the last value of each name; a failed measure raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if failed := FAILED.match(line):
            raise MeasureError(f"the measure {failed[1]} failed in {path}")
        if match := LINE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"the run printed no {name}")
    return values[name]


def run_log():
    """The log of the run that a signoff post script follows, or the path given on the command line."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give the ngspice log as an argument, or run under signoff (SIGNOFF_DIR)")
    return Path(folder) / "run.log"


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute):
    """Run a post script: read the log, compute, print; any measure error exits non-zero."""
    try:
        report(compute(read_values(run_log())))
    except MeasureError as error:
        sys.exit(f"measure: {error}")
