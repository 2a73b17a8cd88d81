import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "slow_cold", "fast_hot")


def command(module, args, cwd, environment=None):
    """Run ``python -m kagbioamp.MODULE`` from cwd, with this checkout's package first."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    env.update(environment or {})
    return subprocess.run(
        [sys.executable, "-m", f"kagbioamp.{module}", *map(str, args)],
        cwd=cwd, env=env, capture_output=True, text=True, timeout=120,
    )


def place(source, target):
    """Copy a case file to target, or make target a folder where the case is a folder."""
    target.parent.mkdir(parents=True, exist_ok=True)
    if source.is_dir():
        target.mkdir()
    else:
        shutil.copyfile(source, target)
    return target


def assert_one_line_error(done, module, message):
    assert done.returncode != 0, done.stdout
    assert "Traceback" not in done.stderr, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"kagbioamp.{module}: error: "), lines[0]
    assert message in lines[0], lines[0]
    assert done.stdout == ""


# HOW EACH COMMAND TAKES ITS INPUT
# Each returns the arguments and environment that hand the input to the command.

def thd(source, work):
    return ["--file", source, "--freq", "1000", "--periods", "4", "--quiet", "1e-3", "1.5e-3"], {}


def spike(source, work):
    return ["--file", source, "--start", "1e-3"], {}


def noise(source, work):
    return ["--file", source], {}


def artifact(source, work):
    return ["--file", source, "--levels", "20", "100", "--min-window-tau", "3.2",
            "--min-window-blanked", "1.1e-3"], {}


def runcheck(source, work):
    return ["--log", source], {}


def model(source, work):
    folder = work / "run"
    folder.mkdir()
    return ["--osdi", work / "absent.osdi"], {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(source),
        "SIGNOFF_NETLIST": str(CASES / "fingers_parallel.spice"),
    }


def thdsweep(source, work):
    """Model and thd runs of every corner, with the case as the tt thd run's post.log."""
    for corner in CORNERS:
        folder = work / "models" / "spec" / "model" / corner
        place(CASES / "model_card.sp", folder / "kagbioamp_card.sp")
        place(CASES / "model_header.spice", folder / "header.spice")
        place(CASES / "model_parameters.json", folder / "model_parameters.json")
        folder = work / "thd" / "spec" / "thd" / corner
        place(CASES / "run_clean.log", folder / "run.log")
        place(source if corner == "tt" else CASES / "thd_post.log", folder / "post.log")
    return ["--model-runs", work / "models", "--thd-runs", work / "thd", "--work", work / "sweep",
            "--osdi", CASES / "model_card.sp", "--table", work / "sweep.csv",
            "--spot-table", work / "spot.csv", "--jobs", "1"], {}


def cards(source, work):
    """Model runs of every corner, with the case as the tt card."""
    for corner in CORNERS:
        folder = work / "runs" / "spec" / "model" / corner
        place(source if corner == "tt" else CASES / "model_card.sp", folder / "kagbioamp_card.sp")
        place(CASES / "model_header.spice", folder / "header.spice")
    return ["--runs", work / "runs", "--out", work / "cards"], {}


def plots(source, work):
    return ["thd", source, "--out", work / "plots"], {}


def fingers(source, work):
    return [source, work / "merged.spice"], {}


def rules(source, work):
    return [source], {}


TEXT_COMMANDS = [thd, spike, noise, artifact, runcheck, model, thdsweep, cards, plots, fingers]
RUN_FILE_COMMANDS = [thd, spike, noise, artifact, runcheck]


