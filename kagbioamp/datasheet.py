"""Write the datasheet's table of characteristics from one signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from . import waveform
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
# An echo line, not the padded line that ngspice's meas prints before it
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
WHERE = re.compile(r"^(?P<corner>[a-z_]+)(?: sample (?P<sample>\d+))?(?: (?P<at>\S+=\S+))?$")


@dataclass(frozen=True)
class Entry:
    label: str
    row: str = ""           # a row of the configuration
    figure: str = ""        # or BENCH.NAME, printed by a testbench
    unit: str = ""
    scale: float = 1.0
    samples: bool = False   # the figure's mismatch run instead of its nominal runs
    magnitude: bool = False
    digits: int = 3


# TABLE
# Rows of the configuration take their limit, corners and samples from it.
# Figures without a row are printed by the testbenches of the same run.
SECTIONS = {
    "Signal path": [
        Entry("midband gain at 1 kHz", row="gain"),
        Entry("spike train recorded from power-up", row="record"),
        Entry("upper -3 dB frequency", row="bandwidth", digits=0),
        Entry("lower -3 dB frequency", figure="ac.flow_hz", unit="Hz", digits=2),
        Entry("lower -3 dB frequency at tt and 37 C", row="highpass_stretch", digits=2),
        Entry("input-referred noise, 1 Hz to 7.2 kHz, electrode noiseless", row="noise", digits=2),
        Entry("the same against the stretch limit", row="noise_stretch", digits=2),
        Entry("the same with the electrode's thermal noise", figure="noise.noise_with_electrode_uvrms",
              unit="uVrms", digits=2),
        Entry("THD at 800 mVpp differential output, 1 kHz", row="thd"),
        Entry("output common-mode excursion at that signal", row="cm_excursion", digits=2),
        Entry("the same over the mismatch run", row="cm_excursion_mismatch", digits=2),
        Entry("input impedance at the pins, differential, 50 Hz", figure="ac.zin_50hz_mohm", unit="MOhm",
              digits=2),
        Entry("input impedance at the pins, differential, 1 kHz", figure="ac.zin_mohm", unit="MOhm", digits=3),
        Entry("the same as a series capacitance, 1 kHz", figure="ac.cin_pf", unit="pF", digits=1),
    ],
    "Rejection": [
        Entry("CMRR at 1 kHz", row="cmrr", digits=1),
        Entry("CMRR at 50 Hz", row="cmrr_50hz", digits=1),
        Entry("PSRR at 1 kHz", row="psrr_1khz", digits=1),
        Entry("PSRR at 50 Hz", row="psrr_50hz", digits=1),
        Entry("output common mode per volt of vdd ripple, 1 kHz", figure="psrr.supply_cm_gain",
              unit="mV/V", scale=1e3, samples=True, digits=1),
        Entry("output common mode per volt of vdd ripple, 50 Hz", figure="psrr.supply_cm_gain_50hz",
              unit="mV/V", scale=1e3, samples=True, digits=1),
    ],
    "Operating point and supply": [
        Entry("supply current, ibias included", row="supply", digits=2),
        Entry("supply current at each corner", figure="startup.supply_ua", unit="uA", digits=2),
        Entry("output common mode against vref, settle low", row="cm_operating_point", digits=2),
        Entry("either output against vref, plain operating point, instance x_integrator",
              row="integrator_operating_point", digits=2),
        Entry("OTA input offset (xn - xp), magnitude, settle low", figure="operating.input_offset_mv",
              unit="mV", samples=True, magnitude=True, digits=3),
        Entry("differential output offset, magnitude, settle low", figure="operating.output_offset_mv",
              unit="mV", samples=True, magnitude=True, digits=2),
        Entry("input pair tail's margin over saturation", row="tail_margin", digits=1),
        Entry("lowest saturated output under vref - 230 mV", row="swing_low_margin", digits=1),
        Entry("highest saturated output over vref + 230 mV", row="swing_high_margin", digits=1),
    ],
    "Stability and release": [
        Entry("phase margin, differential loop", row="pm_differential", digits=1),
        Entry("phase margin, common-mode loop", row="pm_common_mode", digits=1),
        Entry("vref and sense gates open after settle falls", figure="startup.release_early_us",
              unit="us", digits=2),
        Entry("C2 gates open after settle falls", figure="startup.release_late_us", unit="us", digits=1),
        Entry("the same over the mismatch run", figure="startup.release_late_us", unit="us",
              samples=True, digits=1),
        Entry("output distance from vref 1 ms after release", row="settle", digits=2),
        Entry("the same over the mismatch run", row="settle_mismatch", digits=2),
    ],
    "Stimulation artifacts": [
        Entry("recovery after a 20 mV, 100 us pulse, settle low", row="artifact_recovery_20mv"),
        Entry("recovery after a 100 mV, 100 us pulse, settle low", row="artifact_recovery_100mv"),
        Entry("common mode's largest distance from vref after 20 mV", row="artifact_cm_20mv", digits=1),
        Entry("common mode's largest distance from vref after 100 mV", row="artifact_cm_100mv", digits=1),
        Entry("recovery from the release after a blanked 100 mV pulse", row="artifact_blanked", digits=0),
    ],
    "Pseudo-resistor cells": [
        Entry("largest cell current over its current 0.25 V from vref", row="cell_current", digits=2),
        Entry("largest change of a cell's gate bias", row="cell_bias", digits=1),
        Entry("least sense cell margin over saturation at vref -/+ 230 mV", row="sense_margin", digits=1),
    ],
    "Behavioural model": [
        Entry("model gain against the transistors'", row="model_gain", digits=4),
        Entry("midband gain of the model", row="model_midband_gain"),
        Entry("lower -3 dB frequency of the model", figure="model.model_flow_hz", unit="Hz", digits=2),
        Entry("input-referred noise of the model", figure="model.model_noise_uvrms", unit="uVrms", digits=2),
    ],
}


# CONFIGURATION
def load_rows(config: Path) -> dict[str, dict]:
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows: dict[str, dict] = {}
    corners: list[str] = []

    def read(path: Path) -> None:
        try:
            data = tomllib.loads(waveform.read_text(path))
        except tomllib.TOMLDecodeError as exc:
            raise WaveformError(f"{path}: cannot read: {exc}") from None
        include = data.get("include")
        if include:
            read(ROOT / include)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for row in data.get("spec", []):
            rows[row["name"]] = row

    read(config)
    for row in rows.values():
        row.setdefault("corners", corners)
    return rows


def limit_text(row: dict) -> str:
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise WaveformError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


# RUN
def read_values(run: Path) -> dict[str, list[tuple[str, float]]]:
    """Each row's values from the run's values.csv, one per place."""
    path = run / "spec" / "values.csv"
    text = waveform.read_text(path)
    values: dict[str, dict[str, float]] = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise WaveformError(f"{path}: no row, where and value columns")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise WaveformError(f"{path}: row {line['row']} at {line['where']}: "
                                f"value {line['value']!r} is not a number") from None
        # values.csv repeats a value rounded as printed; the first is the full one
        values.setdefault(line["row"], {}).setdefault(line["where"], value)
    if not values:
        raise WaveformError(f"{path}: no values")
    return {row: list(places.items()) for row, places in values.items()}


def read_statuses(run: Path, rows: dict[str, dict]) -> dict[str, str]:
    """Each row's status as signoff printed it in the run's table, found by its text and limit."""
    path = run / "spec" / "table.md"
    lines = waveform.read_text(path).splitlines()
    printed = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise WaveformError(f"{path}: cannot read the line {line!r}")
        printed[(cells[0], cells[1])] = cells[-1]
    statuses = {}
    for name, row in rows.items():
        bounds = [f"at least {row['min']:g}"] if row.get("min") is not None else []
        bounds += [f"at most {row['max']:g}"] if row.get("max") is not None else []
        key = (row["about"], ", ".join(bounds))
        if key not in printed:
            raise WaveformError(f"{path}: no line for row {name}")
        statuses[name] = printed[key]
    return statuses


def where_of(folder: str) -> str:
    """The place of a run folder as values.csv writes it (slow_cold_sample_3 is slow_cold sample 3)."""
    where = folder.replace("_sample_", " sample ")
    return re.sub(r"_(temp|vdd)_([0-9.]+)$", r" \1=\2", where)


def bench_figures(run: Path, bench: str, name: str) -> list[tuple[str, float]]:
    """One printed figure of a testbench, from every run folder it has in the run."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no runs of testbench {bench}")
    found = []
    for place in sorted(folder.iterdir()):
        for log in ("run.log", "post.log", "command.log"):
            path = place / log
            if not path.is_file():
                continue
            for line in waveform.read_text(path, allow_empty=True).splitlines():
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    try:
                        found.append((where_of(place.name), float(match.group(2))))
                    except ValueError:
                        raise WaveformError(f"{path}: {name} = {match.group(2)!r} is not a number") from None
                    break
            else:
                continue
            break
    if not found:
        raise WaveformError(f"{folder}: no line '{name} = number' in any run")
    return found


