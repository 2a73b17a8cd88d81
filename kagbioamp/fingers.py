"""Merge the parallel fingers of an extracted netlist into one device each."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path
from typing import Sequence

from . import waveform
from .waveform import WaveformError

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

# Summed over the fingers; drain and source areas follow each finger's orientation.
SUMMED = ("w", "ng")
SIDED = (("ad", "as"), ("pd", "ps"))


class NetlistError(WaveformError):
    pass


def number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def lines_of(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line: str):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"device with too few fields: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"parameter not written as key=value: {word!r} in {line!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line!r}")
    return name, drain, gate, source, bulk, model, params


def merge(devices: list) -> str:
    name, drain, gate, source, bulk, model, first = devices[0]
    total = {key: 0.0 for key in SUMMED + tuple(side for pair in SIDED for side in pair)}
    for _, this_drain, _, _, _, _, params in devices:
        total["w"] += number(params["w"])
        total["ng"] += number(params.get("ng", "1"))
        swapped = this_drain != drain
        for drain_key, source_key in SIDED:
            if drain_key in params or source_key in params:
                here = (params.get(source_key, "0"), params.get(drain_key, "0")) if swapped else (params.get(drain_key, "0"), params.get(source_key, "0"))
                total[drain_key] += number(here[0])
                total[source_key] += number(here[1])
    params = dict(first)
    params["w"] = f"{total['w']:.6g}"
    params["ng"] = f"{round(total['ng'])}"
    for drain_key, source_key in SIDED:
        if drain_key in first or source_key in first:
            params[drain_key] = f"{total[drain_key]:.6g}"
            params[source_key] = f"{total[source_key]:.6g}"
    order = ["ad", "pd", "as", "ps", "w", "l", "ng"]
    keys = [key for key in order if key in params] + [key for key in params if key not in order]
    return " ".join([name, drain, gate, source, bulk, model] + [f"{key}={params[key]}" for key in keys])


def merge_text(text: str) -> tuple[str, int, int]:
    out: list[str] = []
    groups: dict[tuple, list] = {}
    inside = False
    found = merged = 0

    def flush():
        for devices in groups.values():
            out.append(merge(devices))
        groups.clear()

    for line in lines_of(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        words = line.split()
        if inside and line[:1] in "xX" and len(words) > 5 and words[5].lower() in MOSFETS:
            device = parse_device(line)
            name, drain, gate, source, bulk, model, params = device
            rest = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ad", "as", "pd", "ps")))
            key = (model.lower(), gate, bulk, frozenset((drain, source)), rest)
            groups.setdefault(key, []).append(device)
            found += 1
            continue
        out.append(line)
    if inside:
        raise NetlistError("missing .ends")
    if not found:
        raise NetlistError("no sg13_lv MOSFET found")
    merged = sum(1 for line in out if line.split()[5:6] and line.split()[5].lower() in MOSFETS)
    return "\n".join(out) + "\n", found, merged


def merge_file(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m kagbioamp.fingers", description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="netlist with one device for each set of parallel fingers")
    args = parser.parse_args(argv)
    try:
        text, found, merged = merge_text(waveform.read_text(args.source))
    except NetlistError as error:
        raise NetlistError(f"{args.source}: {error}") from None
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by kagbioamp.fingers from {args.source}: parallel fingers merged\n" + text)
    print(f"{args.source}: {found} fingers into {merged} devices, written to {target}")


def main(argv: Sequence[str] | None = None) -> int:
    return waveform.run("kagbioamp.fingers", merge_file, argv)


if __name__ == "__main__":
    sys.exit(main())