def run_case(setup, source, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    args, environment = setup(source, work)
    return command(setup.__name__, args, tmp_path, environment)


# NOT UTF-8

@pytest.mark.parametrize("setup", TEXT_COMMANDS)
def test_input_not_utf8_fails(setup, tmp_path):
    done = run_case(setup, CASES / "not_utf8.txt", tmp_path)
    assert_one_line_error(done, setup.__name__, "is not UTF-8 text")


# A FOLDER FOR A FILE

@pytest.mark.parametrize("setup", TEXT_COMMANDS + [rules])
def test_folder_for_a_file_fails(setup, tmp_path):
    folder = tmp_path / "folder.dat"
    folder.mkdir()
    done = run_case(setup, folder, tmp_path)
    assert_one_line_error(done, setup.__name__, "is a folder")


# SIGNOFF_DIR

@pytest.mark.parametrize("setup", RUN_FILE_COMMANDS)
@pytest.mark.parametrize("kind, message", [("missing", "does not exist"), ("file", "is not a folder")])
def test_bad_signoff_dir_fails(setup, kind, message, tmp_path):
    name = "good.dat"
    (tmp_path / name).write_bytes((CASES / name).read_bytes())
    target = tmp_path / "signoff"
    if kind == "file":
        target.write_text("")
    args, _ = setup(name, tmp_path)
    done = command(setup.__name__, args, tmp_path, {"SIGNOFF_DIR": str(target)})
    assert_one_line_error(done, setup.__name__, f"SIGNOFF_DIR is {target}, which {message}")


@pytest.mark.parametrize("kind, message", [("missing", "does not exist"), ("file", "is not a folder")])
def test_model_bad_signoff_dir_fails(kind, message, tmp_path):
    target = tmp_path / "signoff"
    if kind == "file":
        target.write_text("")
    args, environment = model(CASES / "model_header.spice", tmp_path)
    environment["SIGNOFF_DIR"] = str(target)
    done = command("model", args, tmp_path, environment)
    assert_one_line_error(done, "model", f"SIGNOFF_DIR is {target}, which {message}")


@pytest.mark.parametrize("setup", RUN_FILE_COMMANDS)
def test_help_says_where_relative_names_go(setup, tmp_path):
    done = command(setup.__name__, ["--help"], tmp_path)
    assert done.returncode == 0, done.stderr
    text = " ".join(done.stdout.split())
    assert "$SIGNOFF_DIR" in text and "where SIGNOFF_DIR is unset, from the current directory" in text


@pytest.mark.parametrize("module, args, case, name", [
    ("runcheck", [], "run_clean.log", "run.log"),
    ("noise", ["--file", "summary.txt"], "noise_summary.txt", "summary.txt"),
])
def test_relative_name_without_signoff_dir(module, args, case, name, tmp_path):
    shutil.copyfile(CASES / case, tmp_path / name)
    done = command(module, args, tmp_path)
    assert done.returncode == 0, done.stderr


# EMPTY RESULTS

@pytest.mark.parametrize("setup, message", [
    (thd, "file is empty"),
    (spike, "file is empty"),
    (noise, "file is empty"),
    (artifact, "file is empty"),
    (runcheck, "truncated or failed run"),
    (model, "file is empty"),
    (thdsweep, "file is empty"),
    (cards, "file is empty"),
    (plots, "file is empty"),
    (fingers, "file is empty"),
    (rules, "cannot read"),
])
def test_empty_file_fails(setup, message, tmp_path):
    done = run_case(setup, CASES / "empty.dat", tmp_path)
    assert_one_line_error(done, setup.__name__, message)


@pytest.mark.parametrize("setup, case, message", [
    (thd, "header_only.dat", "0 data rows"),
    (spike, "record_header_only.dat", "0 data rows"),
    (artifact, "record_header_only.dat", "0 data rows"),
    (noise, "noise_input_only.txt", "no onoise_total line"),
    (runcheck, "run_truncated.log", "truncated or failed run"),
    (thdsweep, "post_no_figures.log", "no value for thd_pct, cm_mvpp"),
    (cards, "card_without_model.sp", "0 statements"),
    (plots, "thd_sweep_no_rows.csv", "no data rows"),
    (fingers, "fingers_no_devices.spice", "no sg13_lv MOSFET found"),
])
def test_file_without_data_rows_fails(setup, case, message, tmp_path):
    done = run_case(setup, CASES / case, tmp_path)
    assert_one_line_error(done, setup.__name__, message)


def test_layout_without_shapes_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    done = command("rules", [path], tmp_path)
    assert_one_line_error(done, "rules", "no shapes on Activ, GatPoly, Metal1")


@pytest.mark.parametrize("setup, case, message", [
    (thd, "flat_record.dat", "no signal in the analysis window"),
    (spike, "flat_record.dat", "no spikes to record"),
    (artifact, "flat_record.dat", "never asserted"),
    (noise, "noise_total_only.txt", "no device contributions"),
])
def test_measurement_of_nothing_fails(setup, case, message, tmp_path):
    done = run_case(setup, CASES / case, tmp_path)
    assert_one_line_error(done, setup.__name__, message)


def test_zero_noise_is_a_figure(tmp_path):
    done = command("noise", ["--file", CASES / "noise_zero.txt"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "onoise_total_uvrms = 0\n"


# INSTALLED PACKAGE

def test_package_runs_from_any_directory(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    done = subprocess.run(
        [sys.executable, "-c", "import kagbioamp.model, scipy; print(kagbioamp.__file__)"],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60,
    )
    assert done.returncode == 0, f"{sys.executable} cannot import kagbioamp (make setup): {done.stderr}"
    found = Path(done.stdout.strip()).resolve()
    assert found == ROOT / "kagbioamp" / "__init__.py", f"{sys.executable} imports {found}, not this checkout's"


def test_sweep_with_every_point_failed_fails(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    args, _ = thdsweep(CASES / "thd_post.log", work)
    place(CASES / "model_spiceinit", work / "models" / "spice" / ".spiceinit")
    for corner in CORNERS:
        shutil.copyfile(CASES / "model_header_plain.spice", work / "models" / "spec" / "model" / corner / "header.spice")
    # An empty compiled model stops every ngspice run at its first line.
    args[args.index("--osdi") + 1] = CASES / "empty.dat"
    done = command("thdsweep", args, tmp_path)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith("kagbioamp.thdsweep: error: all 207 points of the sweep failed")
    assert "tt 100 Hz: all 23 points failed" in done.stdout
    assert not (work / "sweep.csv").exists()
