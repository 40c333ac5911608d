#!/usr/bin/env python3
# ============================================================================
# tables.py  Crossing case output as reStructuredText tables
# ============================================================================
"""Reads the printed output of every crossing case and writes the tables of
doc/crossings.rst. Anything it cannot read stops it with a non-zero exit, and
the output file is then left as it was."""

import argparse
import os
import re
import sys
import tempfile
import tomllib


class TableError(Exception):
    """A case file or run record that cannot give the tables."""


NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES  = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<changes>(?: \w+=\S+)*): (?P<figures>.+)")
FIGURE   = re.compile(rf"(?P<name>[A-Za-z_]\w*)=(?P<value>{NUMBER})")
ROW      = re.compile(r"row (?P<name>\w+), (?P<status>not measured|met|missed|measured)"
                      r"(?: on the schematic)?: (?P<rest>.*)")
VERDICT  = re.compile(rf"{NUMBER}(?: \S+)? \([^)]*\) at (?P<corner>\w+)(?: \w+=\S+)*(?:; .+)?")
NETLISTS = re.compile(r"Not a sign-off\. (?:Schematic of (?P<plain>\w+(?:, \w+)*)"
                      r"|Configured netlists|Extracted netlists); runs in \S+")
TIMES    = re.compile(r"(\d+)m(\d+(?:\.\d*)?)s (\d+)m(\d+(?:\.\d*)?)s")
MARKER   = ".. Figures of every case"


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
def read_case(path):
    name = os.path.basename(path)
    parts = name.split(".")
    if len(parts) != 3 or parts[2] != "txt":
        raise TableError(f"{path}: a case file is named BENCH.CORNER.txt")
    bench, corner = parts[0], parts[1]
    if not os.path.isfile(path):
        raise TableError(f"{path}: case file is missing")

    case = {"bench": bench, "corner": corner, "points": {}, "rows": {}, "plain": None}
    with open(path) as handle:
        lines = handle.read().splitlines()

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = line.strip()
        if not line:
            continue

        if match := ROW.fullmatch(line):
            if match["status"] == "not measured":
                raise TableError(f"{where}: row {match['name']} was not measured: {match['rest']}")
            verdict = VERDICT.fullmatch(match["rest"])
            if not verdict:
                raise TableError(f"{where}: cannot read the verdict of row {match['name']}")
            if verdict["corner"] != corner:
                raise TableError(f"{where}: row {match['name']} judged at {verdict['corner']}, not {corner}")
            case["rows"][match["name"]] = match["status"]
            continue

        if match := NETLISTS.fullmatch(line):
            case["plain"] = match["plain"].split(", ") if match["plain"] else []
            continue

        if match := FIGURES.fullmatch(line):
            if (match["bench"], match["corner"]) != (bench, corner):
                raise TableError(f"{where}: figures of {match['bench']} at {match['corner']} in the case {bench}.{corner}")
            figures = {}
            for word in match["figures"].split(", "):
                figure = FIGURE.fullmatch(word)
                if not figure:
                    raise TableError(f"{where}: cannot read the figure '{word}'")
                figures[figure["name"]] = figure["value"]
            changes = match["changes"].strip()
            if changes in case["points"]:
                raise TableError(f"{where}: {bench} printed twice at '{changes or corner}'")
            case["points"][changes] = figures
            continue

        raise TableError(f"{where}: cannot parse '{line}'")

    if not case["points"]:
        raise TableError(f"{path}: no figures were printed")
    if case["plain"] is None:
        raise TableError(f"{path}: the closing line naming the netlists is missing")
    return case


