import math

import pytest

from kagbioamp import thdsweep
from kagbioamp.model import compose
from kagbioamp.thdsweep import Point
from kagbioamp.waveform import WaveformError


# AMPLITUDE STEPPING

def test_amplitudes_start_at_50_and_step_by_fourth_root_of_two():
    levels = thdsweep.amplitudes()
    assert levels[0] == 50
    assert levels[1] == pytest.approx(59.4604, abs=1e-4)
    assert levels[4] == pytest.approx(100, rel=1e-12)
    assert levels[-2] == pytest.approx(1902.73, abs=0.01)
    assert levels[-1] == 2000
    assert levels == sorted(levels)
    assert sum(math.isclose(level, 800) for level in levels) == 1


def test_800_is_added_off_the_grid():
    levels = thdsweep.amplitudes(first=60)
    assert levels[0] == 60
    assert sum(math.isclose(level, 800) for level in levels) == 1
    assert levels[-1] == 2000


def test_stops_at_the_first_point_over_1_pct():
    measured = []

    def measure(level):
        measured.append(level)
        return level / 1000, 0.1

    series = thdsweep.step_through("tt", 1000, thdsweep.amplitudes(), measure)
    assert series.crossed
    assert series.points[-1].amplitude_mvpp == pytest.approx(1131.37, abs=0.01)
    assert series.points[-1].thd_pct > 1
    assert all(p.thd_pct <= 1 for p in series.points[:-1])
    assert measured == [p.amplitude_mvpp for p in series.points]
    assert "passes 1 % at 1131.37 mVpp" in series.summary()


def test_records_a_failed_point_and_goes_on():
    def measure(level):
        if math.isclose(level, 100):
            raise WaveformError("thd.log: line 12: timestep too small")
        return 0.01, 0.1

    levels = thdsweep.amplitudes()
    series = thdsweep.step_through("slow_cold", 100, levels, measure)
    assert [p.amplitude_mvpp for p in series.points] == levels
    failed = [p for p in series.points if not p.ok]
    assert len(failed) == 1
    assert failed[0].amplitude_mvpp == pytest.approx(100)
    assert failed[0].thd_pct is None and failed[0].cm_mvpp is None
    assert failed[0].status == "failed: thd.log: line 12: timestep too small"
    assert not series.crossed
    assert "stays under 1 % up to 2000 mVpp (1 failed points)" in series.summary()


def test_a_failed_point_does_not_stop_the_sweep_past_the_limit():
    def measure(level):
        if level > 500:
            raise OSError("ngspice not found")
        return 0.01, 0.1

    series = thdsweep.step_through("tt", 5000, [400, 800, 2000], measure)
    assert [p.status.split(":")[0] for p in series.points] == ["ok", "failed", "failed"]
    assert not series.crossed


# TABLES

POINTS = [
    Point("tt", 100, 50, 4.65214e-05, 0.0005205, "ok"),
    Point("tt", 100, 59.4604, None, None, "failed: thd.dat: line 9: 2 fields, 3 in the header"),
    Point("fast_hot", 5000, 1902.73, 1.39265, 2.29445, "ok"),
]


def test_sweep_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    thdsweep.write_sweep(path, POINTS, ["# Generated", "# tt 100 Hz: THD passes 1 %"])
    assert path.read_text().splitlines()[:4] == [
        "# Generated", "# tt 100 Hz: THD passes 1 %", "# rows: 3",
        "corner,freq_hz,amplitude_mvpp,thd_pct,cm_mvpp,status",
    ]
    assert thdsweep.read_sweep(path) == POINTS


def test_reads_the_good_case(cases):
    points = thdsweep.read_sweep(cases / "thd_sweep_good.csv")
    assert [p.ok for p in points] == [True, False, True]
    assert points[0].thd_pct == pytest.approx(0.0118895)
    assert points[1].status == "failed: thd.log: line 20: timestep too small, aborted"


@pytest.mark.parametrize("name, message", [
    ("thd_sweep_cut.csv", "truncated"),
    ("thd_sweep_short.csv", "2 rows where the table says 3"),
    ("thd_sweep_garbled.csv", "not a number"),
    ("thd_sweep_missing_field.csv", "5 fields"),
    ("thd_sweep_header.csv", "header"),
    ("thd_sweep_status.csv", "neither ok nor failed"),
    ("thd_sweep_failed_figures.csv", "carries figures"),
])
def test_bad_tables_fail(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        thdsweep.read_sweep(cases / name)


def test_a_table_cut_inside_a_row_fails(tmp_path, cases):
    text = (cases / "thd_sweep_good.csv").read_text()
    path = tmp_path / "cut.csv"
    path.write_text(text[: text.rindex("1131") + 3] + "\n")
    with pytest.raises(WaveformError):
        thdsweep.read_sweep(path)


def test_spot_table_round_trip(tmp_path):
    path = tmp_path / "spot.csv"
    rows = [["tt", "0.0118895", "0.0860989", "0.130149", "1.03375"]]
    thdsweep.write_table(path, thdsweep.SPOT_HEADER, rows, ["# Generated"])
    comments, read = thdsweep.read_table(path, thdsweep.SPOT_HEADER)
    assert comments == ["# Generated", "# rows: 1"]
    assert [list(row.values()) for row in read] == rows


# STIMULUS SCALING

def test_drive_from_a_known_gain():
    assert thdsweep.drive(100, 800) == pytest.approx(4e-3, rel=1e-9)
    assert thdsweep.drive(100.401, 800) == pytest.approx(3.98402e-3, rel=1e-5)
    assert thdsweep.drive(10, 50) == pytest.approx(2.5e-3, rel=1e-9)
    with pytest.raises(WaveformError):
        thdsweep.drive(0, 800)


def test_timing_settles_and_ends_on_whole_periods():
    plan = thdsweep.timing(100, 3.5e-3)
    assert plan.settle_periods == 6
    assert plan.periods == 4
    assert plan.step == pytest.approx(10e-3 / thdsweep.STEPS_PER_PERIOD)
    assert plan.stop == pytest.approx(2e-3 + 10 * 10e-3)
    assert plan.quiet == (1e-3, 2e-3)
    assert thdsweep.timing(5000, 1.7e-3).periods == 50


def test_deck_drives_a_gain_of_100_to_the_asked_swing(tmp_path, cases, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    plan = thdsweep.timing(1000, 1e-4)
    deck = compose(tmp_path / "thd.sp", "linear frontend", [cases / "thd_frontend.sp"],
                   thdsweep.BODY, thdsweep.stimulus(1000, 800, plan))
    result = thdsweep.simulate(deck, tmp_path, 1000, 800, plan)
    assert result.out_vpp_mv == pytest.approx(800, rel=1e-3)
    assert result.thd_pct < 0.01
