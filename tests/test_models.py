import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL_LIST = ROOT / "signoff" / "cells.toml"
NO_TIMESCALE = ROOT / "tests" / "cases" / "model_no_timescale.v"


class ModelError(Exception):
    pass


# MODEL LIST

def model_files():
    setup = tomllib.loads(CELL_LIST.read_text())
    library = setup["library"]
    cells = [name for name in library["cells"] if not name.startswith("sf_row_")]

    # Frame cells go first, because Verilator stops on a model without a timescale only when
    # a model with one is read after it.
    frame = {entry["name"] for entry in setup.get("cell", []) if entry.get("bench") == "frame"}
    cells.sort(key=lambda name: name not in frame)
    return [ROOT / library["verilog"].format(cell=name) for name in cells]


# TOOL RUNS

def run_tool(name, arguments):
    program = shutil.which(name)
    if program is None:
        pytest.fail(f"missing tool: {name}")
    result = subprocess.run([program, *map(str, arguments)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode:
        raise ModelError(f"{name} exited with {result.returncode}:\n{output}")
    return output


def compile_models(files, folder):
    output = run_tool("iverilog", ["-g2012", "-Wall", "-o", Path(folder) / "models.vvp", *files])
    # iverilog warns about a missing timescale and still exits with 0.
    if "warning" in output.lower():
        raise ModelError(f"iverilog warned:\n{output}")


def lint_models(files):
    # Every model is a top module of its own.
    run_tool("verilator", ["--lint-only", "-Wall", "-Wno-MULTITOP", *files])


# LIBRARY MODELS

def test_frame_cells_are_read_first():
    files = model_files()
    assert [file.stem for file in files[:2]] == ["sf_tap", "sf_fill"]
    assert not any(file.stem.startswith("sf_row_") for file in files)
    assert all(file.is_file() for file in files)


def test_models_compile(tmp_path):
    compile_models(model_files(), tmp_path)


def test_models_lint_clean():
    lint_models(model_files())


# MODEL WITHOUT A TIMESCALE

def test_lint_refuses_a_model_without_timescale_read_first():
    with pytest.raises(ModelError, match="TIMESCALEMOD"):
        lint_models([NO_TIMESCALE, *model_files()])


def test_compile_refuses_a_model_without_timescale(tmp_path):
    with pytest.raises(ModelError, match="sf_blank"):
        compile_models([NO_TIMESCALE, *model_files()], tmp_path)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="missing tool: verilator"):
        lint_models(model_files())