def read_run(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: run record is missing")
    run, times = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle.read().splitlines(), 1):
            line = line.strip()
            if match := TIMES.fullmatch(line):
                times.append(match)
            elif match := re.fullmatch(r"(commit|started|wall)\s+(.+)", line):
                run[match[1]] = match[2]
            elif line:
                raise TableError(f"{path}:{number}: cannot parse '{line}'")

    if missing := {"commit", "started", "wall"} - run.keys():
        raise TableError(f"{path}: no {', '.join(sorted(missing))}")
    if len(times) != 2:
        raise TableError(f"{path}: the two lines of times are missing")

    # The second line of times holds the shell's children, which ran every case.
    children = times[1]
    run["cpu"] = (int(children[1]) * 60 + float(children[2])
                  + int(children[3]) * 60 + float(children[4]))
    return run


# ----------------------------------------------------------------------------
# Limits and corners
# ----------------------------------------------------------------------------
def load_toml(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: file is missing")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def crossing_rows(limits, benches):
    rows = []
    for spec in limits.get("spec", []):
        bench, _, figure = spec["figure"].rpartition(".")
        if bench in benches:
            rows.append(dict(spec, bench=bench, quantity=figure))
    return rows


def margin(row, value):
    bounds = [value - row["min"]] if "min" in row else []
    bounds += [row["max"] - value] if "max" in row else []
    return min(bounds, default=0.0)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def corner_widths(count, first=28):
    return [first] + [max(12, (100 - first) // count)] * count


def build(cases, limits, corner_order, run):
    benches = list(dict.fromkeys(case["bench"] for case in cases))
    corners = [name for name in corner_order if any(case["corner"] == name for case in cases)]
    if stray := {case["corner"] for case in cases} - set(corners):
        raise TableError(f"corner {', '.join(sorted(stray))} is not a crossing corner")
    by_key = {}
    for case in cases:
        key = (case["bench"], case["corner"])
        if key in by_key:
            raise TableError(f"case {key[0]}.{key[1]} is given twice")
        by_key[key] = case

    # Same points and figures across the corners of a bench
    figure_names, plain_blocks = {}, {}
    for bench in benches:
        runs = [by_key[bench, corner] for corner in corners if (bench, corner) in by_key]
        points = list(runs[0]["points"])
        for case in runs:
            if set(case["points"]) != set(points):
                raise TableError(f"{bench}: the points at {case['corner']} differ from those at {runs[0]['corner']}")
        for point in points:
            names = list(dict.fromkeys(name for case in runs for name in case["points"][point]))
            for case in runs:
                if lacking := [name for name in names if name not in case["points"][point]]:
                    raise TableError(f"{bench}.{case['corner']}: figure {', '.join(lacking)} is missing")
            figure_names[bench, point] = names
        plain = {tuple(case["plain"]) for case in runs}
        if len(plain) != 1:
            raise TableError(f"{bench}: the schematic blocks differ between corners")
        plain_blocks[bench] = ", ".join(plain.pop()) or "none"

    locked = {corner["name"] for corner in limits.get("corner", [])}
    rows = crossing_rows(limits, benches)
    known = {row["name"] for row in rows}
    for case in cases:
        if stray := set(case["rows"]) - known:
            raise TableError(f"{case['bench']}.{case['corner']}: row {', '.join(sorted(stray))} is not in the limits")

    # Results
    results, notes, missed = [], [], []
    for row in rows:
        only = row.get("corners")
        judged = not only or set(only) == locked
        cells, verdicts = [], {}
        for corner in corners:
            case = by_key.get((row["bench"], corner))
            if case is None:
                cells.append("not run")
                continue
            values = []
            for figures in case["points"].values():
                if row["quantity"] not in figures:
                    raise TableError(f"{row['bench']}.{corner}: figure {row['quantity']} of row {row['name']} is missing")
                values.append(figures[row["quantity"]])
            worst = min(values, key=lambda text: margin(row, float(text)))
            cells.append(worst)

            # Rows with samples are left out of a run with none, so signoff prints no verdict.
            if row.get("samples"):
                verdicts[corner] = "met" if margin(row, float(worst)) >= 0 else "missed"
            elif row["name"] in case["rows"]:
                verdicts[corner] = case["rows"][row["name"]]
            else:
                raise TableError(f"{row['bench']}.{corner}: the verdict of row {row['name']} is missing")

        name = row["name"]
        lost = [corner for corner, verdict in verdicts.items() if verdict == "missed"]
        if not judged:
            status = f"not judged ({', '.join(only)} only)"
            notes.append(f"The row {name} is held at {', '.join(only)} only, so its verdict at a "
                         f"crossing corner is not counted.")
        elif lost:
            status = f"missed at {', '.join(lost)}"
            missed += [(name, corner) for corner in lost]
        elif set(verdicts.values()) == {"measured"}:
            status = "measured"
        else:
            status = "met"
        if row.get("samples"):
            name = f"{name}, nominal"
            notes.append(f"The row {row['name']} is judged at sign-off on the {row.get('statistic', 'worst')} "
                         f"of {row['samples']} mismatch samples. The crossings run no sample, so its "
                         f"nominal figure is compared here with the row's limits.")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        results.append([f"{name}{unit}", limit_text(row), *cells, status])

    # Text
    out = [
        ".. " + "=" * 75,
        ".. crossings_figures.rst  Generated by crossings/tables.py in make crossings",
        ".. " + "=" * 75,
        ".. Remade from build/crossings/BENCH.CORNER.txt by make crossings. Edits here are lost.",
        "",
        f"These tables come from the run of ``make crossings`` on commit {run['commit']}, started "
        f"{run['started']}. Its {len(cases)} cases took {run['wall']} of wall time and "
        f"{run['cpu']:.0f} s of CPU time.",
        "",
        "The closing line of each case names the blocks that were simulated from their "
        "schematics, as below. A block of the bench that is not named was simulated from its "
        "extracted layout.",
        "",
    ]
    netlists = [[f"``{bench}``", plain_blocks[bench]] for bench in benches]
    out += list_table(["Bench", "Schematic blocks"], netlists, [30, 70])

    out += ["The worst figure of each row that a crossing bench feeds is given below. Unless a "
            "note below the table says otherwise, the status is the verdict that ``signoff sim`` "
            "printed for the row at each corner where its bench ran.", ""]
    out += list_table(["Row", "Limit", *corners, "Status"], results,
                      [22, 14, *[max(10, 50 // len(corners))] * len(corners), 14])
    out += [" ".join(notes), ""] if notes else []
    if missed:
        out += ["The rows missed at a crossing are: "
                + ", ".join(f"{name} at {corner}" for name, corner in missed) + ".", ""]
    else:
        out += ["Every row that is judged here is met at every crossing corner where its bench ran.", ""]

    # Figures
    out += [MARKER, ""]
    for bench in benches:
        ran = [corner for corner in corners if (bench, corner) in by_key]
        alone = f", run at {', '.join(ran)} only," if len(ran) < len(corners) else ""
        for point in by_key[bench, ran[0]]["points"]:
            at = f" at ``{point}``" if point else ""
            out += [f"The ``{bench}`` bench{alone} printed the figures below{at}.", ""]
            body = [[name, *[by_key[bench, corner]["points"][point][name] for corner in ran]]
                    for name in figure_names[bench, point]]
            out += list_table(["Figure", *ran], body, corner_widths(len(ran)))

    return "\n".join(out).rstrip() + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tables.", suffix=".rst")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing case output as reStructuredText tables")
    parser.add_argument("cases", nargs="+", help="build/crossings/BENCH.CORNER.txt files")
    parser.add_argument("--run", default="build/crossings/run.txt")
    parser.add_argument("--limits", default="signoff/frontend.limits.toml")
    parser.add_argument("--corners", default="crossings/crossings.toml")
    parser.add_argument("--out", default="doc/crossings_figures.rst")
    args = parser.parse_args(argv)

    try:
        cases = [read_case(path) for path in args.cases]
        limits = load_toml(args.limits)
        corners = [corner["name"] for corner in load_toml(args.corners).get("corner", [])]
        text = build(cases, limits, corners, read_run(args.run))
        write_atomic(args.out, text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    print(f"tables.py: wrote {args.out} from {len(cases)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
