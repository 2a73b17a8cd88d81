import math
import subprocess
import sys

import numpy as np
import pytest

from kagbioamp import plots
from kagbioamp.plots import NoiseData
from kagbioamp.waveform import WaveformError

from conftest import CASES, ROOT, write_wrdata

SWEEP = CASES / "thd_sweep.csv"
HEADER = "corner,freq_hz,amplitude_mvpp,thd_pct,cm_mvpp,status\n"
CELLS = (
    "* The cells of bench noise\n"
    "* ota, extracted by the project\n* ota\n.subckt ota a b\n.ends\n"
    "* cmfb, extracted by the project\n* cmfb\n.subckt cmfb a b\n.ends\n"
    "* fbnet\n.subckt fbnet_cell a b\n.ends\n.subckt fbnet a b\n.ends\n"
    "* bias\n.subckt bias a b\n.ends\n"
)
CONDITIONS = {
    "tt": "tt, 1.2 V, 27 C",
    "slow_cold": "ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs",
    "fast_hot": "ff, 1.32 V, 70 C, res bcs, cap bcs, hbt bcs",
}


# SWEEP TABLE
def test_sweep_reads_every_point():
    points = plots.read_sweep(SWEEP)
    assert len(points) == 11
    first = points[0]
    assert (first.corner, first.freq_hz, first.amplitude_mvpp) == ("tt", 1000.0, 200.0)
    assert first.thd_pct == pytest.approx(0.012)
    assert first.cm_mvpp == pytest.approx(0.31)
    failed = [p for p in points if not p.ok]
    assert [(p.corner, p.freq_hz, p.amplitude_mvpp) for p in failed] == [
        ("tt", 100.0, 1200.0), ("fast_hot", 1000.0, 1200.0)
    ]
    assert failed[0].status == "failed: timestep too small at 7.1 ms"
    assert failed[0].thd_pct is None and failed[0].cm_mvpp is None


def _table(tmp_path, body, header=HEADER, end="\n"):
    path = tmp_path / "sweep.csv"
    rows = f"# rows: {len(body.splitlines())}\n"
    path.write_text(rows + header + body + end if body else rows + header)
    return path


@pytest.mark.parametrize(
    "body, message",
    [
        ("tt,1000,800,0.1,abc,ok", "'abc' is not a number"),
        ("tt,1000,800,0.1,2.0", "5 fields where the header has 6"),
        ("tt,1000,800,0.1,2.0,ok,extra", "7 fields"),
        ("tt,1000,800,,,ok", "'' is not a number"),
        ("tt,1000,800,0.1,2.0,failed: diverged", "a failed point carries figures"),
        ("tt,1000,800,,,failed:", "neither ok nor failed: reason"),
        ("tt,1000,800,0.1,2.0,done", "neither ok"),
        ("tt,1000,800,0.1,2.0,ok\ntt,1000,800,0.2,2.0,ok", "a second row for tt"),
        ("tt,1000,-800,0.1,2.0,ok", "is negative"),
        ("tt,1000,800,nan,2.0,ok", "not finite"),
        ("", "no data rows"),
    ],
)
def test_sweep_bad_rows_fail(tmp_path, body, message):
    with pytest.raises(WaveformError, match=message):
        plots.read_sweep(_table(tmp_path, body))


def test_sweep_truncated_fails(tmp_path):
    text = SWEEP.read_text()
    cut = tmp_path / "cut.csv"
    cut.write_text(text[: text.rindex("ok") + 1])
    with pytest.raises(WaveformError, match="truncated"):
        plots.read_sweep(cut)


def test_sweep_header_and_file(tmp_path):
    with pytest.raises(WaveformError, match="header must be"):
        plots.read_sweep(_table(tmp_path, "tt,1000,800,0.1,2.0,ok", header="corner,freq\n"))
    with pytest.raises(WaveformError, match="absent.csv: file not found"):
        plots.read_sweep(tmp_path / "absent.csv")
    only_comments = tmp_path / "comments.csv"
    only_comments.write_text("# nothing yet\n")
    with pytest.raises(WaveformError, match="rows: N"):
        plots.read_sweep(only_comments)


# ARITHMETIC
def test_phase_unwrap_crosses_minus_180():
    wrapped = np.array([-170.0, -178.0, 176.0, 170.0, 10.0])
    unwrapped = plots.unwrap_deg(wrapped)
    assert unwrapped == pytest.approx([-170.0, -178.0, -184.0, -190.0, -350.0])
    assert plots.unwrap_deg(unwrapped) == pytest.approx(unwrapped)


