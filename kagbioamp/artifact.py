from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np
from scipy.optimize import minimize_scalar

from . import waveform
from .waveform import WaveformError

OUTP = "v(outp)"
OUTN = "v(outn)"
VREF = "v(xfe.vref)"
SIGP = "v(sigp)"
SIGN = "v(sign)"
SETTLE = "v(settle)"
COLUMNS = (OUTP, OUTN, VREF, SIGP, SIGN, SETTLE)

BAND_V = 30e-3              # an output has recovered inside vref +/- this
LINEAR_V = 0.2              # the linear pulse keeps both outputs inside vref +/- this
CM_DELAY_S = 100e-6         # common mode is judged from this long after a pulse
DETECT_V = 50e-6            # source level that marks a pulse
# A window ends where settle leaves its low level, since the switches begin
# to pull the outputs to vref before settle reaches half its swing.
SETTLE_REST = 0.1
LEVEL_TOLERANCE = 0.01

# The decay is fitted from 100 us after the linear pulse, once the closed
# loop (about 8 us) and the OTA's inner nodes have settled from the edge.
FIT_DELAY_S = 100e-6
FIT_POINTS = 2000
MIN_FIT_TAU = 1.0           # fit window, in time constants
MAX_FIT_ERROR = 0.01        # rms residual over the decay's amplitude
MIN_DECAY_V = 0.5e-3


@dataclass(frozen=True)
class Pulse:
    first: float            # source leaves rest
    start: float            # half height, leading edge
    end: float              # half height, trailing edge
    height: float           # signed peak of sigp - sign


@dataclass(frozen=True)
class Recovery:
    time_s: float | None    # None if an output is still outside the band
    window_s: float
    late: str = ""          # output still outside the band at the window's end
    farthest_v: float = 0.0

    def lower_bound(self) -> float:
        return self.window_s if self.time_s is None else self.time_s


@dataclass(frozen=True)
class ArtifactResult:
    tau_s: float
    gain: float
    decay_v: float
    fit_error: float
    recoveries: dict[int, Recovery]
    cm_v: dict[int, float]
    blanked: Recovery

    def figures(self) -> dict[str, float]:
        figures = {"tau_ms": self.tau_s * 1e3}
        for level, recovery in self.recoveries.items():
            figures[f"recovery_{level}mv_tau"] = recovery.lower_bound() / self.tau_s
        for level, distance in self.cm_v.items():
            figures[f"cm_{level}mv_mv"] = distance * 1e3
        figures["blanked_recovery_us"] = self.blanked.lower_bound() * 1e6
        return figures


def _crossing(t: np.ndarray, y: np.ndarray, i: int, level: float) -> float:
    """Time at which the line from sample i to i + 1 reaches level."""
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def _runs(flags: np.ndarray) -> list[tuple[int, int]]:
    """Index ranges [first, stop) where flags is true."""
    padded = np.concatenate(([False], flags, [False])).astype(int)
    steps = np.diff(padded)
    return list(zip(np.flatnonzero(steps == 1), np.flatnonzero(steps == -1)))


def find_pulses(t: np.ndarray, x: np.ndarray) -> list[Pulse]:
    """Pulses of the differential source, edges at half their own height."""
    size = np.abs(x)
    pulses = []
    for first, stop in _runs(size > DETECT_V):
        if first == 0:
            raise WaveformError("the source is not at rest at the start of the data")
        if stop == len(t):
            raise WaveformError(
                f"the pulse from {t[first]:.9g} s is still on at the end of the data"
            )
        segment = x[first:stop]
        height = float(segment[np.argmax(size[first:stop])])
        if np.any(segment * height < 0):
            raise WaveformError(f"the pulse from {t[first]:.9g} s changes sign")
        level = abs(height) / 2
        lead = first - 1 + int(np.argmax(size[first:stop] >= level))
        trail = first + int(np.flatnonzero(size[first:stop] >= level)[-1])
        pulses.append(Pulse(
            first=float(t[first - 1]),
            start=_crossing(t, size, lead, level),
            end=_crossing(t, size, trail, level),
            height=height,
        ))
    return pulses


def settle_intervals(t: np.ndarray, settle: np.ndarray) -> list[tuple[float, float]]:
    """Times at which settle leaves its low level and falls through half its swing."""
    low, high = float(settle.min()), float(settle.max())
    if high - low < 0.5:
        raise WaveformError(
            f"settle swings only from {low:.3g} to {high:.3g} V: never asserted"
        )
    level = (low + high) / 2
    rest = low + SETTLE_REST * (high - low)
    intervals = []
    for first, stop in _runs(settle > level):
        foot = first
        while foot > 0 and settle[foot - 1] > rest:
            foot -= 1
        rise = float(t[max(foot - 1, 0)])
        fall = float(t[-1]) if stop == len(t) else _crossing(t, settle, stop - 1, level)
        intervals.append((rise, fall))
    return intervals


