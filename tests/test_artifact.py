import math

import numpy as np
import pytest

from kagbioamp import artifact
from kagbioamp.waveform import WaveformError

VREF = 0.54
VDD = 1.2
GAIN = 100.0
TAU = 1e-3
EDGE = 1e-6
WIDTH = 100e-6
T_END = 11.5e-3

# pulse starts (foot of the leading edge) and heights
LINEAR = (0.5e-3, 2e-3)
SMALL = (2.0e-3, 20e-3)
LARGE = (6.0e-3, 100e-3)
BLANKED = (10.05e-3, 100e-3)
BLANK_RISE = 10.0e-3
BLANK_FALL = 10.2e-3

LEVELS = (20, 100)
ARGS = ("--levels", 20, 100, "--min-window-tau", 3.2, "--min-window-blanked", 1.1e-3)


def half(foot):
    """Half-height time of a 1 us edge that starts at foot."""
    return foot + EDGE / 2


def pulse_knots(foot, height):
    return [(foot, 0.0), (foot + EDGE, height), (foot + WIDTH, height), (foot + WIDTH + EDGE, 0.0)]


def pwl(t, knots):
    times, values = zip(*knots)
    return np.interp(t, times, values)


def decay(t, since, start, tau):
    return start * np.exp(-np.maximum(t - since, 0.0) / tau)


def bump(t, at, height, width=50e-6):
    return height * np.exp(-0.5 * ((t - at) / width) ** 2)


def response(t, foot, during, after):
    """Output level during a pulse and after it, following the source's edges."""
    weight = pwl(t, pulse_knots(foot, 1.0))
    return np.where(t < foot + WIDTH / 2, weight * during, weight * during + (1 - weight) * after)


def record(times, small=(0.12, 0.06), large_slow="outp", blanked=(0.08, 0.05),
           linear_height=LINEAR[1], undershoot=True, swap=False, blanked_pulse=True,
           small_height=SMALL[1], settle_rise=BLANK_RISE, stuck=None, t_end=T_END):
    """Outputs around VREF for the linear, 20 mV, 100 mV and blanked pulses.

    After the 20 mV pulse outp falls back from -small[0] and outn from
    +small[1], both with a 0.5 ms time constant. After the 100 mV pulse the
    slow output decays from 0.2 V with TAU and the other one carries a 40 mV
    bump 3 ms after the pulse. After the blanked release outp decays from
    +blanked[0] with 100 us and outn from -blanked[1] with 50 us.
    """
    x_knots = pulse_knots(LINEAR[0], linear_height) + pulse_knots(SMALL[0], small_height)
    x_knots += pulse_knots(*LARGE)
    if blanked_pulse:
        x_knots += pulse_knots(*BLANKED)
    settle_knots = [(10e-6, 0.0), (11e-6, VDD), (100e-6, VDD), (101e-6, 0.0),
                    (settle_rise, 0.0), (settle_rise + EDGE, VDD),
                    (BLANK_FALL, VDD), (BLANK_FALL + EDGE, 0.0)]
    # Every edge is a time point, as the simulator's breakpoints make it.
    edges = [k for k, _ in x_knots + settle_knots if k < t_end]
    t = np.union1d(times(t_end, 5e-6), edges)
    x = pwl(t, [(0.0, 0.0)] + x_knots)
    settle = pwl(t, [(0.0, 0.0)] + settle_knots)

    def within(start, stop):
        return (t > start) & (t <= stop)

    d = np.zeros_like(t)
    c = np.zeros_like(t)

    # linear pulse: first-order high-pass with gain GAIN
    start, end = half(LINEAR[0]), half(LINEAR[0] + WIDTH)
    top = GAIN * linear_height
    tail = top * (math.exp(-WIDTH / TAU) - 1) * (1 if undershoot else -1)
    window = within(LINEAR[0], SMALL[0])
    d[window] = response(t, LINEAR[0], decay(t, start, top, TAU), decay(t, end, tail, TAU))[window]

    # 20 mV pulse
    end = half(SMALL[0] + WIDTH)
    window = within(SMALL[0], LARGE[0])
    up = response(t, SMALL[0], 0.5, -decay(t, end, small[0], 0.5e-3))
    down = response(t, SMALL[0], -0.45, decay(t, end, small[1], 0.5e-3))
    d[window] = (up - down)[window]
    c[window] = ((up + down) / 2)[window]

    # 100 mV pulse
    end = half(LARGE[0] + WIDTH)
    window = within(LARGE[0], settle_rise)
    slow = response(t, LARGE[0], 0.6, -decay(t, end, 0.2, TAU) if stuck is None else -stuck)
    fast = response(t, LARGE[0], -0.5, bump(t, end + 3e-3, 0.04))
    up, down = (slow, fast) if large_slow == "outp" else (-fast, -slow)
    d[window] = (up - down)[window]
    c[window] = ((up + down) / 2)[window]

    # blanked pulse, outputs held at vref until the release
    release = half(BLANK_FALL)
    window = t >= release
    up = decay(t, release, blanked[0], 100e-6)
    down = -decay(t, release, blanked[1], 50e-6)
    d[window] = (up - down)[window]
    c[window] = ((up + down) / 2)[window]

    outp, outn = VREF + c + d / 2, VREF + c - d / 2
    if swap:
        outp, outn = outn, outp
    return {"time": t, "v(outp)": outp, "v(outn)": outn, "v(xfe.vref)": np.full_like(t, VREF),
            "v(sigp)": VREF + x / 2, "v(sign)": VREF - x / 2, "v(settle)": settle}


