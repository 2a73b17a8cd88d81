from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

import numpy as np

TIME = "time"

# A plain decimal number as ngspice prints it.  Python's float() would also
# take "1_0", "infinity" or "nan"; those are refused or reported on their own.
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
_NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)\Z", re.IGNORECASE)


class WaveformError(ValueError):
    """An input file, a measurement or a run is not usable; the message is one line."""


# Shared by the --help text of every command that takes a file of a run.
RELATIVE_NAMES = (
    "a relative name is taken inside $SIGNOFF_DIR or, where SIGNOFF_DIR is "
    "unset, from the current directory"
)


def signoff_dir() -> Path | None:
    """The folder named by ``SIGNOFF_DIR``, or None when it is not set."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        return None
    folder = Path(name)
    if not folder.exists():
        raise WaveformError(f"SIGNOFF_DIR is {name}, which does not exist")
    if not folder.is_dir():
        raise WaveformError(f"SIGNOFF_DIR is {name}, which is not a folder")
    return folder


def resolve(name: str | os.PathLike) -> Path:
    """Return the path of a waveform file.

    An absolute name is used as it is.  A relative name is taken inside the
    folder named by the environment variable ``SIGNOFF_DIR`` or, when that is
    not set, relative to the current directory.
    """
    path = Path(name)
    if path.is_absolute():
        return path
    base = signoff_dir()
    return base / path if base else path


def existing_file(path: str | os.PathLike) -> Path:
    """Return ``path`` if it names a file; fail on a missing one or a folder."""
    path = Path(path)
    if path.is_dir():
        raise WaveformError(f"{path}: is a folder, not a file")
    if not path.exists():
        raise WaveformError(f"{path}: file not found")
    return path


def read_text(path: str | os.PathLike, allow_empty: bool = False) -> str:
    """Text of a UTF-8 file; a missing, unreadable or (unless allowed) empty one fails."""
    path = existing_file(path)
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise WaveformError(f"{path}: cannot read: {exc.strerror or exc}") from None
    if b"\0" in raw:
        raise WaveformError(f"{path}: holds NUL bytes: garbled file")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        line = raw.count(b"\n", 0, exc.start) + 1
        raise WaveformError(
            f"{path}: line {line}: byte 0x{raw[exc.start]:02x} is not UTF-8 text"
        ) from None
    if not allow_empty and not text.strip():
        raise WaveformError(f"{path}: file is empty")
    return text


def read_wrdata(
    path: str | os.PathLike,
    required: Iterable[str] = (),
    min_rows: int = 2,
    scale: str = TIME,
) -> dict[str, np.ndarray]:
    """Read a ``wrdata`` file into a dict of numpy columns keyed by name.

    Names are lower-cased.  The file must have a ``scale`` column (``time``
    unless told, ``frequency`` for an ac or noise run) that strictly
    increases, every column named in ``required``, at least ``min_rows`` rows,
    the same number of fields on every row and only finite numbers.
    """
    path = Path(path)
    text = read_text(path)
    if not text.endswith("\n"):
        # ngspice ends every line; a cut last line may still parse as numbers.
        raise WaveformError(f"{path}: last line is not ended: truncated file")
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1)]
    lines = [(n, fields) for n, fields in lines if fields]

    header_line, names = lines[0]
    if all(_NUMBER.match(f) or _NOT_FINITE.match(f) for f in names):
        raise WaveformError(
            f"{path}: line {header_line}: expected a header of column names "
            "(set wr_vecnames before wrdata)"
        )
    names = [f.lower() for f in names]
    seen = set()
    for name in names:
        if name in seen:
            raise WaveformError(f"{path}: column {name!r} appears twice")
        seen.add(name)
    scale = scale.lower()
    for name in [scale, *(r.lower() for r in required)]:
        if name not in seen:
            raise WaveformError(
                f"{path}: no column {name!r}; columns are {', '.join(names)}"
            )

    width = len(names)
    rows = lines[1:]
    data = np.empty((len(rows), width))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != width:
            raise WaveformError(
                f"{path}: line {n}: {len(fields)} fields where the header has "
                f"{width} (truncated or garbled file)"
            )
        for j, field in enumerate(fields):
            if not _NUMBER.match(field):
                if _NOT_FINITE.match(field):
                    raise WaveformError(
                        f"{path}: line {n}: column {names[j]!r} is {field}"
                    )
                raise WaveformError(
                    f"{path}: line {n}: column {names[j]!r}: {field!r} is "
                    "not a number"
                )
        data[i] = [float(f) for f in fields]

    if len(rows) < min_rows:
        raise WaveformError(
            f"{path}: {len(rows)} data rows, at least {min_rows} needed"
        )
    if not np.all(np.isfinite(data)):
        # Numbers too large for a float overflow to infinity.
        i, j = np.argwhere(~np.isfinite(data))[0]
        raise WaveformError(
            f"{path}: line {rows[i][0]}: column {names[j]!r} is not finite"
        )

    columns = {name: data[:, j].copy() for j, name in enumerate(names)}
    steps = np.diff(columns[scale])
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = bad[0] + 1
        raise WaveformError(
            f"{path}: line {rows[i][0]}: {scale} {columns[scale][i]:.9g} does not "
            f"increase (previous {columns[scale][i - 1]:.9g})"
        )
    return columns


def check_window(t: np.ndarray, t0: float, t1: float, what: str = "window") -> None:
    """Fail unless ``t0 < t1`` and the data cover ``[t0, t1]``."""
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise WaveformError(f"{what} [{t0:g}, {t1:g}] s is not finite")
    if not t0 < t1:
        raise WaveformError(f"{what} [{t0:g}, {t1:g}] s is empty or inverted")
    # Allow for rounding in window edges computed from the last time point.
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise WaveformError(
            f"{what} [{t0:.9g}, {t1:.9g}] s is not covered by the data, "
            f"which run from {t[0]:.9g} to {t[-1]:.9g} s"
        )


def resample(t: np.ndarray, y: np.ndarray, grid: np.ndarray) -> np.ndarray:
    """Linearly interpolate ``y(t)`` onto ``grid``, which the data must cover."""
    grid = np.asarray(grid, dtype=float)
    check_window(t, float(grid[0]), float(grid[-1]), "resampling grid")
    return np.interp(grid, t, y)


def uniform_grid(t0: float, step: float, count: int) -> np.ndarray:
    """Return ``count`` uniformly spaced times ``t0 + k * step``."""
    if count < 2 or not step > 0:
        raise WaveformError("a uniform grid needs 2 or more points and a positive step")
    return t0 + step * np.arange(count)


def _clip(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples of the piecewise-linear ``y(t)`` inside ``[t0, t1]``, with both edges."""
    check_window(t, t0, t1)
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tt, yy