# TABLE ROWS
def place_of(where: str) -> tuple[str, str, str]:
    match = WHERE.match(where)
    if not match:
        raise WaveformError(f"place {where!r} is not a corner, a sample or a setting")
    return match.group("corner"), match.group("sample") or "", match.group("at") or ""


def number(value: float, digits: int) -> str:
    return f"{value:.{digits}f}"


def cells(entry: Entry, rows: dict[str, dict], values: dict, statuses: dict, run: Path) -> list[str]:
    if entry.row:
        if entry.row not in rows:
            raise WaveformError(f"row {entry.row} is not in the configuration")
        row = rows[entry.row]
        if entry.row not in values:
            raise WaveformError(f"row {entry.row} has no values in the run")
        found = values[entry.row]
        unit, limit, status = row.get("unit", ""), limit_text(row), statuses[entry.row]
    else:
        bench, name = entry.figure.split(".")
        # runs at a setting of their own (tt at 37 C) belong to their rows
        found = [(where, value) for where, value in bench_figures(run, bench, name) if "=" not in where]
        unit, limit, status = entry.unit, "none", ""

    places = [(place_of(where), value * entry.scale) for where, value in found]
    sampled = [item for item in places if item[0][1]]
    nominal = [item for item in places if not item[0][1]]
    chosen = sampled if (entry.samples or (entry.row and rows[entry.row].get("samples"))) else nominal
    if not chosen:
        raise WaveformError(f"{entry.row or entry.figure}: no {'sampled' if entry.samples else 'nominal'} values")
    shown = [abs(value) if entry.magnitude else value for _, value in chosen]
    corners = sorted({place[0] for place, _ in chosen}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
    settings = sorted({place[2] for place, _ in chosen if place[2]})
    corner_text = ", ".join(corners) + "".join(f" ({setting.replace('temp=', '')} C)" if setting.startswith("temp=")
                                               else f" ({setting})" for setting in settings)
    typical = [value for (place, value) in zip([p for p, _ in chosen], shown) if place[0] == "tt" and not place[1]]
    samples = f"{len({place[1] for place, _ in chosen})} a corner" if chosen is sampled else "nominal"

    worst = ""
    if entry.row:
        row = rows[entry.row]
        pick = min if row.get("min") is not None and row.get("max") is None else max
        if row.get("min") is not None and row.get("max") is not None:
            middle = (row["min"] + row["max"]) / 2
            index = max(range(len(shown)), key=lambda i: abs(shown[i] - middle))
        else:
            index = shown.index(pick(shown))
        place = chosen[index][0]
        worst = place[0] + (f" sample {place[1]}" if place[1] else "")
    return [entry.label, limit, number(min(shown), entry.digits),
            number(typical[0], entry.digits) if typical else "",
            number(max(shown), entry.digits), unit, corner_text, samples, worst, status]


HEADER = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Corners", "Samples", "Worst at", "Status"]


def table(run: Path, config: Path, source: str) -> str:
    rows = load_rows(config)
    values = read_values(run)
    statuses = read_statuses(run, rows)
    out = [".. The text up to the end marker is generated by make datasheet (python3 -m kagbioamp.datasheet).",
           "   Do not edit it.", "", f"The tables are from {source}.", ""]
    for section, entries in SECTIONS.items():
        out += [f".. list-table:: {section}", "   :header-rows: 1", ""]
        for index, line in enumerate([HEADER] + [cells(e, rows, values, statuses, run) for e in entries]):
            for position, cell in enumerate(line):
                out.append(("   * - " if position == 0 else "     - ") + cell if cell
                           else ("   * -" if position == 0 else "     -"))
        out.append("")
    return "\n".join(out)


BEGIN = ".. characteristics begin"
END = ".. characteristics end"


def replace_block(document: str, block: str, origin: str) -> str:
    """The document with the text between its two marker comments replaced by the block."""
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise WaveformError(f"{origin}: needs the lines '{BEGIN}' and '{END}' once each")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n\n" + block.rstrip("\n") + "\n\n" + END + tail


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.datasheet",
        description="Write the datasheet's table of characteristics from one signoff run.",
    )
    parser.add_argument("--run", default="build/signoff/kagbioamp", help="the run's folder")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kagbioamp.toml"))
    parser.add_argument("--source", required=True,
                        help="the run as the table names it, for example 'the signoff run of commit abc1234'")
    parser.add_argument("--document", default=str(ROOT / "doc" / "datasheet.rst"),
                        help="the datasheet, whose table between its marker comments is replaced")
    args = parser.parse_args(argv)
    document = Path(args.document)
    text = replace_block(waveform.read_text(document), table(Path(args.run), Path(args.config), args.source),
                         str(document))
    document.write_text(text, encoding="utf-8")


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.datasheet", main))