def measure(columns, min_window_tau=3.2, min_window_blanked=1.1e-3):
    return artifact.measure(columns, LEVELS, min_window_tau, min_window_blanked)


def recovery_ratio(result, level):
    return result.figures()[f"recovery_{level}mv_tau"]


def test_time_constant_of_the_linear_decay(times):
    r = measure(record(times))
    assert r.tau_s == pytest.approx(TAU, rel=2e-3)
    assert r.gain == pytest.approx(GAIN, rel=0.1)
    assert r.decay_v == pytest.approx(GAIN * LINEAR[1] * (1 - math.exp(-0.1)), rel=0.01)


@pytest.mark.parametrize("small", [(0.12, 0.06), (0.06, 0.12)])
def test_recovery_waits_for_the_slower_output(times, small):
    r = measure(record(times, small=small))
    # 0.5 ms ln(0.12 / 0.03) from the trailing edge, over TAU
    assert recovery_ratio(r, 20) == pytest.approx(0.5 * math.log(4), abs=2e-3)
    # (0.12 - 0.06) / 2 at 100 us after the pulse, either sign
    assert r.cm_v[20] == pytest.approx(0.03 * math.exp(-0.2), abs=2e-5)


@pytest.mark.parametrize("slow", ["outp", "outn"])
def test_recovery_counts_a_late_excursion(times, slow):
    r = measure(record(times, large_slow=slow))
    # The bump leaves the band until 3 ms + 50 us sqrt(2 ln(4/3)).
    expected = 3.0 + 0.05 * math.sqrt(2 * math.log(4 / 3))
    assert recovery_ratio(r, 100) == pytest.approx(expected, abs=2e-3)
    assert r.cm_v[100] == pytest.approx(0.1 * math.exp(-0.1), abs=2e-5)


@pytest.mark.parametrize("blanked, expected", [
    ((0.08, 0.05), 100 * math.log(0.08 / 0.03)),    # outp slower
    ((0.04, 0.2), 50 * math.log(0.2 / 0.03)),       # outn slower
])
def test_blanked_recovery_from_the_release(times, blanked, expected):
    r = measure(record(times, blanked=blanked))
    assert r.figures()["blanked_recovery_us"] == pytest.approx(expected, abs=1.0)


def test_outputs_already_inside_the_band_recover_at_once(times):
    r = measure(record(times, small=(0.02, 0.01), blanked=(0.02, 0.01)))
    assert recovery_ratio(r, 20) == pytest.approx(0.0, abs=1e-3)
    assert r.figures()["blanked_recovery_us"] == 0.0


@pytest.mark.parametrize("first, second", [(0.04, -0.025), (-0.04, 0.025), (0.025, -0.04), (-0.025, 0.04)])
def test_common_mode_distance_takes_the_larger_side(times, first, second):
    cols = record(times, small=(0.03, 0.03))
    t = cols["time"]
    end = half(SMALL[0] + WIDTH)
    extra = bump(t, end + 1e-3, first) + bump(t, end + 2e-3, second)
    cols["v(outp)"] = cols["v(outp)"] + extra
    cols["v(outn)"] = cols["v(outn)"] + extra
    assert measure(cols).cm_v[20] == pytest.approx(0.04, abs=2e-5)


def test_common_mode_is_judged_from_100_us_after_the_pulse(times):
    cols = record(times, small=(0.03, 0.03))
    end = half(SMALL[0] + WIDTH)
    extra = bump(cols["time"], end + 40e-6, 0.05, width=10e-6)
    cols["v(outp)"] = cols["v(outp)"] + extra
    cols["v(outn)"] = cols["v(outn)"] + extra
    assert measure(cols).cm_v[20] < 1e-3


def test_swapped_outputs_fail(times):
    with pytest.raises(WaveformError, match="inverted"):
        measure(record(times, swap=True))


def test_overshoot_after_the_linear_pulse_fails(times):
    with pytest.raises(WaveformError, match="no high-pass undershoot"):
        measure(record(times, undershoot=False))


