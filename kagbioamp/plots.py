from __future__ import annotations

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from . import runcheck, waveform
from .model import figures as logged_figures
from .thdsweep import Point, read_sweep
from .waveform import WaveformError

CORNERS = ("tt", "slow_cold", "fast_hot")

AC_FILE = "ac.dat"
NOISE_FILE = "noise_density.dat"
STARTUP_FILE = "startup.dat"
FREQUENCY = "frequency"
OUTP = "v(outp)"
OUTN = "v(outn)"
VREF = "v(xfe.vref)"

# noise band and the gain that the bench's integrated figure divides by
BAND_HZ = (1.0, 7.2e3)
REFERENCE_HZ = 1e3
# ngspice's noise points go in whole steps of 20 a decade, so the last one
# can fall short of the band's top by up to a step (7.08 kHz for 7.2 kHz).
NOISE_STEP = 10 ** (1 / 20)
# Power-law segments of the density are integrated as ngspice does, but it sums
# each source on its own, so the two integrals differ slightly.
NOISE_MATCH = 0.02

RELEASE_S = 100e-6
SETTLE_READ_S = 1.1e-3

THD_LIMIT_PCT = 1.0
CM_LIMIT_MVPP = 5.0

FIGURE_SIZE_IN = (6.0, 4.0)
DPI = 100
MAX_PNG_BYTES = 150_000
CAPTION_WIDTH = 110

BLOCK_NAMES = {"ota": "OTA", "cmfb": "CMFB", "fbnet": "feedback network", "bias": "bias"}
CELL_LINE = re.compile(r"\* (\w+)(, extracted by the project)?\s*\Z")
CORNER_LINE = re.compile(r"\* run at ([^,\s]+), (.+?)\s*\Z")


# RUN FOLDERS
@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    folder: Path
    conditions: str
    extracted: tuple[str, ...]
    schematic: tuple[str, ...]

    @property
    def label(self) -> str:
        supply_and_temperature = ", ".join(self.conditions.split(", ")[1:3])
        return f"{self.corner} ({supply_and_temperature})"


def find_run(spec_folders: Sequence[Path], bench: str, corner: str) -> Path:
    """The one folder BENCH/CORNER under the given spec folders."""
    found = [Path(base) / bench / corner for base in spec_folders]
    found = [folder for folder in found if folder.is_dir()]
    if not found:
        looked = ", ".join(str(Path(base) / bench / corner) for base in spec_folders)
        raise WaveformError(f"no run folder of {bench} at {corner}: looked for {looked}")
    if len(found) > 1:
        raise WaveformError(
            f"{bench} at {corner} has more than one run folder: "
            + ", ".join(str(folder) for folder in found)
        )
    return found[0]


def read_provenance(path: Path) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Blocks of a run's cells.spice as (extracted, schematic) names."""
    text = waveform.read_text(path)
    extracted, schematic = [], []
    for line in text.splitlines():
        match = CELL_LINE.match(line)
        if match and match.group(1) in BLOCK_NAMES:
            target = extracted if match.group(2) else schematic
            if match.group(1) not in extracted + schematic:
                target.append(match.group(1))
    if not extracted + schematic:
        raise WaveformError(f"{path}: names none of the blocks {', '.join(BLOCK_NAMES)}")
    return tuple(extracted), tuple(schematic)


def read_conditions(path: Path) -> str:
    """Process, supply and temperature from the deck's top line, '* run at ss, 1.08 V, 0 C, ...'."""
    text = waveform.read_text(path)
    for line in text.splitlines()[:3]:
        match = CORNER_LINE.match(line)
        if match:
            return f"{match.group(1)}, {match.group(2)}"
    raise WaveformError(f"{path}: no '* run at PROCESS, ...' line at the top of the deck")


def open_run(spec_folders: Sequence[Path], bench: str, corner: str) -> Run:
    folder = find_run(spec_folders, bench, corner)
    runcheck.check_log(folder / "run.log")
    extracted, schematic = read_provenance(folder / "cells.spice")
    return Run(
        bench=bench,
        corner=corner,
        folder=folder,
        conditions=read_conditions(folder / "run.sp"),
        extracted=extracted,
        schematic=schematic,
    )


def provenance_line(runs: Sequence[Run]) -> str:
    """One sentence on which blocks came from layout, the same for every run."""
    first = runs[0]
    for run in runs[1:]:
        if (run.extracted, run.schematic) != (first.extracted, first.schematic):
            raise WaveformError(
                f"{run.folder} and {first.folder} simulate different netlists "
                "(extracted and schematic blocks differ)"
            )
    parts = []
    if first.extracted:
        parts.append(f"extracted {_names(first.extracted)}")
    if first.schematic:
        parts.append(f"schematic {_names(first.schematic)}")
    return "Transistor level, " + " with ".join(parts) + "."


