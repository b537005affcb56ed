"""The model bench: block simulations at signoff's corner, then the model's figures as name = value.

Run by signoff as a command bench (python3 -m ludra.model_bench) in $SIGNOFF_DIR.
"""
import math
import os
import resource
import sys
from pathlib import Path

from . import model
from .blocks import BlockError, run_blocks

# figures that the model must give; the others are printed when they exist
REQUIRED = ("noise_uvrms", "f0_khz", "q", "gain_50k_db", "dc_gain_db", "period_clocks", "fosc_khz")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def out(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("model: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2
    try:
        blocks = run_blocks(folder)
        figures = model.figures(blocks.parameters)
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    unread = [name for name in REQUIRED if not math.isfinite(figures.get(name, math.nan))]
    if unread:
        print(f"model: no value for {', '.join(unread)} (a test period of nan: the loop did not oscillate)",
              file=sys.stderr)
        return 1

    for name, value in blocks.figures.items():
        out(name, value)
    for name, value in figures.items():
        if math.isfinite(value):
            out(name, value)
        else:
            print(f"model: {name} has no value", file=sys.stderr)
    for run in blocks.runs:
        out(f"cpu_{run.name}_s", run.cpu_s)
    out("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