def test_linear_pulse_must_stay_linear(times):
    with pytest.raises(WaveformError, match="lower it"):
        measure(record(times, linear_height=5e-3))


def test_unrecovered_output_prints_the_window_as_a_lower_bound(times):
    r = measure(record(times, stuck=0.05))
    window = BLANK_RISE - half(LARGE[0] + WIDTH)
    assert r.recoveries[100].time_s is None
    assert r.recoveries[100].late == "v(outp)"
    assert recovery_ratio(r, 100) == pytest.approx(window / TAU, rel=3e-3)
    assert recovery_ratio(r, 100) > 3.2


def test_unrecovered_blanked_output_prints_the_window(times):
    cols = record(times)
    release = half(BLANK_FALL)
    cols["v(outn)"] = np.where(cols["time"] > release, VREF - 0.04, cols["v(outn)"])
    r = measure(cols)
    assert r.blanked.time_s is None and r.blanked.late == "v(outn)"
    assert r.figures()["blanked_recovery_us"] == pytest.approx((T_END - release) * 1e6, abs=0.01)


@pytest.mark.parametrize(
    "kwargs, measure_kwargs, message",
    [
        ({}, {"min_window_tau": 4.0}, "lengthen it"),
        ({}, {"min_window_blanked": 2e-3}, "lengthen it"),
        ({"small_height": 30e-3}, {}, "where 20 mV is expected"),
        ({"blanked_pulse": False}, {}, "expected 3"),
        ({"settle_rise": 10.1e-3}, {}, "settle changes during the pulse"),
        ({"t_end": 10.1e-3}, {}, "still on at the end"),
        ({"linear_height": 0.0}, {}, "expected 3"),
    ],
)
def test_unmeasurable_records_fail(times, kwargs, measure_kwargs, message):
    with pytest.raises(WaveformError, match=message):
        measure(record(times, **kwargs), **measure_kwargs)


def test_flat_decay_fails(times):
    cols = record(times)
    t = cols["time"]
    after = (t > half(LINEAR[0] + WIDTH) + 20e-6) & (t < SMALL[0])
    cols["v(outp)"][after] = VREF
    cols["v(outn)"][after] = VREF
    with pytest.raises(WaveformError, match="no time constant|nothing to fit"):
        measure(cols)


def test_cli_prints_the_figures(times, wrdata, cli, parse_figures):
    wrdata("artifact.dat", record(times, stuck=0.05))
    run = cli("kagbioamp.artifact", "--file", "artifact.dat", *ARGS)
    assert run.returncode == 0, run.stderr
    figs = parse_figures(run.stdout)
    assert list(figs) == ["tau_ms", "recovery_20mv_tau", "recovery_100mv_tau",
                          "cm_20mv_mv", "cm_100mv_mv", "blanked_recovery_us"]
    assert figs["tau_ms"] == pytest.approx(1.0, rel=2e-3)
    assert figs["recovery_20mv_tau"] == pytest.approx(0.5 * math.log(4), abs=2e-3)
    assert figs["recovery_100mv_tau"] > 3.2
    assert figs["cm_100mv_mv"] == pytest.approx(25.0, abs=0.1)
    assert figs["blanked_recovery_us"] == pytest.approx(100 * math.log(8 / 3), abs=1.0)
    assert "lower bound" in run.stderr


def _cut(path):
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])


def _garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[-50] = lines[-50].replace("e-01", "e-O1", 1)
    path.write_text("".join(lines))


def _drop_settle(path):
    path.write_text(path.read_text().replace("v(settle)", "v(enable)"))


@pytest.mark.parametrize(
    "damage, message",
    [
        (_cut, "truncated"),
        (_garble, "is not a number"),
        (_drop_settle, "no column 'v(settle)'"),
        (lambda path: path.unlink(), "file not found"),
    ],
)
def test_cli_fails_on_damaged_file(times, wrdata, cli, damage, message):
    damage(wrdata("artifact.dat", record(times)))
    run = cli("kagbioamp.artifact", "--file", "artifact.dat", *ARGS)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert message in run.stderr


@pytest.mark.parametrize(
    "case, message",
    [("artifact_truncated.dat", "truncated"), ("artifact_garbled.dat", "fields where the header has 7")],
)
def test_cli_fails_on_stored_cases(cases, cli, tmp_path, case, message):
    (tmp_path / "artifact.dat").write_bytes((cases / case).read_bytes())
    run = cli("kagbioamp.artifact", "--file", "artifact.dat", *ARGS)
    assert run.returncode != 0 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert message in run.stderr


def test_cli_fails_on_swapped_outputs(times, wrdata, cli):
    wrdata("artifact.dat", record(times, swap=True))
    run = cli("kagbioamp.artifact", "--file", "artifact.dat", *ARGS)
    assert run.returncode != 0 and run.stdout == ""
    assert "inverted" in run.stderr
