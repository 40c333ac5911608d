#!/usr/bin/env python3
# ============================================================================
# sequencer.py  Icarus runs of the sequencer bench and reset test
# ============================================================================
"""A failed compile, an iverilog warning, a crashed run or a missing or
garbled closing line stops the script with a non-zero exit, so a broken
run never prints a figure."""

import argparse
import os
import re
import shutil
import subprocess
import sys


class BenchError(Exception):
    """A testbench that cannot give its figure."""


# ----------------------------------------------------------------------------
# Testbenches and their closing lines
# ----------------------------------------------------------------------------
SEQUENCER_SOURCES = "rtl/sequencer.f"
MODEL = "model/channel_model.sv"
REPORTED_LINES = 20

BENCHES = {
    "sequencer_tb": {
        "source":  "benches/sequencer_tb.sv",
        "model":   True,
        "closing": re.compile(r"^sequencer_tb: (\d+) checks, (\d+) failed$"),
        "report":  ("FAIL ",),
    },
    "sequencer_reset_tb": {
        "source":  "benches/sequencer_reset_tb.sv",
        "model":   False,
        "closing": re.compile(r"^sequencer_reset_tb: (\d+) output bits sampled, (\d+) unknown$"),
        "report":  ("UNKNOWN ",),
    },
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def write_log(path, *parts):
    with open(path, "w") as handle:
        for part in parts:
            handle.write(part)


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
def compile_bench(name, root, model, folder):
    """Compile from the project root, since rtl/sequencer.f lists its files
    relative to it. Any output of iverilog counts as a warning."""
    bench = BENCHES[name]
    sources = [os.path.join(root, SEQUENCER_SOURCES)]
    files = [os.path.join(root, bench["source"])]
    if bench["model"]:
        files.insert(0, model)
    for path in sources + files:
        if not os.path.isfile(path):
            raise BenchError(f"{name}: missing file {path}")

    image = os.path.join(folder, f"{name}.vvp")
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", image,
               "-c", SEQUENCER_SOURCES, *[os.path.abspath(path) for path in files]]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    write_log(os.path.join(folder, f"{name}.compile.log"),
              " ".join(command), "\n", result.stdout, result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: iverilog failed (exit {result.returncode}):\n{result.stderr}")
    if result.stdout.strip() or result.stderr.strip():
        raise BenchError(f"{name}: iverilog warned:\n{result.stdout}{result.stderr}")
    return image


def run_bench(name, image, root, folder):
    """Run the compiled bench and return the two counts of its closing line."""
    bench = BENCHES[name]
    result = subprocess.run([tool("vvp"), "-n", image], cwd=root, capture_output=True, text=True)
    write_log(os.path.join(folder, f"{name}.log"), result.stdout, result.stderr)

    reported = [line for line in result.stdout.splitlines() if line.startswith(bench["report"])]
    for line in reported[:REPORTED_LINES]:
        print(f"{name}: {line}", file=sys.stderr)

    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}:\n{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"{name}: vvp wrote to stderr:\n{result.stderr}")

    prefix = f"{name}:"
    closing = [line.strip() for line in result.stdout.splitlines() if line.startswith(prefix)]
    if len(closing) != 1:
        raise BenchError(f"{name}: expected one closing line, found {len(closing)}")
    match = bench["closing"].match(closing[0])
    if match is None:
        raise BenchError(f"{name}: garbled closing line '{closing[0]}'")

    total, counted = int(match.group(1)), int(match.group(2))
    if total == 0:
        raise BenchError(f"{name}: closing line reports nothing checked")
    if counted > total:
        raise BenchError(f"{name}: closing line counts more than it checked")
    return total, counted


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(root, model, folder):
    results = {}
    for name in BENCHES:
        image = compile_bench(name, root, model, folder)
        results[name] = run_bench(name, image, root, folder)
    return {
        "failures":        results["sequencer_tb"][1],
        "unknown_outputs": results["sequencer_reset_tb"][1],
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="sequencer.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--root", default=os.getcwd(), help="project root (default: here)")
    parser.add_argument("--model", help=f"channel model (default: ROOT/{MODEL})")
    options = parser.parse_args(arguments)

    if not options.folder:
        print("sequencer.py: no folder and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    root = os.path.abspath(options.root)
    model = os.path.abspath(options.model or os.path.join(root, MODEL))
    folder = os.path.abspath(options.folder)
    os.makedirs(folder, exist_ok=True)

    try:
        results = figures(root, model, folder)
    except BenchError as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
