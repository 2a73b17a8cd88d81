from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
from scipy.optimize import least_squares

from . import runcheck, waveform
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
AMPLIFIER = ROOT / "circuits" / "kagbioamp.sp"
WRAPPER = ROOT / "model" / "kagbioamp.sp"

# the blocks that the model testbench simulates, as listed in its configuration
BLOCKS = ("ota", "cmfb", "fbnet", "bias")

LOAD = 2e-12  # the OTA testbench's load on each output
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SWING = re.compile(r"^swing_(level|gain)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)


@dataclass
class Parameters:
    """One corner's model card, in the Verilog-A model's parameter names."""

    c1: float
    c2: float
    cx: float
    pr_current: float
    pr_voltage: float
    pr_skew: float
    gm: float
    ro: float
    co: float
    cin: float
    fp2: float
    ig: float
    sw: float
    kf: float
    af: float
    g1: float
    g2: float
    g3: float
    swing_high: float
    swing_low: float
    knee_high: float
    knee_low: float
    clamp: float
    gcm: float
    fcm: float
    sense_tau: float
    rectify_level: float
    rectify_voltage: float
    idd: float
    vbias: float

    def card(self, name: str = "kagbioamp_card") -> str:
        values = " ".join(f"{key}={value:.6e}" for key, value in asdict(self).items())
        return f".model {name} kagbioamp ({values})\n"


# READING NGSPICE OUTPUT

def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{where}: {text!r} is not finite")
    return value


def figures(log: str | os.PathLike, names: Sequence[str]) -> dict[str, float]:
    """The values that a deck echoed as ``name = number``; each name must appear once."""
    path = Path(log)
    text = waveform.read_text(path)
    found: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise WaveformError(f"{path}: line {n}: {name} printed twice")
            found[name] = number(match.group(2), f"{path}: line {n}")
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no value for {', '.join(missing)}")
    return found


def swing_points(log: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Output level against vref and open-loop gain, from the swing loop's lines."""
    path = Path(log)
    text = waveform.read_text(path)
    levels, gains = [], []
    for n, line in enumerate(text.splitlines(), 1):
        match = SWING.match(line)
        if not match:
            if line.startswith("swing_"):
                raise WaveformError(f"{path}: line {n}: cannot read {line.strip()!r}")
            continue
        kind, value = match.groups()
        value = number(value, f"{path}: line {n}")
        if kind == "level":
            if len(levels) != len(gains):
                raise WaveformError(f"{path}: line {n}: a level without its gain")
            levels.append(value)
        else:
            if len(gains) != len(levels) - 1:
                raise WaveformError(f"{path}: line {n}: a gain without its level")
            gains.append(value)
    if len(gains) != len(levels):
        raise WaveformError(f"{path}: the last level has no gain")
    if len(levels) < 10:
        raise WaveformError(f"{path}: {len(levels)} swing points, at least 10 needed")
    return np.array(levels), np.array(gains)


def spectrum(path: str | os.PathLike, *columns: str, scale: str = "frequency") -> tuple[np.ndarray, ...]:
    data = waveform.read_wrdata(path, required=columns, scale=scale)
    return (data[scale], *(data[c] for c in columns))


def complex_spectrum(path: str | os.PathLike, real: str, imag: str) -> tuple[np.ndarray, np.ndarray]:
    f, re_part, im_part = spectrum(path, real, imag)
    return f, re_part + 1j * im_part


def band(f: np.ndarray, low: float, high: float, what: str) -> np.ndarray:
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"{what}: fewer than 3 points from {low:g} to {high:g} Hz")
    return inside


# FITS

def output_impedance(f: np.ndarray, z: np.ndarray, load: float = LOAD) -> tuple[float, float]:
    """Output resistance and the OTA's own capacitance of one side, from Z = ro || 1/(s C)."""
    y = 1 / z
    low = band(f, 0, 10, "output impedance")
    conductance = float(np.median(y.real[low]))
    if not conductance > 0:
        raise WaveformError(f"output conductance {conductance:g} S is not positive")
    mid = band(f, 1e3, 1e6, "output impedance")
    capacitance = y.imag[mid] / (2 * np.pi * f[mid])
    total = float(np.median(capacitance))
    if np.ptp(capacitance) > 0.2 * total:
        raise WaveformError(
            f"output capacitance runs from {capacitance.min():.3g} to {capacitance.max():.3g} F "
            "from 1 kHz to 1 MHz: not a single-pole output"
        )
    own = total - load
    if own < -0.05 * load:
        raise WaveformError(f"output capacitance {total:.3g} F is under the {load:g} F load")
    return 1 / conductance, max(own, 0.0)


def single_pole(f: np.ndarray, response: np.ndarray, high: tuple[float, float],
                what: str) -> tuple[float, float]:
    """Low-frequency magnitude and pole of response(f) = value / (1 + j f / pole).

    Im(value / response) = f / pole for one pole, fitted by least squares
    through the origin over the ``high`` band.
    """
    low = band(f, 0, 1e3, what)
    value = float(np.median(np.abs(response[low])))
    inside = band(f, *high, f"{what} pole")
    y = (value / response[inside]).imag
    slope = float(np.sum(f[inside] * y) / np.sum(f[inside] ** 2))
    if not slope > 0:
        raise WaveformError(f"{what} shows no lagging pole up to {high[1]:g} Hz")
    return value, 1 / slope


def transconductance(f: np.ndarray, gain: np.ndarray, z: np.ndarray) -> tuple[float, float]:
    """gm and the second pole, from Gm(f) = A(f) / Z(f) = gm / (1 + j f / fp2)."""
    low = band(f, 0, 1e3, "transconductance")
    if np.median(gain.real[low]) <= 0:
        raise WaveformError("the OTA's low-frequency gain is inverted")
    return single_pole(f, gain / z, (1e4, 1e7), "the OTA's transconductance")


def input_capacitance(f: np.ndarray, current: np.ndarray, drive: float = 0.5) -> float:
    """Capacitance of one input to the differential ground, from its current at 1 kHz."""
    at = int(np.argmin(np.abs(np.log(f / 1e3))))
    if abs(math.log(f[at] / 1e3)) > 0.1:
        raise WaveformError("no input current point near 1 kHz")
    value = float(current[at].imag / (2 * np.pi * f[at] * drive))
    if not value > 0:
        raise WaveformError(f"input capacitance {value:g} F is not positive")
    return value


def flicker(f: np.ndarray, density: np.ndarray) -> tuple[float, float, float]:
    """White level, flicker coefficient at 1 Hz and slope of a V^2/Hz density."""
    if np.any(density <= 0):
        raise WaveformError("noise density is not positive")
    log_density = np.log(density)

    def residual(p: np.ndarray) -> np.ndarray:
        white, coefficient, slope = np.exp(p[0]), np.exp(p[1]), p[2]
        return np.log(white + coefficient / f**slope) - log_density

    start = np.array([math.log(density[-1]), math.log(density[0] * f[0]), 1.0])
    fit = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.5]))
    if not fit.success:
        raise WaveformError(f"noise fit failed: {fit.message}")
    worst = float(np.max(np.abs(fit.fun)))
    if worst > math.log(1.5):
        raise WaveformError(f"noise fit misses a point by a factor of {math.exp(worst):.2f}")
    return float(np.exp(fit.x[0])), float(np.exp(fit.x[1])), float(fit.x[2])


