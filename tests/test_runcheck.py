import pytest

from kagbioamp import runcheck
from kagbioamp.waveform import WaveformError


def test_clean_run_passes(cases):
    runcheck.check_log(cases / "run_clean.log")


@pytest.mark.parametrize(
    "name, message",
    [
        ("run_fallback.log", "fell back"),
        ("run_timestep.log", "Timestep too small"),
        ("run_truncated.log", "truncated"),
        ("run_garbled.log", "garbled"),
        ("absent.log", "not found"),
    ],
)
def test_bad_run_fails(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        runcheck.check_log(cases / name)


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(WaveformError, match="truncated"):
        runcheck.check_log(tmp_path / "run.log")


def test_fallback_after_a_clean_op_fails(cases, tmp_path):
    clean = (cases / "run_clean.log").read_text().splitlines()
    fallback = [line for line in (cases / "run_fallback.log").read_text().splitlines() if "ransient op" in line]
    (tmp_path / "run.log").write_text("\n".join(clean[:-1] + fallback + clean[-1:]) + "\n")
    with pytest.raises(WaveformError, match="fell back"):
        runcheck.check_log(tmp_path / "run.log")


def test_command_line(cases, cli, tmp_path):
    (tmp_path / "run.log").write_bytes((cases / "run_clean.log").read_bytes())
    done = cli("kagbioamp.runcheck")
    assert done.returncode == 0
    assert done.stdout == ""

    (tmp_path / "run.log").write_bytes((cases / "run_fallback.log").read_bytes())
    done = cli("kagbioamp.runcheck")
    assert done.returncode == 1
    assert "fell back" in done.stderr

    (tmp_path / "run.log").unlink()
    done = cli("kagbioamp.runcheck")
    assert done.returncode == 1
    assert "not found" in done.stderr
