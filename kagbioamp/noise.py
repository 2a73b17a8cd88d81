from __future__ import annotations

import argparse
import math
import re
import sys
from typing import Mapping, Sequence

from . import waveform
from .waveform import WaveformError

TOTAL = "onoise_total"
LINE = re.compile(r"(\S+)\s*=\s*(\S+)\Z")

# device sub-terms of the kit's PSP models and of resistors
MECHANISMS = {
    "flicker": "flicker",
    "1overf": "flicker",
    "idid": "thermal",
    "ididedge": "thermal",
    "thermal": "resistor",
    "igig": "gate",
    "igs": "gate",
    "igd": "gate",
    "ibd": "junction",
    "ibs": "junction",
    "rbulk": "parasitic",
    "rdrain": "parasitic",
    "rgate": "parasitic",
    "rjund": "parasitic",
    "rjuns": "parasitic",
    "rsource": "parasitic",
    "rwell": "parasitic",
}
MIN_SHARE_PCT = 1.0


def read_summary(path) -> dict[str, float]:
    path = waveform.resolve(path)
    text = waveform.read_text(path)
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is not ended: truncated file")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or not line.startswith(TOTAL):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise WaveformError(f"{path}: line {number}: cannot read {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{path}: line {number}: {match.group(2)!r} is no number") from None
        if not math.isfinite(value) or value < 0:
            raise WaveformError(f"{path}: line {number}: bad noise value {value}")
        values[match.group(1)] = value
    if TOTAL not in values:
        raise WaveformError(f"{path}: no {TOTAL} line")
    return values


def split_name(name: str) -> tuple[str, str | None]:
    """Device path and mechanism of one onoise_total_* entry."""
    body = name[len(TOTAL) + 1 :]
    mechanism = None
    head, _, tail = body.rpartition("_")
    if head and tail in MECHANISMS:
        body, mechanism = head, MECHANISMS[tail]
    parts = body.split(".")[1:]
    if parts and parts[-1].startswith("nsg13_"):
        parts = parts[:-1]
    parts = [part for part in parts if part not in ("xfe", "xamp")]
    return "_".join(parts), mechanism


def shares(values: Mapping[str, float]) -> tuple[dict[str, float], dict[str, float]]:
    total = values[TOTAL] ** 2
    devices: dict[str, float] = {}
    mechanisms: dict[str, float] = {}
    for name, value in values.items():
        if name == TOTAL:
            continue
        device, mechanism = split_name(name)
        if mechanism is None:
            devices[device] = devices.get(device, 0.0) + value**2
        else:
            mechanisms[mechanism] = mechanisms.get(mechanism, 0.0) + value**2
    if not devices:
        raise WaveformError("no device contributions in the noise summary")
    accounted = sum(devices.values())
    if abs(accounted - total) > 0.02 * total:
        raise WaveformError(
            f"device contributions add up to {math.sqrt(accounted):.4g} V, "
            f"not the total {math.sqrt(total):.4g} V"
        )
    device_pct = {name: 100 * power / total for name, power in devices.items()}
    mechanism_pct = {name: 100 * power / total for name, power in mechanisms.items()}
    return device_pct, mechanism_pct


def figures(values: Mapping[str, float]) -> dict[str, float]:
    """Shares in percent of the total, largest device first, then the total itself."""
    total = {"onoise_total_uvrms": values[TOTAL] * 1e6}
    if values[TOTAL] == 0:
        # Shares of no noise at all are not defined, so the total stands alone.
        if any(value > 0 for value in values.values()):
            raise WaveformError("device contributions add up to more than the total of 0 V")
        return total
    device_pct, mechanism_pct = shares(values)
    result = {}
    for name, pct in sorted(device_pct.items(), key=lambda item: (-item[1], item[0])):
        if pct >= MIN_SHARE_PCT:
            result[f"share_{name}_pct"] = pct
    for name in sorted(set(MECHANISMS.values())):
        result[f"mechanism_{name}_pct"] = mechanism_pct.get(name, 0.0)
    return result | total


def main(argv: Sequence[str] | None = None) -> None:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.noise",
        description="Total output noise and each device's and mechanism's share of it, "
        "from the onoise_total lines that ngspice prints after a noise run.",
    )
    parser.add_argument("--file", required=True, help=f"noise summary; {waveform.RELATIVE_NAMES}")
    args = parser.parse_args(argv)
    waveform.print_figures(figures(read_summary(args.file)))


if __name__ == "__main__":
    sys.exit(waveform.run("kagbioamp.noise", main))