def recovery(
    t: np.ndarray,
    outputs: Mapping[str, np.ndarray],
    vref: np.ndarray,
    t0: float,
    t1: float,
) -> Recovery:
    """Time from t0 until every output stays inside the band up to t1."""
    latest, late, farthest = 0.0, "", 0.0
    for name, v in outputs.items():
        times, error = waveform._clip(t, np.abs(v - vref), t0, t1)
        farthest = max(farthest, float(error.max()))
        outside = np.flatnonzero(error > BAND_V)
        if not outside.size:
            continue
        k = int(outside[-1])
        if k == len(error) - 1:
            late = late or name
            continue
        latest = max(latest, _crossing(times, error, k, BAND_V) - t0)
    if late:
        return Recovery(None, t1 - t0, late, farthest)
    return Recovery(latest, t1 - t0, "", farthest)


def fit_decay(t: np.ndarray, d: np.ndarray, t0: float, t1: float) -> tuple[float, float, float, float]:
    """Fit d = a exp(-(t - t0) / tau) + b over [t0, t1]; return tau, a, b, rms error."""
    grid = np.linspace(t0, t1, FIT_POINTS)
    y = waveform.resample(t, d, grid)
    s = grid - t0
    span = t1 - t0

    def solve(log_tau: float) -> tuple[np.ndarray, float]:
        basis = np.column_stack((np.exp(-s / math.exp(log_tau)), np.ones_like(s)))
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = y - basis @ coef
        return coef, float(residual @ residual)

    # Scan first, so that the bounded search starts in the right valley.
    logs = np.linspace(math.log(span / 100), math.log(span * 100), 241)
    costs = [solve(v)[1] for v in logs]
    best = int(np.argmin(costs))
    if best in (0, len(logs) - 1):
        raise WaveformError(
            f"the decay after the linear pulse has no time constant between "
            f"{span / 100:.3g} and {span * 100:.3g} s"
        )
    found = minimize_scalar(
        lambda v: solve(v)[1],
        bounds=(logs[best - 1], logs[best + 1]),
        method="bounded",
        options={"xatol": 1e-7},
    )
    tau = math.exp(found.x)
    (a, b), cost = solve(found.x)
    return tau, float(a), float(b), math.sqrt(cost / len(s))


def _window_end(after: float, events: Sequence[float], end: float) -> float:
    return min([e for e in events if e > after] + [end])


def measure(
    columns: Mapping[str, np.ndarray],
    levels: Sequence[int],
    min_window_tau: float,
    min_window_blanked: float,
) -> ArtifactResult:
    """Time constant, artifact recovery and common-mode distance of one record."""
    for name in (waveform.TIME, *COLUMNS):
        if name not in columns:
            raise WaveformError(f"no column {name!r}")
    for level in levels:
        if int(level) != level or level <= 0:
            raise WaveformError(f"pulse level {level} mV must be a whole number above 0")
    t = np.asarray(columns[waveform.TIME], dtype=float)
    outp = np.asarray(columns[OUTP], dtype=float)
    outn = np.asarray(columns[OUTN], dtype=float)
    vref = np.asarray(columns[VREF], dtype=float)
    x = np.asarray(columns[SIGP], dtype=float) - np.asarray(columns[SIGN], dtype=float)
    settle = np.asarray(columns[SETTLE], dtype=float)
    outputs = {OUTP: outp, OUTN: outn}

    # PULSES AND SETTLE
    pulses = find_pulses(t, x)
    intervals = settle_intervals(t, settle)
    free, blanked = [], []
    for pulse in pulses:
        inside = [(rise, fall) for rise, fall in intervals if rise < pulse.end and fall > pulse.first]
        if not inside:
            free.append(pulse)
        elif inside[0][0] < pulse.first and inside[0][1] > pulse.end:
            blanked.append((pulse, inside[0][1]))
        else:
            raise WaveformError(
                f"settle changes during the pulse at {pulse.start:.9g} s: "
                "it must be low throughout or high throughout"
            )
    if len(free) != len(levels) + 1 or len(blanked) != 1:
        raise WaveformError(
            f"found {len(free)} pulses with settle low and {len(blanked)} blanked: "
            f"expected {len(levels) + 1} (a linear one, then {', '.join(map(str, levels))} mV) "
            "and 1 blanked"
        )
    events = sorted([p.first for p in pulses] + [rise for rise, _ in intervals])
    end = float(t[-1])

    # LINEAR PULSE
    linear = free[0]
    linear_end = _window_end(linear.end, events, end)
    d = outp - outn
    before = float(np.interp(linear.first, t, d))
    top = float(np.interp(linear.end - 0.1 * (linear.end - linear.start), t, d))
    gain = (top - before) / linear.height
    if not gain > 0:
        raise WaveformError(
            f"the differential output steps by {(top - before) * 1e3:.4g} mV for a "
            f"{linear.height * 1e3:.4g} mV pulse: inverted (outp and outn swapped?)"
        )
    for name, v in outputs.items():
        low, high = waveform.extremes(t, v - vref, linear.first, linear_end)
        if max(-low, high) > LINEAR_V:
            raise WaveformError(
                f"the linear pulse of {linear.height * 1e3:.4g} mV moves {name} "
                f"{max(-low, high) * 1e3:.4g} mV from vref, over {LINEAR_V * 1e3:g} mV: "
                "lower it"
            )
    fit_start = linear.end + FIT_DELAY_S
    waveform.check_window(t, fit_start, linear_end, "decay window after the linear pulse")
    tau, decay, _, rms = fit_decay(t, d, fit_start, linear_end)
    decay *= math.exp(FIT_DELAY_S / tau)
    if decay * linear.height > 0:
        raise WaveformError(
            f"the decay after the linear pulse starts at {decay * 1e3:.4g} mV, "
            "on the pulse's own side: no high-pass undershoot"
        )
    if abs(decay) < MIN_DECAY_V:
        raise WaveformError(
            f"the decay after the linear pulse is {abs(decay) * 1e3:.3g} mV, "
            f"under {MIN_DECAY_V * 1e3:g} mV: nothing to fit"
        )
    if rms > MAX_FIT_ERROR * abs(decay):
        raise WaveformError(
            f"the decay after the linear pulse is not one exponential: rms error "
            f"{rms * 1e3:.3g} mV against {abs(decay) * 1e3:.3g} mV"
        )
    if linear_end - fit_start < MIN_FIT_TAU * tau:
        raise WaveformError(
            f"the decay window lasts {(linear_end - fit_start) / tau:.3g} time "
            f"constants of {tau * 1e3:.4g} ms, under {MIN_FIT_TAU:g}: lengthen it"
        )

    # OVERLOAD WITH SETTLE LOW
    recoveries, cm = {}, {}
    common = (outp + outn) / 2 - vref
    for level, pulse in zip(levels, free[1:]):
        if abs(abs(pulse.height) * 1e3 - level) > LEVEL_TOLERANCE * level:
            raise WaveformError(
                f"the pulse at {pulse.start:.9g} s is {abs(pulse.height) * 1e3:.4g} mV "
                f"where {level} mV is expected"
            )
        stop = _window_end(pulse.end, events, end)
        if stop - pulse.end < min_window_tau * tau:
            raise WaveformError(
                f"the window after the {level} mV pulse lasts "
                f"{(stop - pulse.end) / tau:.3g} time constants, under "
                f"{min_window_tau:g}: lengthen it"
            )
        recoveries[level] = recovery(t, outputs, vref, pulse.end, stop)
        low, high = waveform.extremes(t, common, pulse.end + CM_DELAY_S, stop)
        cm[level] = max(-low, high)

    # BLANKED PULSE
    release = blanked[0][1]
    stop = _window_end(release, events, end)
    if stop - release < min_window_blanked:
        raise WaveformError(
            f"the window after the blanked pulse's release lasts "
            f"{(stop - release) * 1e6:.4g} us, under {min_window_blanked * 1e6:.4g} us: "
            "lengthen it"
        )
    blanked_recovery = recovery(t, outputs, vref, release, stop)

    return ArtifactResult(
        tau_s=tau,
        gain=gain,
        decay_v=abs(decay),
        fit_error=rms / abs(decay),
        recoveries=recoveries,
        cm_v=cm,
        blanked=blanked_recovery,
    )


