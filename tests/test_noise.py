import os
import subprocess
import sys
from pathlib import Path

import pytest

from kagbioamp import noise
from kagbioamp.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_shares_of_known_summary():
    result = noise.figures(noise.read_summary(CASES / "noise_summary.txt"))
    assert result["share_xota_xsinkn_pct"] == pytest.approx(64.0, abs=0.01)
    assert result["share_xota_xinp_pct"] == pytest.approx(36.0, abs=0.01)
    assert "share_xelectp_rseries_pct" not in result
    assert result["mechanism_flicker_pct"] == pytest.approx(25.0, abs=0.01)
    assert result["mechanism_gate_pct"] == pytest.approx(11.0, abs=0.01)
    assert result["mechanism_thermal_pct"] == pytest.approx(64.0, abs=0.01)


def test_largest_share_first_in_either_order(tmp_path):
    lines = (CASES / "noise_summary.txt").read_text().splitlines()
    for order in (lines, [lines[0], lines[1]] + lines[:1:-1]):
        path = tmp_path / "summary.txt"
        path.write_text("\n".join(order) + "\n")
        names = list(noise.figures(noise.read_summary(path)))
        assert names[:2] == ["share_xota_xsinkn_pct", "share_xota_xinp_pct"]


def test_total_must_match_devices(tmp_path):
    text = (CASES / "noise_summary.txt").read_text()
    path = tmp_path / "summary.txt"
    path.write_text(text.replace("onoise_total = 1.000000e-03", "onoise_total = 2.000000e-03"))
    with pytest.raises(WaveformError, match="add up"):
        noise.figures(noise.read_summary(path))


@pytest.mark.parametrize("name", ["noise_truncated.txt", "noise_garbled.txt", "noise_no_total.txt", "absent.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(WaveformError):
        noise.read_summary(CASES / name)


def test_command_line(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    done = subprocess.run(
        [sys.executable, "-m", "kagbioamp.noise", "--file", "noise_summary.txt"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert done.returncode == 0
    assert "share_xota_xsinkn_pct = 64" in done.stdout

    done = subprocess.run(
        [sys.executable, "-m", "kagbioamp.noise", "--file", "noise_garbled.txt"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert done.returncode != 0
    assert done.stdout == ""