def test_power_law_integral_known_answers():
    freq = np.logspace(0, 3, 61)
    assert plots.power_law_integral(freq, np.full_like(freq, 4e-16)) == pytest.approx(4e-16 * 999)
    # flicker: K/f integrates to K ln(f2/f1), exactly on a coarse grid too
    assert plots.power_law_integral(freq, 1e-14 / freq) == pytest.approx(1e-14 * math.log(1e3))
    assert plots.power_law_integral(freq[::10], 1e-14 / freq[::10]) == pytest.approx(1e-14 * math.log(1e3))
    assert plots.power_law_integral(freq, 3e-18 * freq) == pytest.approx(1.5e-18 * (1e6 - 1))


def _highpass_noise(input_density=20e-9, gain=100.0, corner_hz=50.0):
    """Constant input density behind a first-order high-pass of the given midband gain."""
    freq = np.logspace(0, math.log10(7.2e3), 79)
    response = gain * freq / np.hypot(freq, corner_hz)
    onoise = input_density * response
    return NoiseData(freq, onoise / response, response, onoise)


def test_noise_referral_at_each_frequency():
    noise = _highpass_noise()
    figures = plots.noise_figures(noise)
    # Referred point by point, a white input density integrates to e * sqrt(band).
    assert figures["density_uvrms"] == pytest.approx(20e-3 * math.sqrt(7.2e3 - 1), rel=1e-3)
    # By the 1 kHz gain alone, the output noise lost under the high-pass is missing.
    g1k = 1e3 / math.hypot(1e3, 50.0)
    below = 50.0 * (math.atan(7.2e3 / 50.0) - math.atan(1 / 50.0))
    expected = 20e-3 * math.sqrt(7.2e3 - 1 - below) / g1k
    assert figures["fixed_gain_uvrms"] == pytest.approx(expected, rel=2e-3)
    assert plots.gain_at(noise, 1e3) == pytest.approx(100 * g1k, rel=1e-4)


def test_noise_check_against_printed_figure():
    noise = _highpass_noise()
    printed = plots.noise_figures(noise)["fixed_gain_uvrms"]
    plots.check_noise(noise, printed * 1.01, "run")
    for wrong in (printed * 2, printed / 2, printed * math.sqrt(2)):
        with pytest.raises(WaveformError, match="the bench printed"):
            plots.check_noise(noise, wrong, "run")


def _noise_file(path, noise, **replace):
    columns = {
        "frequency": noise.freq_hz,
        "density": noise.density,
        "diff_gain": noise.gain,
        "onoise": noise.onoise,
    }
    columns.update(replace)
    return write_wrdata(path, columns)


def test_noise_file_reads_back(tmp_path):
    noise = _highpass_noise()
    read = plots.read_noise(_noise_file(tmp_path / "noise_density.dat", noise))
    assert read.density == pytest.approx(noise.density, rel=1e-7)
    assert read.gain == pytest.approx(noise.gain, rel=1e-7)


def test_noise_file_checks(tmp_path):
    noise = _highpass_noise()
    path = tmp_path / "noise_density.dat"
    with pytest.raises(WaveformError, match="not onoise over diff_gain"):
        plots.read_noise(_noise_file(path, noise, density=noise.onoise))
    with pytest.raises(WaveformError, match="not positive"):
        plots.read_noise(_noise_file(path, noise, diff_gain=-noise.gain))
    short = NoiseData(noise.freq_hz[:40], noise.density[:40], noise.gain[:40], noise.onoise[:40])
    with pytest.raises(WaveformError, match="short of the band"):
        plots.read_noise(_noise_file(path, short))
    path.write_text(path.read_text().replace("density", "densty", 1))
    with pytest.raises(WaveformError, match="no column 'density'"):
        plots.read_noise(path)


def test_ac_file_unwraps_phase(tmp_path):
    path = write_wrdata(tmp_path / "ac.dat", {
        "frequency": np.array([1e3, 1e4, 1e5]),
        "gain": np.array([40.0, 39.0, 20.0]),
        "phase_deg": np.array([-175.0, 178.0, 100.0]),
    })
    ac = plots.read_ac(path)
    assert ac.phase_deg == pytest.approx([-175.0, -182.0, -260.0])
    assert ac.gain_db == pytest.approx([40.0, 39.0, 20.0])


# RUN FOLDERS
def _run_folder(spec, bench, corner, files, log_extra=""):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n.end\n")
    (folder / "cells.spice").write_text(CELLS)
    clean = (CASES / "run_clean.log").read_text()
    (folder / "run.log").write_text(clean.replace("cmrr_db = 93.4723\n", log_extra))
    for name, columns in files.items():
        write_wrdata(folder / name, columns)
    return folder