def extremes(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """Exact minimum and maximum of the piecewise-linear ``y(t)`` over ``[t0, t1]``."""
    _, yy = _clip(t, y, t0, t1)
    return float(yy.min()), float(yy.max())


def mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of the piecewise-linear ``y(t)`` over ``[t0, t1]``."""
    tt, yy = _clip(t, y, t0, t1)
    area = np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))
    return float(area / (tt[-1] - tt[0]))


def max_step(t: np.ndarray, t0: float, t1: float) -> float:
    """Largest time step of the raw samples over ``[t0, t1]``."""
    check_window(t, t0, t1)
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t1, side="left")), len(t) - 1)
    if last <= first:
        return float(t1 - t0)
    return float(np.max(np.diff(t[first : last + 1])))


def print_figures(figures: Mapping[str, float]) -> None:
    """Print each figure as ``name = number``; all must be finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def message(prog: str, error: BaseException) -> str:
    """The one line that reports a failed command on stderr."""
    if isinstance(error, OSError) and error.filename is not None:
        text = f"{error.filename}: {error.strerror or error}"
    else:
        text = str(error) or type(error).__name__
    return f"{prog}: error: {' '.join(text.split())}"


def run(
    prog: str,
    main: Callable[[Sequence[str] | None], int | None],
    argv: Sequence[str] | None = None,
) -> int:
    """Run a command's ``main`` and return its exit status.

    A WaveformError, or an operating system error such as an output folder
    that cannot be written, is reported in one line on stderr with status 1.
    """
    try:
        status = main(argv)
    except (WaveformError, OSError, UnicodeError) as error:
        print(message(prog, error), file=sys.stderr)
        return 1
    return status or 0
