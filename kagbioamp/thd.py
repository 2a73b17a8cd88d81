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

POINTS_PER_PERIOD = 256
HARMONICS = range(2, 11)
# The simulator's own samples must resolve the 10th harmonic well: no step in
# the analysis window may be longer than this fraction of a period.
MIN_SAMPLES_PER_PERIOD = 32
# Below this fundamental amplitude of d there is no signal to measure.
MIN_FUNDAMENTAL_V = 1e-6


@dataclass(frozen=True)
class ThdResult:
    thd_pct: float
    out_vpp_mv: float
    cm_mvpp: float
    fundamental_v: float
    harmonics_v: tuple[float, ...]
    quiet_level_v: float
    cm_min_v: float
    cm_max_v: float
    window_s: tuple[float, float]

    def figures(self) -> dict[str, float]:
        return {
            "thd_pct": self.thd_pct,
            "out_vpp_mv": self.out_vpp_mv,
            "cm_mvpp": self.cm_mvpp,
        }


def measure(
    columns: Mapping[str, np.ndarray],
    freq: float,
    periods: int,
    quiet: tuple[float, float],
) -> ThdResult:
    """Measure THD, output swing and common-mode excursion (see the module doc)."""
    if not (math.isfinite(freq) and freq > 0):
        raise WaveformError(f"frequency {freq} Hz must be positive")
    if int(periods) != periods or periods < 1:
        raise WaveformError(f"periods {periods} must be a whole number of 1 or more")
    periods = int(periods)
    for name in (waveform.TIME, OUTP, OUTN):
        if name not in columns:
            raise WaveformError(f"no column {name!r}")

    t = np.asarray(columns[waveform.TIME], dtype=float)
    outp = np.asarray(columns[OUTP], dtype=float)
    outn = np.asarray(columns[OUTN], dtype=float)
    d = outp - outn
    c = 0.5 * (outp + outn)

    period = 1.0 / freq
    t1 = float(t[-1])
    t0 = t1 - periods * period
    waveform.check_window(t, t0, t1, f"analysis window of {periods} periods")
    step = waveform.max_step(t, t0, t1)
    if step > period / MIN_SAMPLES_PER_PERIOD:
        raise WaveformError(
            f"time step of {step:.3g} s in the analysis window is too coarse: "
            f"at most 1/{MIN_SAMPLES_PER_PERIOD} of the {period:.3g} s period "
            "is needed (lower the transient maximum step)"
        )

    q0, q1 = float(quiet[0]), float(quiet[1])
    waveform.check_window(t, q0, q1, "quiet window")
    if q1 > t0 + 1e-9 * period:
        raise WaveformError(
            f"quiet window [{q0:.9g}, {q1:.9g}] s overlaps the analysis window "
            f"[{t0:.9g}, {t1:.9g}] s: it must end before the sine"
        )

    count = POINTS_PER_PERIOD * periods
    grid = waveform.uniform_grid(t0, period / POINTS_PER_PERIOD, count)
    spectrum = np.fft.rfft(waveform.resample(t, d, grid))
    amplitude = 2.0 * np.abs(spectrum) / count
    fundamental = float(amplitude[periods])
    harmonics = tuple(float(amplitude[k * periods]) for k in HARMONICS)
    if not fundamental >= MIN_FUNDAMENTAL_V:
        raise WaveformError(
            f"fundamental of the differential output is {fundamental:.3g} V at "
            f"{freq:g} Hz: no signal in the analysis window"
        )
    thd = 100.0 * math.sqrt(sum(h * h for h in harmonics)) / fundamental

    quiet_level = waveform.mean(t, c, q0, q1)
    cm_min, cm_max = waveform.extremes(t, c, t0, t1)
    cm_mvpp = (max(cm_max, quiet_level) - min(cm_min, quiet_level)) * 1e3

    return ThdResult(
        thd_pct=thd,
        out_vpp_mv=2.0 * fundamental * 1e3,
        cm_mvpp=cm_mvpp,
        fundamental_v=fundamental,
        harmonics_v=harmonics,
        quiet_level_v=quiet_level,
        cm_min_v=cm_min,
        cm_max_v=cm_max,
        window_s=(t0, t1),
    )


def measure_file(path, freq: float, periods: int, quiet: tuple[float, float]) -> ThdResult:
    """Read a wrdata file (name resolved with :func:`waveform.resolve`) and measure it."""
    columns = waveform.read_wrdata(waveform.resolve(path), required=(OUTP, OUTN))
    return measure(columns, freq, periods, quiet)


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.thd",
        description="THD, differential swing and common-mode excursion "
        "from the v(outp) and v(outn) columns of an ngspice wrdata file.",
    )
    parser.add_argument("--file", required=True, help=f"wrdata file; {waveform.RELATIVE_NAMES}")
    parser.add_argument("--freq", type=float, required=True, help="sine frequency in Hz")
    parser.add_argument(
        "--periods", type=int, required=True,
        help="whole periods to analyse, at the end of the file",
    )
    parser.add_argument(
        "--quiet", type=float, nargs=2, required=True, metavar=("T0", "T1"),
        help="window in s before the sine starts, for the quiet common-mode level",
    )
    args = parser.parse_args(argv)
    result = measure_file(args.file, args.freq, args.periods, tuple(args.quiet))
    print(
        f"thd: window {result.window_s[0]:.6g} to {result.window_s[1]:.6g} s, "
        f"quiet common mode {result.quiet_level_v:.6g} V, common mode "
        f"{result.cm_min_v:.6g} to {result.cm_max_v:.6g} V",
        file=sys.stderr,
    )
    waveform.print_figures(result.figures())


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.thd", main))