def _names(blocks: Sequence[str]) -> str:
    names = [BLOCK_NAMES[block] for block in blocks]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# AC
@dataclass(frozen=True)
class AcData:
    freq_hz: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray


def unwrap_deg(phase_deg: np.ndarray) -> np.ndarray:
    """Remove jumps of 360 degrees between neighbouring points."""
    return np.unwrap(np.asarray(phase_deg, dtype=float), period=360.0)


def read_ac(path: Path) -> AcData:
    columns = waveform.read_wrdata(path, required=("gain", "phase_deg"), scale=FREQUENCY)
    return AcData(
        freq_hz=columns[FREQUENCY],
        gain_db=columns["gain"],
        phase_deg=unwrap_deg(columns["phase_deg"]),
    )


# NOISE
@dataclass(frozen=True)
class NoiseData:
    freq_hz: np.ndarray
    density: np.ndarray     # V/sqrt(Hz), input-referred at each frequency
    gain: np.ndarray        # differential gain, V/V
    onoise: np.ndarray      # V/sqrt(Hz) at the outputs


def read_noise(path: Path) -> NoiseData:
    columns = waveform.read_wrdata(
        path, required=("density", "diff_gain", "onoise"), scale=FREQUENCY
    )
    freq = columns[FREQUENCY]
    for name in ("density", "diff_gain", "onoise"):
        if not np.all(columns[name] > 0):
            raise WaveformError(f"{path}: column {name!r} is not positive throughout")
    referred = columns["onoise"] / columns["diff_gain"]
    if not np.allclose(columns["density"], referred, rtol=1e-4, atol=0):
        raise WaveformError(f"{path}: density is not onoise over diff_gain")
    if freq[0] > BAND_HZ[0] * (1 + 1e-6) or freq[-1] < BAND_HZ[1] / NOISE_STEP:
        raise WaveformError(
            f"{path}: runs from {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
            f"short of the band {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz"
        )
    return NoiseData(freq, columns["density"], columns["diff_gain"], columns["onoise"])


def power_law_integral(freq_hz: np.ndarray, psd: np.ndarray) -> float:
    """Integral of a power spectral density taken as a power law between points."""
    f1, f2 = freq_hz[:-1], freq_hz[1:]
    s1, s2 = psd[:-1], psd[1:]
    ratio = np.log(f2 / f1)
    exponent = np.log(s2 / s1) / ratio
    total = 0.0
    for a, lo, hi, level, log_ratio in zip(exponent, f1, f2, s1, ratio):
        if abs(a + 1.0) < 1e-9:
            total += level * lo * log_ratio
        else:
            total += level * lo / (a + 1.0) * ((hi / lo) ** (a + 1.0) - 1.0)
    return float(total)


