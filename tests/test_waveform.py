from pathlib import Path

import numpy as np
import pytest

from kagbioamp import waveform
from kagbioamp.waveform import WaveformError


def test_reads_columns_by_name(cases):
    good = waveform.read_wrdata(cases / "good.dat", required=("v(outp)", "v(outn)"))
    assert list(good) == ["time", "v(outp)", "v(outn)"]
    np.testing.assert_array_equal(good["time"], [0, 1e-7, 3e-7, 7e-7, 1e-6])
    np.testing.assert_array_equal(good["v(outp)"], [0.6, 0.61, 0.63, 0.62, 0.6])
    np.testing.assert_array_equal(good["v(outn)"], [0.6, 0.59, 0.57, 0.58, 0.6])
    # Same data with the columns in another order: found by name, not position.
    other = waveform.read_wrdata(cases / "reordered.dat", required=("V(OUTP)",))
    for name in good:
        np.testing.assert_array_equal(other[name], good[name])


@pytest.mark.parametrize(
    "case, message",
    [
        ("text_in_number.dat", "line 4: column 'v(outp)'"),
        ("missing_column.dat", "no column 'v(outn)'"),
        ("time_backwards.dat", "line 5: time 2e-07 does not increase"),
        ("time_repeated.dat", "line 4: time 1e-07 does not increase"),
        ("truncated.dat", "line 5: 2 fields"),
        ("nan_value.dat", "line 4: column 'v(outp)' is nan"),
        ("no_header.dat", "header"),
        ("duplicate_column.dat", "appears twice"),
        ("header_only.dat", "0 data rows"),
        ("one_row.dat", "1 data rows"),
        ("empty.dat", "empty"),
        ("no_such_file.dat", "not found"),
    ],
)
def test_bad_files_fail(cases, case, message):
    with pytest.raises(WaveformError, match=message.replace("(", r"\(").replace(")", r"\)")):
        waveform.read_wrdata(cases / case, required=("v(outp)", "v(outn)"))


@pytest.mark.parametrize("text", ["1_0", "infinity", "0x10", "1e999", "--1", "1.0.0"])
def test_refuses_odd_numbers(tmp_path, text):
    path = tmp_path / "odd.dat"
    path.write_text(f"time v(a)\n0 1\n1 {text}\n2 3\n")
    with pytest.raises(WaveformError, match="line 3: column 'v\\(a\\)'"):
        waveform.read_wrdata(path)


def test_resolve_uses_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.resolve("thd.dat") == tmp_path / "thd.dat"
    assert waveform.resolve("/abs/thd.dat") == Path("/abs/thd.dat")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert waveform.resolve("thd.dat") == Path("thd.dat")


def test_resample_is_linear_between_uneven_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    y = np.array([0.0, 2.0, 1.0, 6.0])
    grid = waveform.uniform_grid(0.5, 1.0, 4)
    np.testing.assert_allclose(waveform.resample(t, y, grid), [1.0, 1.0, 3.0, 5.0])
    with pytest.raises(WaveformError, match="not covered"):
        waveform.resample(t, y, waveform.uniform_grid(0.5, 1.0, 5))
    with pytest.raises(WaveformError, match="not covered"):
        waveform.resample(t, y, waveform.uniform_grid(-0.5, 1.0, 2))


def test_mean_and_extremes_of_the_interpolated_waveform():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    up_first = np.array([0.0, 4.0, 0.0, -2.0, 0.0])
    down_first = np.array([0.0, -2.0, 0.0, 4.0, 0.0])
    for y in (up_first, down_first):
        assert waveform.extremes(t, y, 0.0, 4.0) == (-2.0, 4.0)
        assert waveform.mean(t, y, 0.0, 4.0) == pytest.approx(0.5)
    # Window edges between samples: interpolated values count, peaks outside do not.
    assert waveform.extremes(t, up_first, 1.5, 2.5) == (-1.0, 2.0)
    assert waveform.mean(t, up_first, 0.5, 1.5) == pytest.approx(3.0)
    assert waveform.mean(t, up_first, 2.5, 3.0) == pytest.approx(-1.5)
    with pytest.raises(WaveformError, match="not covered"):
        waveform.mean(t, up_first, 3.0, 4.5)
    with pytest.raises(WaveformError, match="inverted"):
        waveform.extremes(t, up_first, 3.0, 2.0)


def test_max_step_over_window():
    t = np.array([0.0, 1.0, 1.5, 4.0, 4.1])
    assert waveform.max_step(t, 0.0, 1.5) == 1.0
    assert waveform.max_step(t, 1.2, 1.4) == 0.5
    assert waveform.max_step(t, 1.0, 4.1) == 2.5


def test_print_figures_refuses_non_finite(capsys):
    with pytest.raises(WaveformError, match="b is nan"):
        waveform.print_figures({"a": 1.0, "b": float("nan")})
    assert capsys.readouterr().out == ""
    waveform.print_figures({"a": 1.5, "b": -2e-3})
    assert capsys.readouterr().out == "a = 1.5\nb = -0.002\n"


def test_cut_last_line_fails_even_when_it_parses(cases, tmp_path):
    # "6.000" left of "6.00000000e-01" is still a number: the missing line end tells.
    text = (cases / "good.dat").read_text()
    path = tmp_path / "cut.dat"
    path.write_text(text[: text.rindex("e-01")])
    assert path.read_text().split()[-1] == "6.00000000"
    with pytest.raises(WaveformError, match="truncated"):
        waveform.read_wrdata(path)
