
import numpy as np
import pytest

from kagbioamp import model
from kagbioamp.waveform import WaveformError

FREQ = np.logspace(0, 8, 161)


# IMPEDANCE AND TRANSCONDUCTANCE

def one_side(ro=20e6, total=4.2e-12):
    return ro / (1 + 2j * np.pi * FREQ * ro * total)


def test_output_impedance_known_answer():
    ro, own = model.output_impedance(FREQ, one_side())
    assert ro == pytest.approx(20e6, rel=1e-3)
    assert own == pytest.approx(2.2e-12, rel=1e-3)


def test_output_impedance_under_the_load_fails():
    with pytest.raises(WaveformError, match="under"):
        model.output_impedance(FREQ, one_side(total=1e-12))


def test_transconductance_known_answer():
    z = one_side()
    gain = 110e-6 * z / (1 + 1j * FREQ / 7e6)
    gm, fp2 = model.transconductance(FREQ, gain, z)
    assert gm == pytest.approx(110e-6, rel=1e-3)
    assert fp2 == pytest.approx(7e6, rel=1e-2)


def test_inverted_gain_fails():
    z = one_side()
    with pytest.raises(WaveformError, match="inverted"):
        model.transconductance(FREQ, -110e-6 * z / (1 + 1j * FREQ / 7e6), z)


def test_input_capacitance_known_answer():
    current = 2j * np.pi * FREQ * 7e-12 * 0.5
    assert model.input_capacitance(FREQ, current) == pytest.approx(7e-12, rel=1e-6)


# NOISE

def test_flicker_known_answer():
    f = np.logspace(0, 5, 51)
    density = 5e-16 + 2e-12 / f**1.1
    white, coefficient, slope = model.flicker(f, density)
    assert white == pytest.approx(5e-16, rel=0.02)
    assert coefficient == pytest.approx(2e-12, rel=0.02)
    assert slope == pytest.approx(1.1, abs=0.01)


def test_flicker_refuses_a_bad_shape():
    f = np.logspace(0, 5, 51)
    density = 1e-14 * (1 + 50 * np.exp(-((np.log10(f) - 3) ** 2) / 0.01))
    with pytest.raises(WaveformError, match="misses"):
        model.flicker(f, density)


# SWING

def test_swing_reproduces_a_known_profile():
    level = np.linspace(-0.4, 0.4, 41)
    truth = dict(g1=-1.4, g2=0.8, g3=1.0, high=0.45, low=0.33, knee_high=0.027,
                 knee_low=0.015, clamp=10.0)
    gain = 2000 / model.conductance_profile(level, **truth)
    fitted = model.swing(level, gain)
    inner = np.abs(level) <= 0.3
    profile = model.conductance_profile(
        level, fitted["g1"], fitted["g2"], fitted["g3"], fitted["swing_high"],
        fitted["swing_low"], fitted["knee_high"], fitted["knee_low"], fitted["clamp"])
    back = 2000 / profile
    assert np.max(np.abs(back[inner] / gain[inner] - 1)) < 0.01


def test_swing_needs_the_range():
    level = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(WaveformError, match="must pass"):
        model.swing(level, np.full_like(level, 2000.0))


# COMMON MODE AND FEEDBACK NETWORK

def test_common_mode_known_answer():
    f = np.logspace(1, 8, 141)
    gcm, fcm = model.common_mode(f, 22e-6 / (1 + 1j * f / 6e5))
    assert gcm == pytest.approx(22e-6, rel=1e-3)
    assert fcm == pytest.approx(6e5, rel=1e-2)


def test_common_mode_with_the_wrong_sign_fails():
    f = np.logspace(1, 8, 141)
    with pytest.raises(WaveformError, match="wrong sign"):
        model.common_mode(f, -22e-6 / (1 + 1j * f / 6e5))


def test_feedback_network():
    values = {"c1": 216e-12, "c2": 2e-12, "node_capacitance": 218.5e-12}
    net = model.feedback(values)
    assert net["cx"] == pytest.approx(0.5e-12)
    with pytest.raises(WaveformError, match="under C1"):
        model.feedback({**values, "node_capacitance": 210e-12})


