import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def jittered_times(t_end, max_step, seed=1):
    """Times from 0 to t_end with random steps between 0.3 and 1 max_step."""
    rng = np.random.default_rng(seed)
    steps = max_step * rng.uniform(0.3, 1.0, size=int(t_end / (0.3 * max_step)) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def write_wrdata(path, columns):
    """Write columns (name -> array, time first) as ngspice wrdata does."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{n:<15}" for n in names).rstrip() + " \n")
        for row in data:
            out.write(" " + "  ".join(f"{v:.8e}" for v in row) + " \n")
    return Path(path)


@pytest.fixture
def times():
    return jittered_times


@pytest.fixture
def wrdata(tmp_path):
    """Write a wrdata file in tmp_path and return its path."""

    def write(name, columns):
        return write_wrdata(tmp_path / name, columns)

    return write


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def cli(tmp_path):
    """Run ``python3 -m MODULE ARGS`` from the repository root, SIGNOFF_DIR=tmp_path."""

    def run(module, *args):
        env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        return subprocess.run(
            [sys.executable, "-m", module, *map(str, args)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
        )

    return run


def figures(stdout):
    """Parse ``name = number`` lines; any other line is an error."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"stray stdout line: {line!r}"
        out[name] = float(value)
    return out


@pytest.fixture
def parse_figures():
    return figures
