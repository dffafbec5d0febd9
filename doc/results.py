"""Writes the results table of README.md from the last signoff run."""

import argparse
import csv
import json
import os
import tomllib

BEGIN = "<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->"
END = "<!-- end of results -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def worst(values, row):
    if "max" in row and "min" not in row:
        return max(values, key=lambda value: value[0])
    if "min" in row and "max" not in row:
        return min(values, key=lambda value: value[0])
    return values[0]


def read_values(path):
    measured = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in csv.DictReader(handle):
                measured.setdefault(line["row"], []).append(
                    (float(line["value"]), line["where"], line["netlist"]))
    return measured


MODEL = "model, its block parameters from schematic decks at the corner"
SOURCES = {
    "loop.lock_error_ps": "schematic: settling run with a phase-domain oscillator and divider fitted to the whole "
                          "PLL's frequency and local gain at the corner, feedback through div16's last stage and "
                          "the rest of the loop on transistors; ten cycles of the whole PLL on transistors",
    "loop.step_agreement_pct": "model against ten cycles of the whole PLL on transistors (schematic)",
    "model.cold_start_us": MODEL + ", with the RTL in Icarus",
    "model.relock_us": MODEL + ", with the RTL in Icarus",
    "model.bandwidth_min_mhz": MODEL,
    "model.bandwidth_max_mhz": MODEL,
    "model.peaking_db": MODEL,
    "logic.failures": "RTL in Icarus with the loop model on band tables written for the bench",
    "logic.reset_unknowns": "RTL in Icarus",
}


def printed_values(spec_folder, figure, corners=None):
    """Per-corner figures a bench printed, for rows that signoff left out of values.csv."""
    bench, name = figure.split(".", 1)
    found = []
    folder = os.path.join(spec_folder, bench)
    if not os.path.isdir(folder):
        return found
    for corner in sorted(os.listdir(folder)):
        if corners and corner not in corners:
            continue
        log = os.path.join(folder, corner, "command.log")
        if not os.path.exists(log):
            continue
        with open(log) as handle:
            for line in handle:
                parts = line.split("=")
                if len(parts) == 2 and parts[0].strip() == name:
                    found.append((float(parts[1]), corner, "schematic"))
    return found


def table(limits_path, report_path, values_path, run_name, later=()):
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(report_path) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    pending = {}
    with open("signoff/pending") as handle:
        for line in handle:
            key, _, text = line.strip().partition(" ")
            if key.startswith("overquadclock:spec:"):
                pending[key.split(":")[2]] = text.strip()
    measured = read_values(values_path)
    for row in rows:
        if row["name"] not in measured:
            printed = printed_values(os.path.dirname(values_path), row["figure"], row.get("corners"))
            if printed:
                measured[row["name"]] = printed
    runs = {name: run_name for name in measured}
    # a later run of one bench at one corner replaces that row's figure there
    for path, name in later:
        for row, values in read_values(path).items():
            corners = {value[1] for value in values}
            kept = [value for value in measured.get(row, []) if value[1] not in corners]
            measured[row] = kept + values
            runs[row] = name if not kept else f"{name} ({', '.join(sorted(corners))}); {run_name} (others)"

    lines = ["| row | limit | figure | status | source | run |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        item = items.get(name, {})
        status = item.get("status", "not run")
        if row.get("stretch"):
            status += " (stretch)"
        if name in measured:
            value, where, netlist = worst(measured[name], row)
            corners = ", ".join(sorted({entry[1] for entry in measured[name]}))
            figure = f"{value:g} {row.get('unit', '')} at {where} (of {corners})".replace("  ", " ")
            source = SOURCES.get(row["figure"], "transistors, " + netlist)
        else:
            figure = "not measured"
            source = "none"
        reason = pending.get(name)
        if reason:
            status = f"pending: {reason}"
        if name in runs and runs[name] != run_name:
            value = worst(measured[name], row)[0]
            inside = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            status = "met" if inside else "not met"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {status} | {source} | {runs.get(name, run_name)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff/overquadclock")
    parser.add_argument("--limits", default="signoff/overquadclock.limits.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="names the run that made the figures")
    parser.add_argument("--later", nargs=2, action="append", default=[], metavar=("VALUES_CSV", "RUN"),
                        help="values.csv of a later signoff sim run, and its name")
    arguments = parser.parse_args()

    text = table(arguments.limits, os.path.join(arguments.build, "report.json"),
                 os.path.join(arguments.build, "spec", "values.csv"), arguments.run, arguments.later)
    with open(arguments.readme) as handle:
        readme = handle.read()
    if BEGIN not in readme or END not in readme:
        raise SystemExit(f"{arguments.readme} has no results markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(arguments.readme, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")


if __name__ == "__main__":
    main()