def measure_file(path, levels, min_window_tau, min_window_blanked) -> ArtifactResult:
    """Read a wrdata file (name resolved with :func:`waveform.resolve`) and measure it."""
    columns = waveform.read_wrdata(waveform.resolve(path), required=COLUMNS)
    return measure(columns, levels, min_window_tau, min_window_blanked)


def report(result: ArtifactResult) -> list[str]:
    lines = [
        f"artifact: gain {result.gain:.5g}, decay {result.decay_v * 1e3:.4g} mV with "
        f"tau {result.tau_s * 1e3:.5g} ms, rms fit error {result.fit_error * 100:.3g} %"
    ]
    named = [(f"{level} mV pulse", r) for level, r in result.recoveries.items()]
    for what, r in named + [("blanked pulse", result.blanked)]:
        if r.time_s is None:
            lines.append(
                f"artifact: {r.late} has not recovered {r.window_s * 1e6:.0f} us after the "
                f"{what}, so the window's length is printed as a lower bound"
            )
        else:
            lines.append(
                f"artifact: {what} recovered after {r.time_s * 1e6:.1f} us, farthest "
                f"output {r.farthest_v * 1e3:.4g} mV from vref"
            )
    return lines


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.artifact",
        description="High-pass time constant, recovery from overload pulses and "
        "the common mode after them, from an ngspice wrdata file.",
    )
    parser.add_argument("--file", required=True, help=f"wrdata file; {waveform.RELATIVE_NAMES}")
    parser.add_argument(
        "--levels", type=int, nargs="+", required=True,
        help="heights in mV of the pulses with settle low after the linear one, in order",
    )
    parser.add_argument(
        "--min-window-tau", type=float, required=True,
        help="shortest window after a pulse with settle low, in time constants",
    )
    parser.add_argument(
        "--min-window-blanked", type=float, required=True,
        help="shortest window after the blanked pulse's release, in s",
    )
    args = parser.parse_args(argv)
    result = measure_file(args.file, args.levels, args.min_window_tau, args.min_window_blanked)
    for line in report(result):
        print(line, file=sys.stderr)
    waveform.print_figures(result.figures())


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.artifact", main))
