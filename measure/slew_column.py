"""Slew rates of the whole column against the block slew bench of the same corner.

The block bench steps the sixteen cell caps from one source through 30 ohm, so it never sees the AND
drivers' return current through VSS; the column bench drives the cells as the column does. Both
benches' rates come from step_rates, which gives the block bench's own figures.
"""

import argparse
import os
import sys
from pathlib import Path

from measure.log import MeasureError, need, read_values, report
from measure.slew import step_rates
from measure.wave import read_real

CODES = (0, 1, 15)  # as bench/slew_column.sp runs them
BLOCK_VECTORS = 2  # v(out) and the booster current
COLUMN_VECTORS = 1  # v(out)


def run_rates(folder, vectors, codes=CODES):
    """{code: (rising, falling)} in V/s, both positive, from a run's slew_{code}.txt and run.log."""
    folder = Path(folder)
    values = read_values(folder / "run.log")
    rise, fall = need(values, "step_rise"), need(values, "step_fall")
    if fall <= rise:
        raise MeasureError(f"{folder}: the falling step does not come after the rising one")
    hold = fall - rise
    rates = {}
    for code in codes:
        time, (out, *_) = read_real(folder / f"slew_{code}.txt", vectors)
        if time[-1] < fall + hold * 0.99:
            raise MeasureError(f"{folder / f'slew_{code}.txt'} ends before the falling step's hold")
        rates[code] = step_rates(time, out, rise, fall)
        if min(rates[code]) <= 0:
            raise MeasureError(f"{folder / f'slew_{code}.txt'}: a step went the wrong way")
    return rates


def compare(column, block):
    figures = {}
    for code in CODES:
        for index, direction in enumerate(("rise", "fall")):
            ours, theirs = column[code][index], block[code][index]
            figures[f"slew_{direction}_{code}_vus"] = ours / 1e6
            figures[f"block_slew_{direction}_{code}_vus"] = theirs / 1e6
            figures[f"column_over_block_{direction}_{code}"] = ours / theirs
            figures[f"difference_{direction}_{code}_pct"] = (ours / theirs - 1) * 100
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--block", type=Path, required=True, help="signoff sim folder of the block slew bench")
    parser.add_argument("run", type=Path, nargs="?", help="folder of the column run (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        folder = arguments.run or os.environ.get("SIGNOFF_DIR")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner:
            raise MeasureError("run under signoff, which gives SIGNOFF_DIR and SIGNOFF_CORNER")
        block = arguments.block / "spec" / "slew" / corner
        if not block.is_dir():
            raise MeasureError(f"no block slew run at {corner} in {block}; run the block bench first")
        report(compare(run_rates(folder, COLUMN_VECTORS), run_rates(block, BLOCK_VECTORS)))
    except MeasureError as error:
        sys.exit(f"measure: {error}")


if __name__ == "__main__":
    main()