def test_pseudo_resistor_known_answer():
    voltage = np.linspace(-0.4, 0.4, 81)
    current = -1.5e-12 + 1.2e-10 * np.tanh(voltage / 0.2) * (1 + 0.05 * voltage)
    fitted = model.pseudo_resistor(voltage, current)
    assert fitted["pr_current"] == pytest.approx(1.2e-10, rel=1e-3)
    assert fitted["pr_voltage"] == pytest.approx(0.2, rel=1e-3)
    assert fitted["pr_skew"] == pytest.approx(0.05, abs=1e-3)
    assert fitted["leakage"] == pytest.approx(1.5e-12, rel=1e-2)


def test_pseudo_resistor_needs_the_range():
    voltage = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(WaveformError, match="cover"):
        model.pseudo_resistor(voltage, 1e-9 * voltage)


def test_rectification_known_answer():
    level = np.linspace(-1, 1, 101)
    shift = -1.2e-4 + 8e-5 * (np.cosh(level / 0.12) - 1) + 1e-3 * level
    fitted = model.rectification(level, shift)
    assert fitted["rectify_level"] == pytest.approx(8e-5, rel=1e-3)
    assert fitted["rectify_voltage"] == pytest.approx(0.12, rel=1e-3)


def test_rectification_refuses_a_lopsided_sweep():
    level = np.linspace(-0.5, 1, 76)
    with pytest.raises(WaveformError, match="symmetric"):
        model.rectification(level, np.zeros_like(level))


def test_gain_error_is_a_magnitude_in_both_orders():
    assert model.gain_error_db(40.2, 39.9) == pytest.approx(0.3)
    assert model.gain_error_db(39.9, 40.2) == pytest.approx(0.3)


# READING LOGS AND DATA

def test_figures_read_echoed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c1 = 2.1614E-10\nc1             =  2.16e-10 extra\nc2 = 2e-12\n")
    assert model.figures(log, ["c1", "c2"]) == {"c1": 2.1614e-10, "c2": 2e-12}


@pytest.mark.parametrize("text, message", [
    ("c1 = 2e-10\n", "no value for c2"),
    ("c1 = 2e-10\nc2 = 2e-1x\n", "not a number"),
    ("c1 = 2e-10\nc2 = nan\nc2 = 1\n", "not finite"),
    ("c1 = 2e-10\nc2 = 1\nc2 = 1\n", "twice"),
])
def test_figures_refuse_missing_or_garbled_values(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(WaveformError, match=message):
        model.figures(log, ["c1", "c2"])


def swing_log(tmp_path, lines):
    log = tmp_path / "ota.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_swing_points_pair_levels_with_gains(tmp_path):
    lines = []
    for k in range(12):
        lines += [f"swing_level {k * 0.01:.2f}", f"swing_gain {2000 + k}"]
    level, gain = model.swing_points(swing_log(tmp_path, lines))
    assert level[3] == pytest.approx(0.03)
    assert gain[3] == pytest.approx(2003)


def test_swing_points_refuse_a_lost_gain(tmp_path):
    lines = []
    for k in range(12):
        lines += [f"swing_level {k * 0.01:.2f}", f"swing_gain {2000 + k}"]
    del lines[7]
    with pytest.raises(WaveformError, match="without its gain"):
        model.swing_points(swing_log(tmp_path, lines))


def test_swing_points_refuse_a_garbled_line(tmp_path):
    lines = [f"swing_level {k * 0.01:.2f}\nswing_gain 2000" for k in range(12)]
    lines[4] = "swing_level 0.04 0.05\nswing_gain 2000"
    with pytest.raises(WaveformError, match="cannot read"):
        model.swing_points(swing_log(tmp_path, lines))


def test_truncated_spectrum_fails(tmp_path):
    data = tmp_path / "ota_gain.dat"
    data.write_text(" frequency gain_re gain_im\n 1 2000 -0.5\n 2 1999 -1.0\n 3 1998")
    with pytest.raises(WaveformError, match="truncated"):
        model.complex_spectrum(data, "gain_re", "gain_im")


def test_card_names_every_parameter():
    names = model.Parameters.__dataclass_fields__
    card = model.Parameters(**{name: 1.0 for name in names}).card()
    assert card.startswith(".model kagbioamp_card kagbioamp (")
    for name in names:
        assert f" {name}=1.000000e+00" in card or f"({name}=1.000000e+00" in card
