import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ["circuits/kagbioamp_guesses.sp", "benches/cmfb_guesses.sp", "benches/sense_replica_guesses.sp"]


def test_committed_guesses_match_their_generator(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "benches" / "cmfb_guesses.py", tmp_path / "benches")
    subprocess.run([sys.executable, str(tmp_path / "benches" / "cmfb_guesses.py")], check=True)
    for name in OUTPUTS:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), name


def test_ip_guesses_name_no_instance_outside_the_ip():
    text = (ROOT / "circuits" / "kagbioamp.sp").read_text() + (ROOT / OUTPUTS[0]).read_text()
    guessed = [token for line in text.splitlines() if line.startswith(".nodeset")
               for token in line.split()[1:]]
    assert guessed
    assert not [token for token in guessed if "xamp" in token or "xfe" in token]