def sigmoid(x: np.ndarray) -> np.ndarray:
    return 0.5 * (1 + np.tanh(0.5 * x))


def conductance_profile(level: np.ndarray, g1: float, g2: float, g3: float, high: float, low: float,
                        knee_high: float, knee_low: float, clamp: float) -> np.ndarray:
    """Output conductance of one side times ro, as the model draws it."""
    return (1 + g1 * level + g2 * level**2 + g3 * level**3
            + clamp * (sigmoid((level - high) / knee_high) + sigmoid((-low - level) / knee_low)))


def swing(level: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    """Fit the model's output conductance to the open-loop gain against output level.

    Points where the gain has fallen under an eighth of its value at vref are
    left out: they lie far past the swing that the amplifier uses.
    """
    if np.any(gain <= 0):
        raise WaveformError("swing gain is not positive")
    order = np.argsort(level)
    level, gain = level[order], gain[order]
    if not (level[0] < -0.25 and level[-1] > 0.25):
        raise WaveformError(
            f"swing levels run from {level[0]:.3g} to {level[-1]:.3g} V: they must pass +/-0.25 V"
        )
    centre = float(np.interp(0.0, level, gain))
    used = gain >= centre / 8
    level, target = level[used], np.log(centre / gain[used])

    def residual(p: np.ndarray) -> np.ndarray:
        *shape, log_clamp, scale = p
        model = conductance_profile(level, *shape, math.exp(log_clamp))
        if np.any(model <= 0):
            return np.full_like(level, 10.0)
        return np.log(model) + scale - target

    start = np.array([0, 0, 0, 0.3, 0.3, 0.03, 0.03, math.log(100), 0])
    fit = least_squares(
        residual, start,
        bounds=([-10, -50, -200, 0.05, 0.05, 0.003, 0.003, 0, -0.1],
                [10, 50, 200, 0.8, 0.8, 0.2, 0.2, math.log(1e5), 0.1]),
    )
    if not fit.success:
        raise WaveformError(f"swing fit failed: {fit.message}")
    g1, g2, g3, high, low, knee_high, knee_low, log_clamp, _ = (float(x) for x in fit.x)
    inner = np.abs(level) <= 0.25
    worst = float(np.max(np.abs(fit.fun[inner])))
    if worst > math.log(1.05):
        raise WaveformError(
            f"swing fit misses the gain within +/-0.25 V by {100 * (math.exp(worst) - 1):.1f} %"
        )
    # A conductance that falls towards zero outside the fitted points would
    # let the model's output run away in a long transient.
    wide = np.linspace(-0.6, 0.6, 121)
    lowest = float(np.min(conductance_profile(wide, g1, g2, g3, high, low, knee_high, knee_low,
                                              math.exp(log_clamp))))
    if lowest < 0.2:
        raise WaveformError(f"fitted output conductance falls to {lowest:.3g} / ro within +/-0.6 V")
    return {"g1": g1, "g2": g2, "g3": g3, "swing_high": high, "swing_low": low,
            "knee_high": knee_high, "knee_low": knee_low, "clamp": math.exp(log_clamp)}


def common_mode(f: np.ndarray, gcm_f: np.ndarray) -> tuple[float, float]:
    """Error transconductance and its pole, from Gcm(f) = gcm / (1 + j f / fcm)."""
    low = band(f, 0, 1e3, "common-mode transconductance")
    if np.median(gcm_f.real[low]) <= 0:
        raise WaveformError("the CMFB's low-frequency transconductance has the wrong sign")
    return single_pole(f, gcm_f, (1e4, 1e6), "the CMFB's transconductance")


def feedback(values: Mapping[str, float]) -> dict[str, float]:
    c1, c2 = values["c1"], values["c2"]
    if not (c1 > 0 and c2 > 0):
        raise WaveformError(f"feedback capacitors C1 = {c1:g} F and C2 = {c2:g} F must be positive")
    other = values["node_capacitance"] - c1 - c2
    if other < -1e-3 * c1:
        raise WaveformError(f"input node capacitance is {-other:g} F under C1 + C2")
    return {"c1": c1, "c2": c2, "cx": max(other, 0.0)}


def pseudo_resistor(voltage: np.ndarray, current: np.ndarray, reach: float = 0.3) -> dict[str, float]:
    """Fit I = i0 + Ip tanh(V / Vp) (1 + skew V) to the pseudo-resistor's DC current.

    The fit runs to ``reach`` either way, 1.2 Vpp of differential output. At
    slow_cold a junction of the string starts to conduct near 0.4 V.
    """
    if not (voltage[0] <= -reach and voltage[-1] >= reach):
        raise WaveformError(f"pseudo-resistor sweep must cover +/-{reach:g} V")
    used = np.abs(voltage) <= reach + 1e-9
    voltage, current = voltage[used], current[used]
    scale = float(np.max(np.abs(current)))
    if not scale > 0:
        raise WaveformError("pseudo-resistor carries no current")

    def residual(p: np.ndarray) -> np.ndarray:
        offset, limit, knee, skew = p
        return (offset + limit * np.tanh(voltage / knee) * (1 + skew * voltage) - current) / scale

    fit = least_squares(residual, [0, scale, 0.2, 0],
                        bounds=([-scale, 0, 0.005, -2], [scale, 10 * scale, 2, 2]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > 0.05:
        raise WaveformError(f"pseudo-resistor fit misses by {100 * worst:.1f} % of its largest current")
    offset, limit, knee, skew = (float(x) for x in fit.x)
    if limit * (1 - 2 * abs(skew) * voltage[-1]) <= 0:
        raise WaveformError("pseudo-resistor fit gives a falling current")
    return {"pr_current": limit, "pr_voltage": knee, "pr_skew": skew, "leakage": -offset}


def rectification(level: np.ndarray, shift: np.ndarray, reach: float = 0.6) -> dict[str, float]:
    """Fit a (cosh(vd / v0) - 1) to the even part of the sense node's static shift.

    The fit weighs each point by its own size, from 0.1 V to ``reach`` (1.2 Vpp
    of differential output). At fast_hot the shift turns over past 1.4 Vpp.
    """
    if not np.allclose(level, -level[::-1], atol=1e-9):
        raise WaveformError("sense sweep must be symmetric about zero")
    if level[-1] < reach:
        raise WaveformError(f"sense sweep ends at {level[-1]:g} V, under {reach:g} V")
    even = 0.5 * (shift + shift[::-1]) - float(np.interp(0.0, level, shift))
    used = (np.abs(level) >= 0.1) & (np.abs(level) <= reach)
    floor = 0.01 * float(np.max(np.abs(even[used])))

    def residual(p: np.ndarray) -> np.ndarray:
        amount, voltage = p
        return (amount * (np.cosh(level[used] / voltage) - 1) - even[used]) / (np.abs(even[used]) + floor)

    fit = least_squares(residual, [1e-4, 0.15], bounds=([0, 0.02], [1, 2]))
    if not fit.success:
        raise WaveformError(f"sense rectification fit failed: {fit.message}")
    worst = float(np.max(np.abs(fit.fun)))
    if worst > 0.5:
        raise WaveformError(f"sense rectification fit misses a point by {100 * worst:.0f} %")
    return {"rectify_level": float(fit.x[0]), "rectify_voltage": float(fit.x[1])}


def gain_error_db(model_db: float, transistor_db: float) -> float:
    return abs(model_db - transistor_db)


# RUNNING NGSPICE

def compose(path: Path, title: str, includes: Sequence[Path | str], body: Path, extra: str = "") -> Path:
    """Write a deck: a title, the includes, any extra lines and the body deck without its title."""
    lines = body.read_text(encoding="utf-8").splitlines(keepends=True)
    text = title + "\n" + "".join(f".include {p}\n" for p in includes) + extra + "".join(lines[1:])
    path.write_text(text, encoding="utf-8")
    return path


def ngspice(deck: Path, folder: Path) -> Path:
    log = deck.with_suffix(".log")
    with log.open("w", encoding="utf-8") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise WaveformError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    runcheck.check_log(log)
    for n, line in enumerate(log.read_text(encoding="utf-8").splitlines(), 1):
        if ERROR.search(line):
            raise WaveformError(f"{log}: line {n}: {line.strip()}")
    return log


# THE MODEL TESTBENCH

def extract(folder: Path, header: Path, netlist: Path) -> Parameters:
    cells = [header, netlist]
    ota = ngspice(compose(folder / "ota.sp", "model: ota", cells, BENCHES / "model" / "ota.sp"), folder)
    fbnet = ngspice(compose(folder / "fbnet.sp", "model: fbnet", cells, BENCHES / "model" / "fbnet.sp"), folder)
    cmfb = ngspice(compose(folder / "cmfb.sp", "model: cmfb", cells, BENCHES / "model" / "cmfb.sp"), folder)

    operating = figures(ota, ["gate_current", "supply_current", "bias_voltage"])
    f, gain = complex_spectrum(folder / "ota_gain.dat", "gain_re", "gain_im")
    _, current = complex_spectrum(folder / "ota_gain.dat", "input_re", "input_im")
    fz, z = complex_spectrum(folder / "ota_impedance.dat", "impedance_re", "impedance_im")
    if not np.array_equal(f, fz):
        raise WaveformError("the OTA's gain and impedance runs have different frequencies")
    ro, co = output_impedance(f, z)
    gm, fp2 = transconductance(f, gain, z)
    cin = input_capacitance(f, current)

    fn, output_noise = spectrum(folder / "ota_noise.dat", "onoise_spectrum")
    magnitude = np.interp(np.log(fn), np.log(f), np.abs(gain))
    sw, kf, af = flicker(fn, (output_noise / magnitude) ** 2)
    shape = swing(*swing_points(ota))

    net = feedback(figures(fbnet, ["c1", "c2", "node_capacitance"]))
    fbnet_supply = figures(fbnet, ["supply_current"])["supply_current"]
    pseudo = pseudo_resistor(*spectrum(folder / "fbnet_pseudo.dat", "pseudo_current", scale="v-sweep"))
    leakage = pseudo.pop("leakage")
    cmfb_values = figures(cmfb, ["supply_current", "sense_capacitance", "sense_conductance"])
    if not cmfb_values["sense_conductance"] > 0:
        raise WaveformError("sense pseudo-resistor conductance is not positive")
    gcm, fcm = common_mode(*complex_spectrum(folder / "cmfb_gain.dat", "gcm_re", "gcm_im"))
    rectify = rectification(*spectrum(folder / "cmfb_sense.dat", "sense_shift", scale="v-sweep"))

    return Parameters(
        **net, **pseudo, gm=gm, ro=ro, co=co + cmfb_values["sense_capacitance"], cin=cin, fp2=fp2,
        ig=operating["gate_current"] + leakage, sw=sw, kf=kf, af=af, **shape, gcm=gcm, fcm=fcm,
        sense_tau=cmfb_values["sense_capacitance"] / cmfb_values["sense_conductance"], **rectify,
        idd=operating["supply_current"] + cmfb_values["supply_current"] + fbnet_supply,
        vbias=operating["bias_voltage"],
    )


def compare(folder: Path, header: Path, netlist: Path, osdi: Path, parameters: Parameters) -> dict[str, float]:
    card = folder / "kagbioamp_card.sp"
    card.write_text(parameters.card(), encoding="utf-8")
    load = f".control\npre_osdi {osdi}\n.endc\n"

    transistors = ngspice(compose(
        folder / "gain_transistors.sp", "model: transistor gain",
        [header, netlist, AMPLIFIER, BENCHES / "frontend.sp"], BENCHES / "model" / "gain.sp"), folder)
    (folder / "gain.dat").rename(folder / "gain_transistors.dat")
    model = ngspice(compose(
        folder / "gain_model.sp", "model: model gain",
        [header, card, WRAPPER, BENCHES / "model" / "frontend.sp"], BENCHES / "model" / "gain.sp",
        extra=load), folder)
    (folder / "gain.dat").rename(folder / "gain_model.dat")
    noise = ngspice(compose(
        folder / "noise_model.sp", "model: model noise",
        [header, card, WRAPPER, BENCHES / "model" / "frontend.sp"], BENCHES / "model" / "noise.sp",
        extra=load), folder)

    names = ["gain_db", "fhigh_hz", "flow_hz"]
    ours, theirs = figures(model, names), figures(transistors, names)
    noise_values = figures(noise, ["gain_1k", "onoise_total"])
    return {
        "gain_error_db": gain_error_db(ours["gain_db"], theirs["gain_db"]),
        "model_gain_db": ours["gain_db"],
        "transistor_gain_db": theirs["gain_db"],
        "model_fhigh_hz": ours["fhigh_hz"],
        "transistor_fhigh_hz": theirs["fhigh_hz"],
        "model_flow_hz": ours["flow_hz"],
        "transistor_flow_hz": theirs["flow_hz"],
        "model_noise_uvrms": noise_values["onoise_total"] / noise_values["gain_1k"] * 1e6,
    }


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise WaveformError(f"{name} is not set: run this through the configuration's model testbench")
    return value


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.model",
        description="Fit the Verilog-A model to block testbenches at one corner and compare "
                    "its midband gain with the transistors'. It runs as the model testbench's "
                    "command, which sets SIGNOFF_DIR to the run folder and SIGNOFF_HEADER and "
                    "SIGNOFF_NETLIST to the corner's header and the cells' netlist.",
    )
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "kagbioamp.osdi"),
                        help="compiled model")
    args = parser.parse_args(argv)

    environment("SIGNOFF_DIR")
    folder = waveform.signoff_dir()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    # Both go to ngspice, but a bad one should fail here, before the first run.
    for path in (header, netlist):
        waveform.read_text(path)
    osdi = Path(args.osdi)
    if not osdi.is_file():
        raise WaveformError(f"{osdi}: no compiled model (make model)")

    parameters = extract(folder, header, netlist)
    (folder / "model_parameters.json").write_text(
        json.dumps(asdict(parameters), indent=1) + "\n", encoding="utf-8")
    results = compare(folder, header, netlist, osdi.resolve(), parameters)
    print(f"blocks simulated: {', '.join(BLOCKS)}")
    waveform.print_figures(results)


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.model", main))
