# ============================================================================
# test_flow.py  Flow reports and the routed clock input check
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
REPORT = os.path.join(ROOT, "flow", "report.py")
CHECK = os.path.join(ROOT, "flow", "check_clock.py")
ROUTE_LOG = os.path.join("logs", "sky130hd", "sequencer", "base", "5_2_route.log")


def cell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        pytest.fail(f"missing {path}")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, *arguments], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Flow folders
# ----------------------------------------------------------------------------
def flow_folder(root, slow="slow.rpt", fast="fast.rpt", route="route.log"):
    """A flow folder laid out as flow/run.sh leaves it; None leaves a file out."""
    os.makedirs(os.path.join(root, "sta"))
    os.makedirs(os.path.dirname(os.path.join(root, ROUTE_LOG)))
    for case, target in ((slow, os.path.join("sta", "slow.rpt")),
                         (fast, os.path.join("sta", "fast.rpt")),
                         (route, ROUTE_LOG)):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(root, target))
    return str(root)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = (field.strip() for field in line.split("="))
        result[name] = float(value)
    return result


# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------
def test_report_known_answer(tmp_path):
    result = run(REPORT, flow_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "route_violations": 2,
        "setup_slack_slow_ns": 796.258,
        "hold_slack_slow_ns": 0.371,
        "setup_slack_fast_ns": 799.313,
        "hold_slack_fast_ns": 0.175,
    }


def test_report_follows_the_corner_files(tmp_path):
    result = run(REPORT, flow_folder(tmp_path, slow="fast.rpt", fast="slow.rpt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_slow_ns"] == 799.313
    assert values["setup_slack_fast_ns"] == 796.258
    assert values["hold_slack_slow_ns"] == 0.175
    assert values["hold_slack_fast_ns"] == 0.371


@pytest.mark.parametrize("files", [
    {"slow": None},
    {"fast": None},
    {"route": None},
    {"slow": "slow_infinite.rpt"},
    {"slow": "slow_no_hold.rpt"},
    {"route": "route_no_count.log"},
    {"route": "route_garbled.log"},
], ids=["no_slow", "no_fast", "no_route", "infinite", "no_hold", "no_count", "garbled_count"])
def test_report_fails_without_a_figure(tmp_path, files):
    result = run(REPORT, flow_folder(tmp_path, **files))
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Clock input of the routed netlist
# ----------------------------------------------------------------------------
def test_clock_check_passes_the_routed_structure():
    result = run(CHECK, os.path.join(CASES, "sequencer.cdl"), cell_library())
    assert result.returncode == 0, result.stderr
    assert "clock_input_gate" in result.stdout and "clock_frame_gate" in result.stdout


@pytest.mark.parametrize("case", [
    "sequencer_buffered.cdl",
    "sequencer_swapped.cdl",
    "sequencer_no_clock_gate.cdl",
    "missing.cdl",
])
def test_clock_check_fails(case):
    result = run(CHECK, os.path.join(CASES, case), cell_library())
    assert result.returncode != 0
    assert result.stdout == ""
