import math

import numpy as np
import pytest

from kagbioamp import thd
from kagbioamp.waveform import WaveformError

F = 1000.0
T_END = 8.5e-3          # analysis window of 4 periods: 4.5 to 8.5 ms
SINE_START = 4e-3
QUIET = (3e-3, 4e-3)
VCM = 0.6
THD_1P118 = 100 * math.hypot(0.01, 0.005)


def bump(t, at, height, width=100e-6):
    return height * np.exp(-0.5 * ((t - at) / width) ** 2)


def columns(times, amp=0.4, harmonics=((2, 0.01), (3, 0.005)), shift=0.0,
            ripple=1.5e-3, cm_extra=None, swap=False, step=2e-6, t_end=T_END):
    """Outputs around VCM, silent until SINE_START, then a sine with harmonics.

    The common mode starts 100 mV low and settles well before the quiet
    window; after SINE_START it moves by `shift` and carries a ripple of
    amplitude `ripple` at twice the frequency, plus `cm_extra(t)`.
    """
    t = times(t_end, step)
    on = t >= SINE_START
    phase = 2 * np.pi * F * (t - SINE_START)
    d = np.sin(phase)
    for k, ratio in harmonics:
        d += ratio * np.sin(k * phase + 0.3 * k)
    d = amp * d * on
    c = VCM - 0.1 * np.exp(-t / 0.2e-3)
    c = c + on * (shift + ripple * np.sin(2 * phase))
    if cm_extra is not None:
        c = c + cm_extra(t)
    outp, outn = c + d / 2, c - d / 2
    if swap:
        outp, outn = outn, outp
    return {"time": t, "v(outp)": outp, "v(outn)": outn}


def measure(cols, periods=4, quiet=QUIET):
    return thd.measure(cols, F, periods, quiet)


def test_known_harmonics_and_ripple(times):
    r = measure(columns(times))
    assert r.thd_pct == pytest.approx(THD_1P118, abs=0.003)
    assert r.out_vpp_mv == pytest.approx(800.0, abs=0.5)
    assert r.cm_mvpp == pytest.approx(3.0, abs=0.02)
    assert r.quiet_level_v == pytest.approx(VCM, abs=1e-6)


@pytest.mark.parametrize(
    "harmonics, expected",
    [
        (((3, 0.02),), 2.0),
        (((2, 0.01), (3, 0.005), (11, 0.05), (12, 0.05)), THD_1P118),  # above 10th
        (((10, 0.004),), 0.4),
        ((), 0.0),
    ],
)
def test_harmonics_counted_are_2_to_10(times, harmonics, expected):
    r = measure(columns(times, harmonics=harmonics))
    assert r.thd_pct == pytest.approx(expected, abs=0.003)


def test_last_whole_periods_only(times):
    # Fewer periods at the end of the same file give the same figures.
    cols = columns(times)
    four, two = measure(cols, periods=4), measure(cols, periods=2)
    assert two.thd_pct == pytest.approx(four.thd_pct, abs=0.003)
    assert two.out_vpp_mv == pytest.approx(four.out_vpp_mv, abs=0.5)
    # A louder sine before the window does not count.
    cols = columns(times, amp=0.4, t_end=10.5e-3)
    early = cols["time"] < 6.5e-3
    cols["v(outp)"][early] *= 1.5
    assert measure(cols).out_vpp_mv == pytest.approx(800.0, abs=0.5)


@pytest.mark.parametrize("shift", [10e-3, -10e-3])
def test_common_mode_shift_counts(times, shift):
    # Quiet level below, then above, the window: 10 mV shift + 3 mVpp ripple.
    assert measure(columns(times, shift=shift)).cm_mvpp == pytest.approx(11.5, abs=0.02)


@pytest.mark.parametrize(
    "first, second", [(4e-3, -1e-3), (-1e-3, 4e-3), (-4e-3, 1e-3), (1e-3, -4e-3)]
)
def test_common_mode_extremes_in_either_order(times, first, second):
    def extra(t):
        return bump(t, 5.5e-3, first) + bump(t, 7.5e-3, second)

    r = measure(columns(times, ripple=0.0, cm_extra=extra))
    assert r.cm_mvpp == pytest.approx(5.0, abs=0.02)
    # Shifted so that both excursions lie above the quiet level, which becomes
    # the minimum: from the quiet level to shift + the peak.
    low, high = min(first, second), max(first, second)
    r = measure(columns(times, ripple=0.0, cm_extra=extra, shift=-2 * low))
    assert r.cm_mvpp == pytest.approx((high - 2 * low) * 1e3, abs=0.02)