def _spec(tmp_path):
    spec = tmp_path / "spec"
    noise = _highpass_noise()
    printed = plots.noise_figures(noise)["fixed_gain_uvrms"]
    for corner in plots.CORNERS:
        freq = np.logspace(-2, 6, 50)
        response = 100 * freq / np.hypot(freq, 50) / np.hypot(1, freq / 2e4)
        _run_folder(spec, "ac", corner, {"ac.dat": {
            "frequency": freq,
            "gain": 20 * np.log10(response),
            "phase_deg": np.degrees(np.arctan2(50, freq) - np.arctan(freq / 2e4)),
        }})
        _run_folder(spec, "noise", corner, {}, f"noise_uvrms = {printed:.6g}\n")
        _noise_file(spec / "noise" / corner / "noise_density.dat", noise)
        time = np.linspace(0, 1.6e-3, 400)
        vref = 0.54 * np.minimum(time / 20e-6, 1)
        offset = 0.01 * np.exp(-np.maximum(time - 100e-6, 0) / 100e-6)
        _run_folder(spec, "startup", corner, {"startup.dat": {
            "time": time, "v(outp)": vref + offset, "v(outn)": vref - offset, "v(xfe.vref)": vref,
        }})
    return spec


def test_run_folder_provenance_and_conditions(tmp_path):
    spec = _spec(tmp_path)
    run = plots.open_run([spec], "ac", "slow_cold")
    assert run.label == "slow_cold (1.08 V, 0 C)"
    assert run.extracted == ("ota", "cmfb")
    assert run.schematic == ("fbnet", "bias")
    assert plots.provenance_line([run]) == (
        "Transistor level, extracted OTA and CMFB with schematic feedback network and bias."
    )


def test_run_folder_faults(tmp_path):
    spec = _spec(tmp_path)
    with pytest.raises(WaveformError, match="no run folder of ac at ff_cold"):
        plots.open_run([spec], "ac", "ff_cold")
    with pytest.raises(WaveformError, match="more than one run folder"):
        plots.find_run([spec, spec], "ac", "tt")

    folder = spec / "ac" / "tt"
    log = folder / "run.log"
    log.write_text(log.read_text() + "Note: Transient op started\n")
    with pytest.raises(WaveformError, match="fell back to a transient"):
        plots.open_run([spec], "ac", "tt")

    (folder / "run.log").write_text((CASES / "run_clean.log").read_text())
    (folder / "cells.spice").unlink()
    with pytest.raises(WaveformError, match="cells.spice: file not found"):
        plots.open_run([spec], "ac", "tt")

    other = plots.open_run([spec], "ac", "fast_hot")
    schematic = plots.Run("ac", "tt", folder, "tt, 1.2 V, 27 C", (), ("ota", "cmfb", "fbnet", "bias"))
    with pytest.raises(WaveformError, match="simulate different netlists"):
        plots.provenance_line([other, schematic])


def test_startup_needs_its_columns(tmp_path):
    path = write_wrdata(tmp_path / "startup.dat", {
        "time": np.linspace(0, 1.6e-3, 20), "v(outp)": np.zeros(20), "v(outn)": np.zeros(20),
    })
    with pytest.raises(WaveformError, match="no column 'v\\(xfe.vref\\)'"):
        plots.read_startup(path)


# COMMAND LINE AND RENDERING
def _cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "kagbioamp.plots", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def test_sweep_command(tmp_path):
    done = _cli("thd", SWEEP, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    png = tmp_path / "thd_sweep.png"
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert png.stat().st_size < plots.MAX_PNG_BYTES

    done = _cli("thd", tmp_path / "absent.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert "absent.csv: file not found" in done.stderr


def _tiny_gds(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 8000))
    cell.shapes(layout.layer(5, 0)).insert(db.Box(2000, -1000, 3000, 9000))
    layout.write(str(path))
    return path


def test_every_plot_from_synthetic_runs(tmp_path):
    spec = _spec(tmp_path)
    gds = _tiny_gds(tmp_path / "ota.gds")
    out = tmp_path / "plots"
    done = _cli("all", "--runs", spec, "--thd", SWEEP, "--gds", gds, "--out", out)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == ["gain_phase.png", "layout_ota.png", "noise_density.png",
                     "settle.png", "thd_sweep.png"]
    for path in out.iterdir():
        assert path.stat().st_size < plots.MAX_PNG_BYTES

    # A run missing its data file stops the command before any plot is written.
    (spec / "noise" / "fast_hot" / "noise_density.dat").unlink()
    again = tmp_path / "again"
    done = _cli("all", "--runs", spec, "--thd", SWEEP, "--gds", gds, "--out", again)
    assert done.returncode == 1
    assert "noise_density.dat: file not found" in done.stderr
    assert not again.exists()
