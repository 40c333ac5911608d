# ============================================================================
# test_sequencer.py  Icarus run of the sequencer synchronizer bench
# ============================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")
SOURCES = os.path.join(ROOT, "rtl", "sequencer.f")
BENCH = os.path.join(ROOT, "tests", "sequencer_sync_tb.sv")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def command_file(folder, sequencer):
    """Copy of rtl/sequencer.f with the sequencer source replaced, so a
    broken copy is built with the same kit models."""
    with open(SOURCES) as handle:
        lines = handle.read().splitlines()
    assert "rtl/sequencer.sv" in lines, f"rtl/sequencer.sv not listed in {SOURCES}"
    path = os.path.join(folder, "sequencer.f")
    with open(path, "w") as handle:
        for line in lines:
            handle.write((sequencer if line == "rtl/sequencer.sv" else line) + "\n")
    return path


def run_bench(folder, sequencer):
    """Compile and run the bench, returning the exit code, the passed and
    failed counts and the output. A missing or garbled closing line fails."""
    image = os.path.join(folder, "sequencer_sync_tb.vvp")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", image,
                               "-c", command_file(folder, sequencer), BENCH],
                              capture_output=True, text=True, cwd=ROOT)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr.strip() == "", f"iverilog warnings:\n{compiled.stderr}"

    result = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True)
    lines = [match for line in result.stdout.splitlines() if (match := CLOSING.match(line.strip()))]
    if len(lines) != 1:
        pytest.fail(f"expected one closing line, found {len(lines)}:\n{result.stdout}{result.stderr}")
    return result.returncode, int(lines[0].group(1)), int(lines[0].group(2)), result.stdout


def test_synchronizer_bench_passes(tmp_path):
    code, passed, failed, output = run_bench(str(tmp_path), SEQUENCER)
    assert failed == 0, output
    assert passed > 0, output
    assert code == 0, output


@pytest.mark.parametrize("original, broken", [
    ("assign run_synced = run_sync[1];", "assign run_synced = run_sync[0];"),
    ("assign reset_n = reset_sync[1];", "assign reset_n = rst_n;"),
    ("assign clock_hold   = reset_n && power_down && !run && run_sync == 2'b00;",
     "assign clock_hold   = 1'b0;"),
    ("assign clock_hold   = reset_n && power_down && !run && run_sync == 2'b00;",
     "assign clock_hold   = reset_n && power_down && !run;"),
    ("assign clock_hold   = reset_n && power_down && !run && run_sync == 2'b00;",
     "assign clock_hold   = power_down && !run && run_sync == 2'b00;"),
], ids=["run", "reset", "ungated", "hold_before_run_synchronized", "hold_before_reset_released"])
def test_synchronizer_bench_catches_a_broken_copy(tmp_path, original, broken):
    with open(SEQUENCER) as handle:
        source = handle.read()
    assert original in source, f"'{original}' not in {SEQUENCER}"
    mutant = tmp_path / "sequencer.sv"
    mutant.write_text(source.replace(original, broken))
    code, _, failed, output = run_bench(str(tmp_path), str(mutant))
    assert failed > 0, output
    assert code != 0, output
