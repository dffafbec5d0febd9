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


def table(limits_path, report_path, values_path, run_name):
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(report_path) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    measured = {}
    if os.path.exists(values_path):
        with open(values_path) as handle:
            for line in csv.DictReader(handle):
                measured.setdefault(line["row"], []).append(
                    (float(line["value"]), line["where"], line["netlist"]))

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
            source = "transistors, " + netlist
        else:
            figure = "not measured"
            source = "none"
        reason = item.get("pending")
        if reason:
            status += f": pending, {reason}"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {status} | {source} | {run_name} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff/overquadclock")
    parser.add_argument("--limits", default="signoff/overquadclock.limits.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="names the run that made the figures")
    arguments = parser.parse_args()

    text = table(arguments.limits, os.path.join(arguments.build, "report.json"),
                 os.path.join(arguments.build, "spec", "values.csv"), arguments.run)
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
