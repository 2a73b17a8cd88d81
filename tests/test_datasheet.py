import shutil
from pathlib import Path

import pytest

from kagbioamp import datasheet
from kagbioamp.datasheet import Entry
from kagbioamp.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet.toml"
SECTIONS = {"Test": [
    Entry("gain", row="gain"),
    Entry("cmrr", row="cmrr", digits=2),
    Entry("noise", row="noise", digits=1),
    Entry("noise stretch", row="noise_stretch", digits=1),
    Entry("corner", figure="ac.flow_hz", unit="Hz", digits=2),
]}


def lines(text):
    rows, current = [], []
    for line in text.splitlines():
        if line.startswith("   * -"):
            if current:
                rows.append(current)
            current = [line[6:].strip()]
        elif line.startswith("     -"):
            current.append(line[6:].strip())
    rows.append(current)
    return {row[0]: row for row in rows[1:]}


@pytest.fixture
def sections(monkeypatch):
    monkeypatch.setattr(datasheet, "SECTIONS", SECTIONS)


def test_table_takes_limits_worst_places_and_statuses(sections):
    rows = lines(datasheet.table(RUN, CONFIG, "a test run"))
    assert rows["gain"] == ["gain", "38.5 to 41.5", "39.845", "39.845", "41.200", "dB",
                            "tt, slow_cold", "nominal", "slow_cold", "met"]
    assert rows["cmrr"][1:5] == ["at least 50", "61.25", "", "88.00"]
    assert rows["cmrr"][7:9] == ["2 a corner", "tt sample 2"]
    assert rows["noise"][8] == "tt"
    assert rows["noise stretch"][1] == "at most 3.5 (stretch)"
    assert rows["noise stretch"][9] == "missed (stretch)"


def test_figure_leaves_out_runs_at_a_setting_and_the_meas_echo(sections):
    row = lines(datasheet.table(RUN, CONFIG, "a test run"))["corner"]
    assert row[2:5] == ["10.75", "10.75", "11.20"]


@pytest.mark.parametrize("broken", ["values.csv", "table.md"])
def test_missing_run_file_fails(sections, tmp_path, broken):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / broken).unlink()
    with pytest.raises(WaveformError):
        datasheet.table(run, CONFIG, "a test run")


def test_garbled_value_fails(sections, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("41.2", "4l.2"))
    with pytest.raises(WaveformError, match="not a number"):
        datasheet.table(run, CONFIG, "a test run")


def test_row_without_values_fails(sections, monkeypatch):
    monkeypatch.setattr(datasheet, "SECTIONS", {"Test": [Entry("missing", row="psrr")]})
    with pytest.raises(WaveformError):
        datasheet.table(RUN, CONFIG, "a test run")


def test_figure_never_printed_fails(sections, monkeypatch):
    monkeypatch.setattr(datasheet, "SECTIONS", {"Test": [Entry("x", figure="ac.zin_mohm", unit="MOhm")]})
    with pytest.raises(WaveformError, match="no line"):
        datasheet.table(RUN, CONFIG, "a test run")


def test_block_between_markers_is_replaced():
    document = "Title\n\n.. characteristics begin\n\nold\n\n.. characteristics end\n\nAfter.\n"
    text = datasheet.replace_block(document, "new table\n", "doc")
    assert "old" not in text and "new table" in text and text.endswith("After.\n")


@pytest.mark.parametrize("document", ["no markers\n", ".. characteristics begin\n"])
def test_document_without_markers_fails(document):
    with pytest.raises(WaveformError, match="marker|needs"):
        datasheet.replace_block(document, "table", "doc")
