from __future__ import annotations

import argparse
import re
import sys
from typing import Sequence

from . import waveform
from .waveform import WaveformError

# ngspice reports a failed operating point only by these notes, and carries on
# from whatever state its transient fallback reached.
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
ABORTED = re.compile(r"timestep too small", re.IGNORECASE)
COMPLETED = re.compile(r"^Note: Simulation executed from \.control section", re.MULTILINE)


def check_log(path) -> None:
    """Raise WaveformError unless the ngspice log shows a whole, clean run."""
    path = waveform.resolve(path)
    # An empty log is reported below as a run that did not finish.
    text = waveform.read_text(path, allow_empty=True)

    for number, line in enumerate(text.splitlines(), 1):
        if FALLBACK.search(line):
            raise WaveformError(
                f"{path}: line {number}: the operating point fell back to a transient one, "
                "so the run's figures are not from the DC solution"
            )
        if ABORTED.search(line):
            raise WaveformError(f"{path}: line {number}: {line.strip()}")
    if not COMPLETED.search(text):
        raise WaveformError(f"{path}: no end of the .control section: truncated or failed run")


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.runcheck",
        description="Fail unless an ngspice log shows a whole run from a DC operating point.",
    )
    parser.add_argument("--log", default="run.log", help=f"ngspice log; {waveform.RELATIVE_NAMES}")
    args = parser.parse_args(argv)
    check_log(args.log)


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.runcheck", main))
