import math

import numpy as np
import pytest

from kagbioamp import spike
from kagbioamp.waveform import WaveformError

T_END = 52e-3
START = 2e-3
PEAK = 100e-6
VREF = 0.6


def spikes(t):
    """Biphasic spikes, +-PEAK, 1 ms long, every 5 ms from 1 ms on."""
    u = np.mod(t - 1e-3, 5e-3)
    return np.where((t >= 1e-3) & (u < 1e-3), PEAK * np.sin(2 * np.pi * u / 1e-3), 0.0)


def record(times, gain=100.0, delay=30e-6, swap=False, source=1.0, t_end=T_END):
    """Source around 0.5 V and outputs around VREF: y = gain x(t - delay) + drift."""
    t = times(t_end, 4e-6)
    x = source * spikes(t)
    drift = 5e-3 + 0.2 * t          # 5 mV offset, 10 mV over the record
    y = gain * source * spikes(t - delay) + drift
    outp, outn = VREF + y / 2, VREF - y / 2
    if swap:
        outp, outn = outn, outp
    return {"time": t, "v(outp)": outp, "v(outn)": outn,
            "v(sigp)": 0.5 + x / 2, "v(sign)": 0.5 - x / 2}


@pytest.mark.parametrize("delay", [0.0, 30e-6, 170e-6])
def test_gain_of_100_with_delay_and_drift(times, delay):
    r = spike.measure(record(times, delay=delay), START)
    assert r.gain_db == pytest.approx(40.0, abs=0.05)
    assert r.delay_s == pytest.approx(delay, abs=1.5e-6)
    assert r.fit_error_pct < 1.0
    assert r.drift_v_per_s == pytest.approx(0.2, rel=0.01)


def test_gain_below_one(times):
    r = spike.measure(record(times, gain=0.5), START)
    assert r.gain_db == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_fit_error_reports_a_distorted_output(times):
    cols = record(times)
    # 10 % of the output spike clipped away on its positive lobe only.
    y = cols["v(outp)"] - cols["v(outn)"]
    base = 5e-3 + 0.2 * cols["time"]
    clipped = base + np.minimum(y - base, 0.9 * 100 * PEAK)
    cols["v(outp)"], cols["v(outn)"] = VREF + clipped / 2, VREF - clipped / 2
    r = spike.measure(cols, START)
    assert 1.0 < r.fit_error_pct < 10.0


def test_swapped_outputs_are_inverted_and_fail(times):
    with pytest.raises(WaveformError, match="inverted"):
        spike.measure(record(times, swap=True), START)


@pytest.mark.parametrize(
    "kwargs, start, message",
    [
        ({"source": 0.0}, START, "no spikes"),
        ({"source": 0.005}, START, "no spikes"),       # 0.5 uV peaks
        ({"delay": 300e-6}, START, "delay is not found"),
        ({}, 60e-3, "after the end of the data"),
        ({}, -1e-3, "not covered"),
        ({}, 51.7e-3, "too short"),
    ],
)
def test_unmeasurable_records_fail(times, kwargs, start, message):
    with pytest.raises(WaveformError, match=message):
        spike.measure(record(times, **kwargs), start)


def test_cli_prints_two_figures(times, wrdata, cli, parse_figures):
    wrdata("record.dat", record(times))
    run = cli("kagbioamp.spike", "--file", "record.dat", "--start", START)
    assert run.returncode == 0, run.stderr
    figs = parse_figures(run.stdout)
    assert list(figs) == ["spike_gain_db", "spike_fit_error_pct"]
    assert figs["spike_gain_db"] == pytest.approx(40.0, abs=0.05)
    assert 0 <= figs["spike_fit_error_pct"] < 1.0


def _cut(path):
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])


def _garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[-100] = lines[-100].replace("e-01", " x ", 1)
    path.write_text("".join(lines))


def _drop_sigp(path):
    lines = path.read_text().replace("v(sigp)", "v(sig1)")
    path.write_text(lines)


@pytest.mark.parametrize(
    "damage, message",
    [
        (_cut, "truncated"),
        (_garble, "fields where the header has 5"),
        (_drop_sigp, "no column 'v(sigp)'"),
        (lambda path: path.unlink(), "file not found"),
    ],
)
def test_cli_fails_on_damaged_file(times, wrdata, cli, damage, message):
    damage(wrdata("record.dat", record(times)))
    run = cli("kagbioamp.spike", "--file", "record.dat", "--start", START)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


def test_cli_fails_on_swapped_outputs(times, wrdata, cli):
    wrdata("record.dat", record(times, swap=True))
    run = cli("kagbioamp.spike", "--file", "record.dat", "--start", START)
    assert run.returncode != 0 and run.stdout == ""
    assert "inverted" in run.stderr
