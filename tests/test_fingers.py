from pathlib import Path

import pytest

from kagbioamp import fingers

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_merge_into_one_device():
    text, found, merged = fingers.merge_text((CASES / "fingers_parallel.spice").read_text())
    assert (found, merged) == (5, 3)
    result = devices(text)
    nodes, params = result["X0"]
    assert nodes == ["a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert fingers.number(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # the swapped finger adds its source area to the drain side
    assert fingers.number(params["ad"]) == pytest.approx(2.85e-12)
    assert fingers.number(params["as"]) == pytest.approx(1.5e-12)
    assert fingers.number(params["pd"]) == pytest.approx(16.14e-6)
    assert params["pre_layout"] == "0"


def test_other_length_and_other_nets_stay_apart():
    result = devices(fingers.merge_text((CASES / "fingers_parallel.spice").read_text())[0])
    assert fingers.number(result["X3"][1]["l"]) == pytest.approx(4e-6)
    assert result["X3"][1]["ng"] == "1"
    assert result["X4"][0][:4] == ["b", "b", "vss", "vss"]


def test_wiring_capacitors_are_kept():
    text = fingers.merge_text((CASES / "fingers_parallel.spice").read_text())[0]
    assert "Cw0 a b 1.5e-15" in text
    assert "Cw1 a vss 2e-15" in text


@pytest.mark.parametrize("name", ["fingers_garbled.spice", "fingers_unclosed.spice"])
def test_bad_netlist_fails(name, tmp_path):
    assert fingers.main([str(CASES / name), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_numbers():
    assert fingers.number("0.95p") == pytest.approx(0.95e-12)
    assert fingers.number("2meg") == pytest.approx(2e6)
    with pytest.raises(fingers.NetlistError):
        fingers.number("5x")
