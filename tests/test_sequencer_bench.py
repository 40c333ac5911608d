# ============================================================================
# test_sequencer_bench.py  Figures of the sequencer bench script
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "benches", "sequencer.py")
CASES = os.path.join(ROOT, "tests", "cases", "sequencer")
FAULT = os.path.join(ROOT, "tests", "faults", "integration_49_cycles.patch")
BENCH = "benches/sequencer_tb.sv"
RESET_BENCH = "benches/sequencer_reset_tb.sv"


def run_script(root, folder, model=None):
    command = [sys.executable, SCRIPT, "--root", str(root), str(folder)]
    if model is not None:
        command += ["--model", model]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return values


# ----------------------------------------------------------------------------
# Stand-in benches
# ----------------------------------------------------------------------------
# The real sequencer sources are linked in, and each bench is a case file
# that prints a chosen closing line.
def fake_root(tmp_path, bench, reset_bench):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    os.symlink(os.path.join(ROOT, "rtl"), root / "rtl")
    shutil.copy(os.path.join(CASES, bench), root / BENCH)
    shutil.copy(os.path.join(CASES, reset_bench), root / RESET_BENCH)
    return root


def run_fake(tmp_path, bench, reset_bench):
    root = fake_root(tmp_path, bench, reset_bench)
    return run_script(root, tmp_path / "run", os.path.join(CASES, "no_model.sv"))


@pytest.mark.parametrize("bench, reset_bench, failures, unknown", [
    ("passing_tb.sv", "reset_clean_tb.sv", 0, 0),
    ("failing_tb.sv", "reset_clean_tb.sv", 3, 0),
    ("passing_tb.sv", "reset_unknown_tb.sv", 0, 7),
    ("failing_tb.sv", "reset_unknown_tb.sv", 3, 7),
])
def test_known_counts(tmp_path, bench, reset_bench, failures, unknown):
    result = run_fake(tmp_path, bench, reset_bench)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": failures, "unknown_outputs": unknown}


@pytest.mark.parametrize("bench, reset_bench, message", [
    ("garbled_tb.sv", "reset_clean_tb.sv", "garbled closing line"),
    ("passing_tb.sv", "reset_garbled_tb.sv", "garbled closing line"),
    ("missing_tb.sv", "reset_clean_tb.sv", "expected one closing line, found 0"),
    ("doubled_tb.sv", "reset_clean_tb.sv", "expected one closing line, found 2"),
    ("nothing_tb.sv", "reset_clean_tb.sv", "nothing checked"),
    ("crash_tb.sv", "reset_clean_tb.sv", "vvp exited with"),
    ("warning_tb.sv", "reset_clean_tb.sv", "iverilog warned"),
    ("broken_tb.sv", "reset_clean_tb.sv", "iverilog failed"),
])
def test_broken_bench_prints_no_figure(tmp_path, bench, reset_bench, message):
    result = run_fake(tmp_path, bench, reset_bench)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert message in result.stderr


def test_missing_model_prints_no_figure(tmp_path):
    root = fake_root(tmp_path, "passing_tb.sv", "reset_clean_tb.sv")
    result = run_script(root, tmp_path / "run", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "missing file" in result.stderr


def test_no_folder_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


# ----------------------------------------------------------------------------
# Real benches on the sequencer and the model
# ----------------------------------------------------------------------------
def project_copy(tmp_path):
    root = tmp_path / "root"
    for folder in ("rtl", "model"):
        shutil.copytree(os.path.join(ROOT, folder), root / folder)
    (root / "benches").mkdir()
    for bench in (BENCH, RESET_BENCH):
        shutil.copy(os.path.join(ROOT, bench), root / bench)
    return root


def test_design_passes(tmp_path):
    result = run_script(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


def test_integration_fault_is_counted(tmp_path):
    root = project_copy(tmp_path)
    with open(FAULT) as patch_file:
        patched = subprocess.run(["patch", "-p1"], cwd=root, stdin=patch_file,
                                 capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result = run_script(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["failures"] > 0
    assert values["unknown_outputs"] == 0


def test_register_without_reset_is_counted(tmp_path):
    root = project_copy(tmp_path)
    source = root / "rtl" / "sequencer.sv"
    text = source.read_text()
    line = "power_down       <= 1'b1;"
    assert text.count(line) == 1, f"'{line}' not found once in {source}"
    source.write_text(text.replace(line, ""))

    result = run_script(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0
