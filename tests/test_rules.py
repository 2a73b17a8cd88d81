import math

import klayout.db as db
import pytest

from kagbioamp import rules


# LAYOUT BUILDER

class Drawing:
    """A one-cell layout holding a contacted NMOS area and its tie, plus what a test adds."""

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.nmos(0, 0, 2, 1)
        self.tie(-3, 0)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*rules.LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nmos(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        middle = (x1 + x2) / 2
        self.box("GatPoly", middle - 0.1, y1 - 0.2, middle + 0.1, y2 + 0.2)
        self.box("Metal1", x1, y1, x1 + 0.16, y2)

    def tie(self, x, y, size=1.0, contact=True):
        self.box("Activ", x, y, x + size, y + size)
        self.box("pSD", x - 0.03, y - 0.03, x + size + 0.03, y + size + 0.03)
        if contact:
            self.box("Cont", x + 0.1, y + 0.1, x + 0.26, y + 0.26)

    def write(self):
        self.layout.write(str(self.path))
        return self.path


@pytest.fixture
def drawing(tmp_path):
    return Drawing(tmp_path / "block.gds")


def results(path):
    return {result.rule: result for result in rules.check(path)}


# LU.B

def test_reference_drawing_meets_every_rule(drawing):
    found = results(drawing.write())
    assert list(found) == ["LU.b"] + [rule.name for rule in rules.SPACING_RULES]
    assert found["LU.b"].margin == pytest.approx(20 - 4, abs=0.002)  # far end of the drain to the tie
    assert not any(result.violated for result in found.values())
    assert found["M1.e"].margin is None and "nothing to judge" in found["M1.e"].detail


@pytest.mark.parametrize("gap, violated", [(19.9, False), (20.1, True)])
def test_latchup_straight_distance(drawing, gap, violated):
    drawing.nmos(30, 20, 32, 21)
    drawing.tie(30 + gap, 20)
    lu = results(drawing.write())["LU.b"]
    assert lu.violated is violated
    assert lu.margin == pytest.approx(20 - gap, abs=0.002)


@pytest.mark.parametrize("dy, violated", [(15.9, False), (16.1, True)])
def test_latchup_distance_is_euclidean(drawing, dy, violated):
    drawing.box("Activ", 40, 0, 41, 1)
    drawing.tie(40 + 12, dy)
    lu = results(drawing.write())["LU.b"]
    assert lu.violated is violated
    assert lu.margin == pytest.approx(20 - math.hypot(12, dy), abs=0.003)


def test_latchup_judges_every_part_of_a_long_area(drawing):
    # One end touches the reach of the tie, the other lies 25 um from it.
    drawing.box("Activ", -1.5, 5, 23, 6)
    drawing.box("GatPoly", 0, 4.8, 0.2, 6.2)
    drawing.tie(-3, 5)
    lu = results(drawing.write())["LU.b"]
    assert lu.violated
    assert lu.margin == pytest.approx(20 - 25, abs=0.002)


def test_latchup_skips_n_plus_in_a_well_and_the_gate(drawing):
    drawing.box("Activ", 30, 0, 31, 1)
    drawing.box("NWell", 29, -1, 32, 2)
    drawing.box("Activ", 2, 0, 19, 1)  # drain runs on to 19 um, under a gate from 16 um
    drawing.box("GatPoly", 16, -0.2, 19.5, 1.2)
    lu = results(drawing.write())["LU.b"]
    assert not lu.violated
    assert lu.margin == pytest.approx(20 - 18, abs=0.002)


@pytest.mark.parametrize("where", ["in NWell", "without contact"])
def test_latchup_ignores_what_is_no_tie(drawing, where):
    drawing.nmos(30, 0, 32, 1)
    if where == "in NWell":
        drawing.tie(34, 0)
        drawing.box("NWell", 33, -1, 36, 2)
    else:
        drawing.tie(34, 0, contact=False)
    lu = results(drawing.write())["LU.b"]
    assert lu.violated
    assert lu.margin == pytest.approx(20 - 34, abs=0.002)


def test_latchup_without_any_tie_fails(tmp_path):
    drawing = Drawing(tmp_path / "block.gds")
    drawing.layout.clear_layer(drawing.layout.layer(*rules.LAYERS["pSD"]))
    lu = results(drawing.write())["LU.b"]
    assert lu.violated and lu.margin is None
    assert "no substrate tie" in lu.detail


def test_latchup_with_no_n_plus_is_not_judged(tmp_path):
    drawing = Drawing(tmp_path / "block.gds")
    drawing.box("NWell", -1, -1, 3, 2)
    lu = results(drawing.write())["LU.b"]
    assert not lu.violated and lu.margin is None
    assert "nothing to judge" in lu.detail


# WIDE-LINE SPACING

def pair(drawing, layer, width, space, run, neighbour=0.2, y=-20):
    drawing.box(layer, 0, y - width, run, y)
    drawing.box(layer, 0, y + space, run, y + space + neighbour)


@pytest.mark.parametrize("space, violated", [(0.21, True), (0.22, False), (0.23, False)])
def test_metal1_beside_a_wide_line(drawing, space, violated):
    pair(drawing, "Metal1", 0.31, space, 5)
    rule = results(drawing.write())["M1.e"]
    assert rule.violated is violated
    assert rule.margin == pytest.approx(space - 0.22, abs=1e-6)


@pytest.mark.parametrize("width, run", [(0.3, 5), (0.5, 1.0)])
def test_metal1_narrow_or_short_is_not_judged(drawing, width, run):
    pair(drawing, "Metal1", width, 0.19, run)
    rule = results(drawing.write())["M1.e"]
    assert rule.margin is None and not rule.violated


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("space, violated", [(0.23, True), (0.25, False)])
def test_upper_metal_beside_a_wide_line(drawing, level, space, violated):
    pair(drawing, f"Metal{level}", 0.4, space, 1.5)
    found = results(drawing.write())
    rule = found[f"M{level}.e"]
    assert rule.violated is violated
    assert rule.margin == pytest.approx(space - 0.24, abs=1e-6)
    assert found[f"M{level}.f"].margin is None


@pytest.mark.parametrize("level", [2, 5])
def test_upper_metal_narrow_line_is_not_judged(drawing, level):
    pair(drawing, f"Metal{level}", 0.39, 0.21, 5)
    rule = results(drawing.write())[f"M{level}.e"]
    assert rule.margin is None and not rule.violated


def test_neighbour_of_a_wide_pad_stub_is_not_judged(drawing):
    # A narrow stub leaves a wide pad, and a line runs beside the stub only.
    drawing.box("Metal2", 0, 30, 3, 33)
    drawing.box("Metal2", 1.4, 33, 1.6, 36)
    drawing.box("Metal2", 1.81, 33.5, 2.1, 36)
    assert results(drawing.write())["M2.e"].margin is None


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1"), ("Metal3", "M3")])
@pytest.mark.parametrize("space, run, violated", [(0.5, 12, True), (0.6, 12, False), (0.5, 9.9, False)])
def test_wide_and_long(drawing, layer, rule, space, run, violated):
    pair(drawing, layer, 10.5, space, run, neighbour=0.5)
    found = results(drawing.write())
    assert found[f"{rule}.f"].violated is violated
    if run > 10:
        assert found[f"{rule}.f"].margin == pytest.approx(space - 0.6, abs=1e-6)
    else:
        assert found[f"{rule}.f"].margin is None
    assert not found[f"{rule}.e"].violated


@pytest.mark.parametrize("space, run, violated", [(4.9, 60, True), (5.1, 60, False), (4.9, 49, False)])
def test_top_metal2(drawing, space, run, violated):
    pair(drawing, "TopMetal2", 6, space, run, neighbour=2)
    rule = results(drawing.write())["TM2.bR"]
    assert rule.violated is violated
    if run > 50:
        assert rule.margin == pytest.approx(space - 5, abs=1e-6)
    else:
        assert rule.margin is None


def test_wide_line_alone_has_nothing_to_judge(drawing):
    drawing.box("Metal4", 0, 40, 1, 50)
    rule = results(drawing.write())["M4.e"]
    assert rule.margin is None and not rule.violated
    assert "no space under" in rule.detail


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_truncated_file_fails(drawing):
    path = drawing.write()
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_missing_activ_fails(tmp_path):
    drawing = Drawing(tmp_path / "block.gds")
    drawing.layout.clear_layer(drawing.layout.layer(*rules.LAYERS["Activ"]))
    with pytest.raises(rules.RuleError, match="no shapes on Activ"):
        rules.check(drawing.write())


def test_two_top_cells_fail(drawing):
    drawing.layout.create_cell("stray")
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.check(drawing.write())


# COMMAND LINE

def test_command_line(cli, tmp_path):
    good = Drawing(tmp_path / "good.gds").write()
    done = cli("kagbioamp.rules", good, good)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2 * (1 + len(rules.SPACING_RULES))
    assert all(line.startswith(str(good)) for line in lines)

    bad = Drawing(tmp_path / "bad.gds")
    pair(bad, "Metal2", 0.4, 0.23, 2)
    done = cli("kagbioamp.rules", good, bad.write())
    assert done.returncode == 1
    assert "VIOLATED" in done.stdout

    done = cli("kagbioamp.rules", good, tmp_path / "absent.gds")
    assert done.returncode == 1
    assert "not found" in done.stderr