def band_rms(freq_hz: np.ndarray, density: np.ndarray, band=BAND_HZ) -> float:
    """Root of the integral of density squared over the band (points within it)."""
    inside = (freq_hz >= band[0] * (1 - 1e-9)) & (freq_hz <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise WaveformError(f"fewer than two points between {band[0]:g} and {band[1]:g} Hz")
    return math.sqrt(power_law_integral(freq_hz[inside], density[inside] ** 2))


def gain_at(noise: NoiseData, freq_hz: float) -> float:
    """Differential gain interpolated on log axes."""
    if not noise.freq_hz[0] <= freq_hz <= noise.freq_hz[-1]:
        raise WaveformError(f"no gain at {freq_hz:g} Hz in the noise run's points")
    return float(np.exp(np.interp(np.log(freq_hz), np.log(noise.freq_hz), np.log(noise.gain))))


def noise_figures(noise: NoiseData) -> dict[str, float]:
    """Band noise in uVrms, referred at each frequency and by the 1 kHz gain alone."""
    fixed = noise.onoise / gain_at(noise, REFERENCE_HZ)
    return {
        "density_uvrms": band_rms(noise.freq_hz, noise.density) * 1e6,
        "fixed_gain_uvrms": band_rms(noise.freq_hz, fixed) * 1e6,
    }


def check_noise(noise: NoiseData, printed_uvrms: float, where: str) -> dict[str, float]:
    """Fail unless the density, divided as the bench divides, gives its printed figure."""
    figures = noise_figures(noise)
    if abs(figures["fixed_gain_uvrms"] / printed_uvrms - 1.0) > NOISE_MATCH:
        raise WaveformError(
            f"{where}: output noise over the 1 kHz gain integrates to "
            f"{figures['fixed_gain_uvrms']:.4g} uVrms, the bench printed "
            f"noise_uvrms = {printed_uvrms:.5g}"
        )
    return figures


# START-UP
@dataclass(frozen=True)
class StartupData:
    time_s: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    vref: np.ndarray


def read_startup(path: Path) -> StartupData:
    columns = waveform.read_wrdata(path, required=(OUTP, OUTN, VREF))
    time = columns[waveform.TIME]
    waveform.check_window(time, RELEASE_S / 2, SETTLE_READ_S, "start-up run")
    return StartupData(time, columns[OUTP], columns[OUTN], columns[VREF])


# RENDERING
def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return pyplot


def _figure(pyplot, rows: int = 1, size=FIGURE_SIZE_IN, **options):
    return pyplot.subplots(rows, 1, figsize=size, dpi=DPI, squeeze=False, **options)


def _save(pyplot, figure, path: Path, caption: str, colours: int = 0) -> Path:
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", ha="left")
    figure.tight_layout(rect=(0, (0.06 + 0.1 * len(lines)) / figure.get_figheight(), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    if colours:
        # The kit's stipples make a full-colour layout picture about 300 kB.
        from PIL import Image

        with Image.open(path) as image:
            reduced = image.convert("RGB").quantize(colors=colours)
        reduced.save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise WaveformError(f"{path}: {size} bytes, over the {MAX_PNG_BYTES} allowed")
    return path


def _corner_list(runs: Sequence[Run]) -> str:
    return ", ".join(run.label for run in runs)


def plot_gain_phase(runs: Sequence[Run], data: Sequence[AcData], path: Path) -> Path:
    pyplot = _pyplot()
    figure, axes = _figure(pyplot, 2, sharex=True)
    magnitude, phase = axes[0][0], axes[1][0]
    for run, ac in zip(runs, data):
        magnitude.semilogx(ac.freq_hz, ac.gain_db, label=run.label)
        phase.semilogx(ac.freq_hz, ac.phase_deg, label=run.label)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("Differential gain and phase")
    magnitude.legend(loc="lower center")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    caption = f"ac testbench at {_corner_list(runs)}. {provenance_line(runs)}"
    return _save(pyplot, figure, path, caption)


def plot_noise(runs: Sequence[Run], data: Sequence[NoiseData], path: Path) -> Path:
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    axis = axes[0][0]
    for run, noise in zip(runs, data):
        figures = noise_figures(noise)
        axis.loglog(
            noise.freq_hz, noise.density * 1e9,
            label=f"{run.label}, {figures['fixed_gain_uvrms']:.2f} uVrms",
        )
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density, electrode noiseless")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right")
    caption = (
        f"noise testbench at {_corner_list(runs)}, each point referred by the differential "
        f"gain at its frequency. The legend gives the output noise over the 1 kHz gain, "
        f"{BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz. {provenance_line(runs)}"
    )
    return _save(pyplot, figure, path, caption)


def plot_settle(run: Run, data: StartupData, path: Path) -> Path:
    pyplot = _pyplot()
    figure, axes = _figure(pyplot, 2)
    levels, errors = axes[0][0], axes[1][0]
    time_ms = data.time_s * 1e3
    levels.plot(time_ms, data.outp, label="outp")
    levels.plot(time_ms, data.outn, label="outn")
    levels.plot(time_ms, data.vref, "k--", linewidth=0.8, label="vref")
    levels.set_ylabel("V")
    levels.set_title(f"Start-up from 0 V and settle release at {RELEASE_S * 1e6:g} us")
    levels.legend(loc="lower right")

    # The errors are mV against a swing of 0.5 V, so they get their own panel from half the hold on.
    late = data.time_s >= RELEASE_S / 2
    errors.plot(time_ms[late], (data.outp - data.vref)[late] * 1e3, label="outp - vref")
    errors.plot(time_ms[late], (data.outn - data.vref)[late] * 1e3, "--", label="outn - vref")
    errors.plot(time_ms[late], (data.outp - data.outn)[late] * 1e3, label="outp - outn")
    errors.set_ylabel("mV")
    errors.set_xlabel("time (ms)")
    errors.legend(loc="best")
    for axis in (levels, errors):
        axis.set_xlim(0, time_ms[-1])
        axis.axvline(RELEASE_S * 1e3, color="grey", linewidth=0.8, linestyle=":")
        axis.axvline(SETTLE_READ_S * 1e3, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, alpha=0.3)
    caption = (
        f"startup testbench at {run.label}, release and the {SETTLE_READ_S * 1e3:g} ms "
        f"reading marked. {provenance_line([run])}"
    )
    return _save(pyplot, figure, path, caption)


def plot_sweep(points: Sequence[Point], path: Path, source: str) -> Path:
    pyplot = _pyplot()
    figure, axes = _figure(pyplot, 2, sharex=True)
    thd_axis, cm_axis = axes[0][0], axes[1][0]
    curves: dict[tuple[str, float], list[Point]] = {}
    for point in points:
        curves.setdefault((point.corner, point.freq_hz), []).append(point)
    order = sorted(curves, key=lambda key: (_corner_rank(key[0]), key[1]))

    # A failed point goes on the bottom edge of both panels in its curve's
    # colour, raised a little for each earlier failure at the same amplitude.
    failures: dict[float, int] = {}
    thd_values = [p.thd_pct for p in points if not not p.ok]
    for index, (corner, freq) in enumerate(order):
        members = curves[(corner, freq)]
        members.sort(key=lambda p: p.amplitude_mvpp)
        colour = f"C{index % 10}"
        good = [p for p in members if not not p.ok]
        label = f"{corner}, {_hz(freq)}"
        if good:
            amplitude = [p.amplitude_mvpp for p in good]
            thd_axis.plot(amplitude, [p.thd_pct for p in good], "o-", color=colour,
                          markersize=3, label=label)
            cm_axis.plot(amplitude, [p.cm_mvpp for p in good], "o-", color=colour, markersize=3)
        else:
            thd_axis.plot([], [], "o-", color=colour, label=label)
        for point in members:
            if not point.ok:
                height = 0.05 * failures.get(point.amplitude_mvpp, 0)
                failures[point.amplitude_mvpp] = failures.get(point.amplitude_mvpp, 0) + 1
                for axis in (thd_axis, cm_axis):
                    axis.plot(point.amplitude_mvpp, height, "x", color=colour, markersize=7,
                              clip_on=False, transform=axis.get_xaxis_transform())

    thd_axis.set_yscale("log")
    if not thd_values:
        thd_axis.set_ylim(0.01, 10.0)
    thd_axis.axhline(THD_LIMIT_PCT, color="red", linewidth=0.8, linestyle="--", label="1 % limit")
    if failures:
        thd_axis.plot([], [], "kx", label=f"failed run ({sum(failures.values())})")
    thd_axis.set_ylabel("THD (%)")
    thd_axis.set_title("THD and output common-mode excursion against output amplitude")
    thd_axis.legend(loc="upper left", ncol=2)
    cm_axis.axhline(CM_LIMIT_MVPP, color="red", linewidth=0.8, linestyle="--")
    cm_axis.set_ylabel("common mode (mVpp)")
    cm_axis.set_xlabel("differential output amplitude (mVpp)")
    for axis in (thd_axis, cm_axis):
        axis.grid(True, which="both", alpha=0.3)
    corners = ", ".join(sorted({p.corner for p in points}, key=_corner_rank))
    caption = f"Sweep from {source} at {corners}, {len(points)} points, failed runs marked x on the axis."
    return _save(pyplot, figure, path, caption)


def _corner_rank(corner: str) -> tuple[int, str]:
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def _hz(freq: float) -> str:
    return f"{freq / 1e3:g} kHz" if freq >= 1e3 else f"{freq:g} Hz"


# LAYOUT
def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WaveformError("PDK_ROOT is not set: the kit's layer colours are needed")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    return path


def plot_layout(gds: Path, path: Path, title: str) -> Path:
    import klayout.lay as lay

    gds = waveform.existing_file(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as exc:
        raise WaveformError(f"{gds}: cannot read: {exc}") from None
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    cell = view.cellview(index).cell
    if cell is None or cell.bbox().empty():
        raise WaveformError(f"{gds}: no top cell or an empty one")
    box = cell.dbbox()

    # Render at twice the axes' size, so that the shrink smooths the stipples.
    width_px = 1100
    height_px = max(1, int(round(width_px * box.height() / box.width())))
    raw = path.with_suffix(".raw.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(raw), width_px, height_px, 0, 1, 0, box, False)

    pyplot = _pyplot()
    image = pyplot.imread(str(raw))
    raw.unlink()
    # A wide block gets a shorter figure rather than white bands.
    width_in = FIGURE_SIZE_IN[0]
    height_in = min(FIGURE_SIZE_IN[1], 1.4 + (width_in - 0.8) * box.height() / box.width())
    figure, axes = _figure(pyplot, size=(width_in, height_in))
    axis = axes[0][0]
    axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top),
                interpolation="antialiased")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{title}, {box.width():.1f} x {box.height():.1f} um")
    caption = f"Cell {cell.name} of {gds.name} as drawn, in the kit's layer colours, text hidden."
    return _save(pyplot, figure, path, caption, colours=64)


# COMMANDS
def make_sweep(table: Path, out: Path, source: str) -> Path:
    return plot_sweep(read_sweep(table), Path(out) / "thd_sweep.png", source)


@dataclass(frozen=True)
class RunData:
    ac_runs: list[Run]
    ac: list[AcData]
    noise_runs: list[Run]
    noise: list[NoiseData]
    startup_run: Run
    startup: StartupData


def load_runs(spec_folders: Sequence[Path], settle_corner: str,
              corners: Sequence[str] = CORNERS) -> RunData:
    ac_runs = [open_run(spec_folders, "ac", corner) for corner in corners]
    noise_runs = [open_run(spec_folders, "noise", corner) for corner in corners]
    noise = [read_noise(run.folder / NOISE_FILE) for run in noise_runs]
    for run, data in zip(noise_runs, noise):
        printed = logged_figures(run.folder / "run.log", ["noise_uvrms"])["noise_uvrms"]
        figures = check_noise(data, printed, str(run.folder))
        print(
            f"noise {run.corner}: printed {printed:.5g} uVrms, output noise over the 1 kHz "
            f"gain {figures['fixed_gain_uvrms']:.5g} uVrms, density {figures['density_uvrms']:.5g} uVrms",
            file=sys.stderr,
        )
    startup_run = open_run(spec_folders, "startup", settle_corner)
    return RunData(
        ac_runs=ac_runs,
        ac=[read_ac(run.folder / AC_FILE) for run in ac_runs],
        noise_runs=noise_runs,
        noise=noise,
        startup_run=startup_run,
        startup=read_startup(startup_run.folder / STARTUP_FILE),
    )


def plot_runs(data: RunData, out: Path) -> list[Path]:
    out = Path(out)
    return [
        plot_gain_phase(data.ac_runs, data.ac, out / "gain_phase.png"),
        plot_noise(data.noise_runs, data.noise, out / "noise_density.png"),
        plot_settle(data.startup_run, data.startup, out / "settle.png"),
    ]


def make_layouts(gds_files: Sequence[Path], out: Path) -> list[Path]:
    made = []
    for gds in map(Path, gds_files):
        name = gds.stem
        title = f"{BLOCK_NAMES.get(name, name)} layout"
        made.append(plot_layout(gds, Path(out) / f"layout_{name}.png", title))
    return made


SOURCE = "the amplifier's model"


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.plots",
        description="Datasheet plots from saved testbench data, a THD sweep table and the layouts.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    every = commands.add_parser("all", help="every plot")
    every.add_argument("--runs", type=Path, nargs="+", required=True, metavar="SPEC",
                       help="spec folders holding BENCH/CORNER run folders")
    every.add_argument("--thd", type=Path, required=True, help="THD sweep table (CSV)")
    every.add_argument("--gds", type=Path, nargs="+", required=True, help="layouts to draw")
    every.add_argument("--settle-corner", default="tt", help="corner of the settle plot")
    every.add_argument("--source", default=SOURCE, help="what the sweep was run on")
    every.add_argument("--out", type=Path, required=True, help="output folder")

    sweep = commands.add_parser("thd", help="the THD sweep plot alone")
    sweep.add_argument("table", type=Path, help="THD sweep table (CSV)")
    sweep.add_argument("--source", default=SOURCE, help="what the sweep was run on")
    sweep.add_argument("--out", type=Path, required=True, help="output folder")

    args = parser.parse_args(argv)
    if args.command == "thd":
        made = [make_sweep(args.table, args.out, args.source)]
    else:
        # Read and check everything before the first plot is written.
        points = read_sweep(args.thd)
        for gds in args.gds:
            waveform.existing_file(gds)
        data = load_runs(args.runs, args.settle_corner)
        made = plot_runs(data, args.out)
        made.append(plot_sweep(points, args.out / "thd_sweep.png", args.source))
        made += make_layouts(args.gds, args.out)
    for path in made:
        print(f"wrote {path} ({path.stat().st_size // 1000} kB)")


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.plots", main))
