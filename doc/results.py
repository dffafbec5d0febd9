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


MODEL = "model, its block parameters from {netlist} decks at the corner"
SOURCES = {
    "loop.lock_error_ps": "{netlist}: settling run with a phase-domain oscillator and divider fitted to the whole "
                          "PLL's frequency and local gain at the corner, feedback through div16's last stage and "
                          "the rest of the loop on transistors; ten cycles of the whole PLL on transistors",
    "loop.step_agreement_pct": "model against ten cycles of the whole PLL on transistors ({netlist})",
    "model.cold_start_us": MODEL + ", with the RTL in Icarus",
    "model.relock_us": MODEL + ", with the RTL in Icarus",
    "model.bandwidth_min_mhz": MODEL,
    "model.bandwidth_max_mhz": MODEL,
    "model.peaking_db": MODEL,
    "logic.failures": "RTL in Icarus with the loop model on band tables written for the bench",
    "logic.reset_unknowns": "RTL in Icarus",
}


def netlists(config_path):
    """What each bench simulates: 'schematic', or the drawn blocks it holds named as extracted."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    library = config.get("library", {})
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
        return {bench["name"]: f"extracted {', '.join(sorted(drawn))}" for bench in config.get("bench", [])}
    words = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        held = sorted(drawn & set(cells))
        if not held:
            words[bench["name"]] = "schematic"
        elif set(cells) <= drawn:
            words[bench["name"]] = f"extracted {', '.join(held)}"
        else:
            words[bench["name"]] = f"extracted {', '.join(held)}, the other blocks schematic"
    return words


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


def table(limits_path, report_path, values_path, run_name, later=(), config_path=None):
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(report_path) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    pending = {}
    with open("signoff/pending") as handle:
        for line in handle:
            key, _, text = line.strip().partition(" ")
            if key.startswith(f"{report['name'].split('-')[0]}:spec:"):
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

    benches = netlists(config_path) if config_path else {}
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
            netlist = benches.get(row["figure"].split(".", 1)[0], netlist)
            source = SOURCES.get(row["figure"], "transistors, {netlist}").format(netlist=netlist)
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


def layout_lines(report_path, run_name):
    """The drawn block's own checks and figures, as rows of the same table."""
    with open(report_path) as handle:
        report = json.load(handle)
    cell = report["name"]
    figures = report.get("figures", {})
    lines = []
    for check, limit in (("drc", "zero errors in the kit's deck"), ("lvs", "match with the schematic")):
        found = report["checks"].get(check)
        if found is None:
            raise SystemExit(f"{report_path} has no {check} check")
        text = "; ".join(item.get("text", "") for item in found["items"])
        lines.append(f"| {cell} {check} | {limit} | {text} | {found['status']} | layout | {run_name} |")
    for figure, unit in (("area_um2", "um2"), ("wiring_fF", "fF")):
        value = figures.get(f"{cell}.{figure}")
        if value is None:
            raise SystemExit(f"{report_path} has no figure {cell}.{figure}")
        lines.append(f"| {cell} {figure.split('_')[0]} | none | {value:.0f} {unit} | recorded | extraction | {run_name} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff/overquadclock")
    parser.add_argument("--limits", default="signoff/overquadclock.limits.toml")
    parser.add_argument("--config", default="signoff/overquadclock.toml")
    parser.add_argument("--drawn", default="build/signoff/div2q", help="signoff folder of the drawn block's run")
    parser.add_argument("--drawn-config", default="signoff/div2q.toml")
    parser.add_argument("--drawn-limits", default="signoff/div2q.limits.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="names the run that made the figures")
    parser.add_argument("--later", nargs=2, action="append", default=[], metavar=("VALUES_CSV", "RUN"),
                        help="values.csv of a later signoff sim run, and its name")
    arguments = parser.parse_args()

    text = table(arguments.limits, os.path.join(arguments.build, "report.json"),
                 os.path.join(arguments.build, "spec", "values.csv"), arguments.run, arguments.later,
                 arguments.config)
    drawn = table(arguments.drawn_limits, os.path.join(arguments.drawn, "report.json"),
                  os.path.join(arguments.drawn, "spec", "values.csv"), arguments.run, (), arguments.drawn_config)
    text += "\n" + "\n".join(drawn.splitlines()[2:] + layout_lines(os.path.join(arguments.drawn, "report.json"),
                                                                    arguments.run))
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
