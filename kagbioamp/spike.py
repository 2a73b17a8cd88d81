from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from . import waveform
from .waveform import WaveformError

OUTP = "v(outp)"
OUTN = "v(outn)"
SIGP = "v(sigp)"
SIGN = "v(sign)"

GRID_STEP_S = 1e-6
MAX_DELAY_S = 200e-6
MIN_SIGNAL_V = 1e-6
# Output samples in the fit, after the longest delay is set aside.
MIN_FIT_POINTS = 200


@dataclass(frozen=True)
class SpikeResult:
    gain: float
    gain_db: float
    fit_error_pct: float
    delay_s: float
    offset_v: float
    drift_v_per_s: float

    def figures(self) -> dict[str, float]:
        return {
            "spike_gain_db": self.gain_db,
            "spike_fit_error_pct": self.fit_error_pct,
        }


def measure(columns: Mapping[str, np.ndarray], start: float) -> SpikeResult:
    """Fit the delayed, scaled source to the output (see the module doc)."""
    for name in (waveform.TIME, OUTP, OUTN, SIGP, SIGN):
        if name not in columns:
            raise WaveformError(f"no column {name!r}")
    t = np.asarray(columns[waveform.TIME], dtype=float)
    x_raw = np.asarray(columns[SIGP], dtype=float) - np.asarray(columns[SIGN], dtype=float)
    y_raw = np.asarray(columns[OUTP], dtype=float) - np.asarray(columns[OUTN], dtype=float)

    start = float(start)
    end = float(t[-1])
    if not start < end:
        raise WaveformError(
            f"spike window starts at {start:.9g} s, at or after the end of "
            f"the data at {end:.9g} s"
        )
    waveform.check_window(t, start, end, "spike window")
    lags = int(round(MAX_DELAY_S / GRID_STEP_S))
    count = int(math.floor((end - start) / GRID_STEP_S * (1 + 1e-12))) + 1
    if count - lags < MIN_FIT_POINTS:
        raise WaveformError(
            f"spike window [{start:.9g}, {end:.9g}] s is too short: it must run "
            f"{MAX_DELAY_S + MIN_FIT_POINTS * GRID_STEP_S:.3g} s or more"
        )
    grid = waveform.uniform_grid(start, GRID_STEP_S, count)
    x = waveform.resample(t, x_raw, grid)
    y = waveform.resample(t, y_raw, grid)

    # Times of the fit, shared by every delay; x at t - tau for delay k * step
    # is x[lags - k : count - k].
    y_fit = y[lags:]
    t_fit = grid[lags:] - grid[lags]
    size = len(y_fit)
    # Orthonormal basis of the offset and the ramp, to project them out.
    ones = np.full(size, 1.0 / math.sqrt(size))
    ramp = t_fit - t_fit.mean()
    ramp /= np.linalg.norm(ramp)

    def without_offset_and_ramp(v: np.ndarray) -> np.ndarray:
        return v - ones * (ones @ v) - ramp * (ramp @ v)

    y_perp = without_offset_and_ramp(y_fit)
    best_k, best_residual, weakest = -1, math.inf, math.inf
    for k in range(lags + 1):
        x_perp = without_offset_and_ramp(x[lags - k : count - k])
        power = float(x_perp @ x_perp)
        weakest = min(weakest, math.sqrt(power / size))
        if weakest < MIN_SIGNAL_V:
            raise WaveformError(
                f"source signal v(sigp) - v(sign) has {weakest:.3g} V rms in the "
                f"spike window, below {MIN_SIGNAL_V:g} V: no spikes to record"
            )
        residual = float(y_perp @ y_perp) - float(x_perp @ y_perp) ** 2 / power
        if residual < best_residual:
            best_k, best_residual = k, residual
    if best_k == lags:
        raise WaveformError(
            f"best fit at the longest delay searched, {MAX_DELAY_S * 1e6:g} us: "
            "the output delay is not found"
        )

    xs = x[lags - best_k : count - best_k]
    design = np.column_stack((xs, np.ones(size), t_fit))
    coef, *_ = np.linalg.lstsq(design, y_fit, rcond=None)
    gain, offset, drift = (float(v) for v in coef)
    if not gain > 0:
        raise WaveformError(
            f"gain {gain:.4g} is not positive: the output is inverted "
            "(outp and outn swapped?)"
        )
    residual = y_fit - design @ coef
    rms_residual = math.sqrt(float(np.mean(residual**2)))
    rms_signal = gain * math.sqrt(float(np.mean(xs**2)))
    return SpikeResult(
        gain=gain,
        gain_db=20.0 * math.log10(gain),
        fit_error_pct=100.0 * rms_residual / rms_signal,
        delay_s=best_k * GRID_STEP_S,
        offset_v=offset,
        drift_v_per_s=drift,
    )


def measure_file(path, start: float) -> SpikeResult:
    """Read a wrdata file (name resolved with :func:`waveform.resolve`) and measure it."""
    columns = waveform.read_wrdata(
        waveform.resolve(path), required=(OUTP, OUTN, SIGP, SIGN)
    )
    return measure(columns, start)


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.spike",
        description="Gain and fit error of a recorded spike train from an "
        "ngspice wrdata file with v(outp), v(outn), v(sigp) and v(sign).",
    )
    parser.add_argument("--file", required=True, help=f"wrdata file; {waveform.RELATIVE_NAMES}")
    parser.add_argument("--start", type=float, required=True, help="start of the window in s")
    args = parser.parse_args(argv)
    result = measure_file(args.file, args.start)
    print(
        f"spike: delay {result.delay_s * 1e6:.0f} us, gain {result.gain:.6g}, "
        f"offset {result.offset_v:.6g} V, drift {result.drift_v_per_s:.6g} V/s",
        file=sys.stderr,
    )
    waveform.print_figures(result.figures())


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.spike", main))