def test_swapped_outputs_change_nothing(times):
    for kwargs in ({}, {"shift": 10e-3}):
        plain = measure(columns(times, **kwargs))
        swapped = measure(columns(times, swap=True, **kwargs))
        assert swapped.thd_pct == pytest.approx(plain.thd_pct, rel=1e-9)
        assert swapped.out_vpp_mv == pytest.approx(plain.out_vpp_mv, rel=1e-9)
        assert swapped.cm_mvpp == pytest.approx(plain.cm_mvpp, rel=1e-9)


@pytest.mark.parametrize(
    "quiet, message",
    [
        ((-1e-3, 1e-3), "not covered"),
        ((4e-3, 3e-3), "inverted"),
        ((3e-3, 5e-3), "overlaps"),
    ],
)
def test_bad_quiet_window_fails(times, quiet, message):
    with pytest.raises(WaveformError, match=message):
        measure(columns(times), quiet=quiet)


def test_unmeasurable_cases_fail(times):
    with pytest.raises(WaveformError, match="no signal"):
        measure(columns(times, amp=0.0))
    with pytest.raises(WaveformError, match="too coarse"):
        measure(columns(times, step=40e-6))
    with pytest.raises(WaveformError, match="not covered"):
        measure(columns(times, t_end=3.5e-3), quiet=(0.0, 1e-4))


def write(wrdata, cols, name="thd.dat"):
    return wrdata(name, cols)


def test_cli_prints_three_figures(times, wrdata, cli, parse_figures):
    write(wrdata, columns(times, shift=-10e-3))
    run = cli("kagbioamp.thd", "--file", "thd.dat", "--freq", F, "--periods", 4, "--quiet", *QUIET)
    assert run.returncode == 0, run.stderr
    figs = parse_figures(run.stdout)
    assert list(figs) == ["thd_pct", "out_vpp_mv", "cm_mvpp"]
    assert figs["thd_pct"] == pytest.approx(THD_1P118, abs=0.003)
    assert figs["out_vpp_mv"] == pytest.approx(800.0, abs=0.5)
    assert figs["cm_mvpp"] == pytest.approx(11.5, abs=0.02)


def _truncate_mid_line(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])


def _truncate_at_6ms(path):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1] + [l for l in lines[1:] if float(l.split()[0]) <= 6e-3]))


def _text_in_number(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-01", "e-O1", 1)
    path.write_text("".join(lines))


def _drop_outn(path):
    rows = [l.split()[:2] for l in path.read_text().splitlines()]
    path.write_text("".join(" ".join(r) + "\n" for r in rows))


def _time_backwards(path):
    lines = path.read_text().splitlines(keepends=True)
    i = len(lines) * 3 // 4
    lines[i], lines[i + 1] = lines[i + 1], lines[i]
    path.write_text("".join(lines))


def _nan(path):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[-3].split()
    lines[-3] = " ".join(fields[:2] + ["nan"]) + "\n"
    path.write_text("".join(lines))


@pytest.mark.parametrize(
    "damage, message",
    [
        (_truncate_mid_line, "truncated"),
        (_truncate_at_6ms, "overlaps the analysis window"),
        (_text_in_number, "is not a number"),
        (_drop_outn, "no column 'v(outn)'"),
        (_time_backwards, "does not increase"),
        (_nan, "is nan"),
        (lambda path: path.unlink(), "file not found"),
    ],
)
def test_cli_fails_on_damaged_file(times, wrdata, cli, damage, message):
    damage(write(wrdata, columns(times)))
    run = cli("kagbioamp.thd", "--file", "thd.dat", "--freq", F, "--periods", 4, "--quiet", *QUIET)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


def test_cli_requires_quiet_window(times, wrdata, cli):
    write(wrdata, columns(times))
    run = cli("kagbioamp.thd", "--file", "thd.dat", "--freq", F, "--periods", 4)
    assert run.returncode != 0 and run.stdout == ""
    assert "--quiet" in run.stderr
