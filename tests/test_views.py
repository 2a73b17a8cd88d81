import shutil
import subprocess
from pathlib import Path

import pytest

from kagbioamp import views
from kagbioamp.views import ViewError

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"

# each planted fault fails its own schematic and every one above it
PLANTED = {
    "views_ota_sink_pins.patch": {"ota", "kagbioamp", "frontend"},
    "views_fbnet_fingers.patch": {"fbnet", "kagbioamp", "frontend"},
    "views_cmfb_cell_width.patch": {"cmfb_cell", "cmfb_pseudo", "cmfb", "kagbioamp", "frontend"},
}


def planted(tmp_path, patch):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "xschem"


# DECKS

def test_frontend_deck_keeps_circuit_only():
    lines = views.read_deck(ROOT / "benches" / "frontend.sp")
    assert not [line for line in lines if line.lower().startswith((".nodeset", ".if", ".include"))]
    cells = views.subcircuits(lines, "frontend.sp")
    assert set(cells) == {"electrode", "frontend"}
    assert cells["frontend"]["ports"] == ["sigp", "sign", "outp", "outn", "settle", "vdd", "vrefsrc"]
    assert cells["frontend"]["params"] == ["noisy=0"]


def test_reference_holds_every_view():
    cells = views.reference(ROOT)
    assert set(views.VIEWS) <= set(cells)
    assert views.below("kagbioamp", cells) == {
        "kagbioamp", "fbnet", "fbnet_pseudo", "fbnet_cell", "fbnet_tgate",
        "ota", "cmfb", "cmfb_pseudo", "cmfb_cell", "bias",
    }


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt a x y\n.if (v < 1)\nr1 x y 1k\n.endif\n.ends\n", "inside an .if block"),
        (".subckt a x y\n.param r=1k\nr1 x y r\n.ends\n", "not understood"),
        (".subckt a x y\nr1 x y 1k\n", "without .ends"),
        ("r1 x y 1k\n", "outside any subcircuit"),
        (".subckt a x y\nr1 x y 1k\n.ends\n.if (v < 1)\n.nodeset v(x)=0\n", ".if without .endif"),
    ],
)
def test_bad_deck_fails(tmp_path, text, message):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(ViewError, match=message):
        views.subcircuits(views.read_deck(path), str(path))


def test_missing_include_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(".include absent.sp\n")
    with pytest.raises(ViewError, match="not found"):
        views.read_deck(path)


@pytest.mark.parametrize(
    "line, prepared",
    [
        ("ibias vdd ibias 1u", "xibias vdd ibias isource value=1u"),
        ("rseries site layer 10k noisy={noisy}", "xrseries site layer resistor value=10k noisy=expr_noisy"),
        ("cw_m m vss 2f m=1", "cw_m m vss 2f"),
        ("xelectp sigp inp electrode noisy={noisy}", "xelectp sigp inp electrode noisy=expr_noisy"),
        ("Xtail ps vbp vdd vdd sg13_lv_pmos w=192u l=12u ng=48 m=1", "Xtail ps vbp vdd vdd sg13_lv_pmos w=192u l=12u ng=48"),
    ],
)
def test_statements_prepared_for_netgen(line, prepared):
    assert views.for_netgen(line) == prepared


def test_source_with_two_values_fails():
    with pytest.raises(ViewError, match="not written as"):
        views.for_netgen("ibias vdd ibias dc 1u")


def test_port_order_is_checked():
    hand = {"ota": {"ports": ["xp", "xn"], "params": [], "body": [".subckt ota xp xn", "x1", ".ends"]}}
    drawn = {"ota": {"ports": ["xn", "xp"], "params": [], "body": [".subckt ota xn xp", "x1", ".ends"]}}
    with pytest.raises(ViewError, match="ports xn xp against xp xn"):
        views.check_ports(drawn, hand)


def test_empty_subcircuit_fails():
    hand = {"ota": {"ports": ["xp"], "params": [], "body": [".subckt ota xp", "x1", ".ends"]}}
    drawn = {"ota": {"ports": ["xp"], "params": [], "body": [".subckt ota xp", ".ends"]}}
    with pytest.raises(ViewError, match="empty"):
        views.check_ports(drawn, hand)


# NETGEN REPORTS

MATCH = """Circuit 1 cell sg13_lv_nmos and Circuit 2 cell sg13_lv_nmos are black boxes.
Netlists match uniquely.
Final result: Circuits match uniquely.
"""


def test_unique_match_passes():
    views.judge(MATCH)


@pytest.mark.parametrize(
    "text, message",
    [
        (MATCH.replace("Netlists match uniquely.", "Netlists match uniquely with property errors.\n"
                       "sg13_lv_nmos:xn vs. sg13_lv_nmos:n:\n w circuit1: 3e-07   circuit2: 4e-07")
         + "Property errors were found.\n", "property mismatch: sg13_lv_nmos:xn"),
        ("Netlists do not match.\nFinal result: Netlists do not match.\n", "do not match"),
        ("Netlists match uniquely.\n", "no final result"),
        ("Final result: Circuits match uniquely.\nProperty errors were found.\n", "property errors"),
        ("Final result: Circuits match with ambiguities.\n", "ambiguities"),
        (MATCH.replace("sg13_lv_nmos", "cmfb"), "black boxes"),
    ],
)
def test_other_reports_fail(text, message):
    with pytest.raises(ViewError, match=message):
        views.judge(text)


def test_symbol_without_pins_fails(tmp_path):
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")
    with pytest.raises(ViewError, match="no pins"):
        views.wrapper(tmp_path / "empty.sym")


# WHOLE CHECK, WITH XSCHEM AND NETGEN

def test_views_match(tmp_path):
    results = views.run(ROOT / "xschem", tmp_path / "out")
    assert results == {name: "" for name in views.VIEWS}


@pytest.mark.parametrize("patch", PLANTED)
def test_planted_fault_fails(tmp_path, patch):
    results = views.run(planted(tmp_path, patch), tmp_path / "out")
    assert {name for name, reason in results.items() if reason} == PLANTED[patch]
    assert all(reason.startswith("netgen:") for reason in results.values() if reason)


def test_command_fails_on_planted_fault(cli, tmp_path):
    folder = planted(tmp_path, "views_ota_sink_pins.patch")
    run = cli("kagbioamp.views", "--views", folder, "--out", tmp_path / "out", "ota", "bias")
    assert run.returncode == 1
    assert run.stdout.splitlines() == [
        "ota: netgen: ota: Netlists do not match.",
        "bias: match",
        "1 of 2 views match",
    ]


def test_missing_schematic_fails(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "xschem" / "cmfb.sch").unlink()
    results = views.run(tmp_path / "xschem", tmp_path / "out")
    assert "not found" in results["cmfb"]
    assert results["kagbioamp"] == "subcircuit cmfb is empty"
    assert results["ota"] == ""
