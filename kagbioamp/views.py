"""Netlist the xschem views and compare each with the hand-written SPICE in netgen."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cells before the blocks that hold them, so a report reads bottom-up.
VIEWS = (
    "fbnet_tgate", "fbnet_cell", "fbnet_pseudo", "cmfb_cell", "cmfb_pseudo",
    "fbnet", "ota", "cmfb", "bias", "kagbioamp", "electrode", "frontend",
)
SOURCES = (
    "circuits/fbnet.sp", "circuits/ota.sp", "circuits/cmfb.sp", "circuits/bias.sp",
    "circuits/kagbioamp.sp", "benches/frontend.sp",
)

KIT = "ihp-sg13g2"
TIME_LIMIT = 120

# Operating point guesses, the parameters that only they use and the blocks
# that choose them are not circuit.
SKIPPED = (".nodeset", ".ic")
GUESS_PARAMETER = ".param"
CONDITIONS = (".if", ".elseif", ".else", ".endif")
CIRCUIT = (".subckt", ".ends", ".end")


class ViewError(Exception):
    pass


# SPICE DECKS

def statements(text: str, origin: str) -> list[str]:
    """Join continuation lines and drop comments and blank lines."""
    out: list[str] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise ViewError(f"{origin}: line {number}: continuation before any statement")
            out[-1] += " " + stripped[1:].strip()
            continue
        out.append(stripped)
    return out


def read_deck(path: Path, depth: int = 0) -> list[str]:
    """Statements of a deck with its includes resolved and everything but circuit dropped."""
    if depth > 8:
        raise ViewError(f"{path}: includes nested too deep")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ViewError(f"{path}: file not found") from None
    out: list[str] = []
    condition: list[str] = []
    parameters: list[str] = []
    for line in statements(text, str(path)):
        word = line.split()[0].lower()
        if word in CONDITIONS:
            if word == ".if":
                condition.append(line)
            elif not condition:
                raise ViewError(f"{path}: {word} outside an .if block")
            elif word == ".endif":
                condition.pop()
            continue
        if word in (".include", ".inc"):
            if condition:
                raise ViewError(f"{path}: .include inside an .if block: {line}")
            name = line.split(None, 1)[1].strip().strip("'\"")
            out += read_deck(path.parent / name, depth + 1)
            continue
        if word in SKIPPED:
            continue
        if word == GUESS_PARAMETER and not condition:
            parameters.append(line)
            continue
        if condition:
            # Dropping a conditional device would hide it from the comparison.
            raise ViewError(f"{path}: circuit statement inside an .if block: {line}")
        if word.startswith(".") and word not in CIRCUIT:
            raise ViewError(f"{path}: statement not understood: {line}")
        out.append(line)
    if condition:
        raise ViewError(f"{path}: .if without .endif")
    for line in parameters:
        for name in re.findall(r"(\w+)\s*=", line.split(None, 1)[1] if " " in line else ""):
            if any(re.search(rf"\b{name}\b", kept) for kept in out):
                raise ViewError(f"{path}: statement not understood, a parameter that the circuit uses: {line}")
    return out


def subcircuits(lines: list[str], origin: str) -> dict[str, dict]:
    """Each subcircuit's ports, parameters and statements, by lower-case name."""
    found: dict[str, dict] = {}
    current = None
    for line in lines:
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ViewError(f"{origin}: .subckt {words[1]} inside .subckt {current['name']}")
            if len(words) < 2:
                raise ViewError(f"{origin}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word:
                    break
                ports.append(word)
            params = words[2 + len(ports):]
            if not all("=" in word for word in params):
                raise ViewError(f"{origin}: port after a parameter in {line}")
            current = {"name": words[1].lower(), "ports": ports, "params": params, "body": [line]}
        elif word == ".ends":
            if current is None:
                raise ViewError(f"{origin}: .ends without .subckt")
            current["body"].append(".ends")
            name = current["name"]
            if name in found and found[name]["body"] != current["body"]:
                raise ViewError(f"{origin}: two different subcircuits named {name}")
            found[name] = current
            current = None
        elif word == ".end":
            continue
        elif current is None:
            raise ViewError(f"{origin}: statement outside any subcircuit: {line}")
        else:
            current["body"].append(line)
    if current is not None:
        raise ViewError(f"{origin}: .subckt {current['name']} without .ends")
    return found


PLACEHOLDERS = {"r": "resistor", "c": "capacitor", "i": "isource"}


def for_netgen(line: str) -> str:
    """A statement as netgen should compare it.

    netgen evaluates an expression such as {noisy} with the parameter's
    default, so an instance that leaves the parameter at its default would
    match one that passes it on. Each expression becomes a plain word instead.
    netgen drops the value of a current source and every parameter of a
    resistor or capacitor but its value, so such an element becomes a cell
    whose parameters are all compared.
    """
    line = re.sub(r"\{([^{}]*)\}", lambda match: "expr_" + re.sub(r"\W", "_", match[1]), line)
    words = [word for word in line.split() if word.lower() != "m=1"]
    kind = words[0][0].lower()
    if kind not in PLACEHOLDERS:
        return " ".join(words)
    if len(words) < 4 or "=" in words[3] or not all("=" in word for word in words[4:]):
        raise ViewError(f"element not written as name, two nodes, a value and parameters: {line}")
    if kind == "i" or len(words) > 4:
        return " ".join([f"x{words[0]}", words[1], words[2], PLACEHOLDERS[kind], f"value={words[3]}"] + words[4:])
    return " ".join(words)


def write_deck(cells: dict[str, dict], path: Path) -> None:
    lines = []
    for cell in cells.values():
        lines += [for_netgen(line) for line in cell["body"]] + [""]
    path.write_text("\n".join(lines))


def reference(root: Path) -> dict[str, dict]:
    cells: dict[str, dict] = {}
    for source in SOURCES:
        path = root / source
        for name, cell in subcircuits(read_deck(path), str(path)).items():
            if name in cells and cells[name]["body"] != cell["body"]:
                raise ViewError(f"{path}: subcircuit {name} differs from an earlier copy")
            cells[name] = cell
    return cells


# TOOLS

WRAPPER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {%s.sym} 0 0 0 0 {name=x1}
"""
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(in|out|inout)\b", re.MULTILINE)
PORTS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def wrapper(symbol: Path) -> str:
    """A schematic holding the symbol with a port on each pin, so no pin is left undriven."""
    try:
        text = symbol.read_text()
    except FileNotFoundError:
        raise ViewError(f"{symbol} not found") from None
    pins = PIN.findall(text)
    if not pins:
        raise ViewError(f"{symbol} has no pins")
    lines = [WRAPPER % symbol.stem]
    for number, (left, top, right, bottom, name, direction) in enumerate(pins, 1):
        x = (float(left) + float(right)) / 2
        y = (float(top) + float(bottom)) / 2
        lines.append(f"C {{{PORTS[direction]}.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}\n")
    return "".join(lines)


def netlist(view: Path, out: Path, home: Path) -> Path:
    """Netlist one schematic with xschem in batch mode, through its symbol.

    xschem writes a cell's parameters (the electrode's noisy=0) only where the
    cell is instantiated, so each schematic is netlisted below a wrapper that
    holds nothing but its symbol.
    """
    top = out / f"{view.stem}_top.sch"
    top.write_text(wrapper(view.with_suffix(".sym")))
    env = dict(os.environ, HOME=str(home), PDK=KIT)
    command = [
        "xschem", "-q", "-x", "-n", "-r", "--rcfile", str(view.parent / "xschemrc"),
        "--tcl", "set top_is_subckt 1", "-o", str(out), str(top),
    ]
    target = out / f"{view.stem}_top.spice"
    target.unlink(missing_ok=True)
    try:
        run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise ViewError("xschem not found") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"xschem ran over {TIME_LIMIT} s") from None
    (out / (view.stem + ".xschem.log")).write_text(run.stdout + run.stderr)
    errors = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise ViewError(f"xschem: {errors[0] if errors else f'exit status {run.returncode}'}")
    if not target.is_file() or not target.stat().st_size:
        raise ViewError("xschem wrote no netlist")
    return target


def compare(cell: str, schematic: Path, hand: Path, setup: Path, report: Path) -> None:
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{schematic} {cell}", f"{hand} {cell}", str(setup), str(report)]
    try:
        run = subprocess.run(command, cwd=report.parent, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise ViewError("netgen not found") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"netgen ran over {TIME_LIMIT} s") from None
    report.with_suffix(".log").write_text(run.stdout + run.stderr)
    errors = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise ViewError(f"netgen: {errors[0] if errors else f'exit status {run.returncode}'}")
    if not report.is_file():
        raise ViewError("netgen wrote no report")
    judge(report.read_text())


BLACK_BOX = re.compile(r"cell (\S+) is a placeholder|Circuit \d+ cell (\S+) and Circuit \d+ cell \S+ are black boxes")
PRIMITIVES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"} | set(PLACEHOLDERS.values())


def judge(text: str) -> None:
    """Raise ViewError unless netgen's report ends in a unique match without property errors."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        match = BLACK_BOX.search(line)
        if match and (match[1] or match[2]).lower() not in PRIMITIVES:
            raise ViewError(f"netgen: {line}")
    finals = [i for i, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        raise ViewError("netgen report has no final result")
    cell = ""
    for i, line in enumerate(lines):
        if line.startswith("Circuit 1: ") and "|Circuit 2: " in line:
            cell = line.split()[2] + ": "
        if "do not match" in line or "failed pin matching" in line:
            raise ViewError(f"netgen: {cell}{line}")
        if line.endswith("property errors."):
            detail = " ".join(lines[i + 1:i + 3])
            raise ViewError(f"netgen: {cell}property mismatch: {detail}")
    tail = lines[finals[-1]:]
    result = tail[0].removeprefix("Final result:").strip() or (tail[1] if len(tail) > 1 else "")
    if result != "Circuits match uniquely.":
        raise ViewError(f"netgen: {result or 'empty final result'}")
    if any("Property errors were found" in line for line in tail):
        raise ViewError("netgen: property errors were found")


# CHECK

def check_ports(drawn: dict[str, dict], hand: dict[str, dict]) -> None:
    """netgen pairs pins by name, so the port order is checked here."""
    for name, cell in drawn.items():
        if len(cell["body"]) < 3:
            # xschem writes an empty subcircuit for a symbol whose schematic it cannot find.
            raise ViewError(f"subcircuit {name} is empty")
        if name not in hand:
            raise ViewError(f"subcircuit {name} has no hand-written counterpart")
        if cell["ports"] != hand[name]["ports"]:
            raise ViewError(
                f"{name} ports {' '.join(cell['ports'])} against {' '.join(hand[name]['ports'])}"
            )
        if sorted(cell["params"]) != sorted(hand[name]["params"]):
            raise ViewError(
                f"{name} parameters {' '.join(cell['params'])} against {' '.join(hand[name]['params'])}"
            )


def below(name: str, cells: dict[str, dict]) -> set[str]:
    """The cell and every subcircuit it holds, at any depth."""
    found = {name}
    for line in cells[name]["body"][1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if line[0] in "xX" and words[-1].lower() in cells and words[-1].lower() not in found:
            found |= below(words[-1].lower(), cells)
    return found


def check_view(name: str, views: Path, out: Path, hand: Path, cells: dict[str, dict]) -> None:
    view = views / f"{name}.sch"
    if not view.is_file():
        raise ViewError(f"{view} not found, so no netlist")
    if name not in cells:
        raise ViewError(f"no hand-written subcircuit {name}")
    raw = netlist(view, out / "xschem", out / "home")
    drawn = subcircuits(read_deck(raw), str(raw))
    if drawn.pop(f"{name}_top", None) is None or name not in drawn:
        raise ViewError(f"{raw} holds no subcircuit {name} below the wrapper")
    check_ports(drawn, cells)
    # netgen takes a cell that one side leaves undefined for a black box and matches it.
    missing = below(name, cells) - set(drawn)
    if missing:
        raise ViewError(f"no schematic netlisted for {' '.join(sorted(missing))}")
    prepared = out / "schematic" / f"{name}.spice"
    write_deck(drawn, prepared)
    compare(name, prepared, hand, views / "netgen_setup.tcl", out / "reports" / f"{name}.txt")


FOLDERS = ("xschem", "home", "schematic", "reports")


def run(views: Path, out: Path, names: tuple[str, ...] = VIEWS, root: Path = ROOT) -> dict[str, str]:
    """Check each view; the result maps a view to an empty string or the reason it failed."""
    for folder in FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
        (out / folder).mkdir(parents=True)
    hand = out / "hand.spice"
    results: dict[str, str] = {}
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        return {name: f"{KIT} not found under PDK_ROOT" for name in names}
    try:
        cells = reference(root)
        write_deck(cells, hand)
    except ViewError as error:
        return {name: f"hand-written SPICE: {error}" for name in names}
    for name in names:
        try:
            check_view(name, views, out, hand, cells)
            results[name] = ""
        except ViewError as error:
            results[name] = str(error)
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kagbioamp.views", description=__doc__)
    parser.add_argument("--views", type=Path, default=ROOT / "xschem", help="folder of the schematics and xschemrc")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "views", help="folder for netlists and reports")
    parser.add_argument("names", nargs="*", help="views to check, every one by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in VIEWS]
    if unknown:
        parser.error(f"unknown view: {' '.join(unknown)}")
    names = tuple(args.names) or VIEWS
    results = run(args.views.resolve(), args.out.resolve(), names)
    for name, reason in results.items():
        print(f"{name}: {reason or 'match'}")
    failed = sum(1 for reason in results.values() if reason)
    print(f"{len(results) - failed} of {len(results)} views match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
