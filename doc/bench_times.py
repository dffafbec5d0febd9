"""Writes doc/bench_times.rst from the run folders of a whole signoff run."""

import argparse
import os
import re
import tomllib

CPU_LINE = re.compile(r"CPU (?:seconds )?of the decks .*?total (\d+)")
TABLE_ROW = re.compile(r"   \* - (\w+)\n     - (\w+)\n     - ([^\n]+)\n     - ([^\n]+)\n")
BENCHES = ("vco", "loop", "model", "power", "logic")
BEGIN = ".. bench times: written by doc/bench_times.py from the run folders; do not edit by hand"
END = ".. end of bench times"
README_BEGIN = "<!-- bench times: written by doc/bench_times.py from the run folders; do not edit by hand -->"
README_END = "<!-- end of bench times -->"


def bench_time(folder):
    """Wall minutes from the first file of a bench's run folder to its command log, and the CPU
    minutes of the decks that the bench counted, or None where it prints no count."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise ValueError(f"{log} is missing, so the bench did not run")
    started = min(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
    wall = (os.path.getmtime(log) - started) / 60
    with open(log) as handle:
        counts = CPU_LINE.findall(handle.read())
    cpu = int(counts[-1]) / 60 if counts else None
    return wall, cpu


def run_wall(folder):
    """Wall minutes of one run of a deck bench, from the first file of its folder to its post log."""
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise ValueError(f"{log} is missing, so the run did not finish")
    started = min(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
    return (os.path.getmtime(log) - started) / 60


def deck_times(spec, bench):
    """Wall minutes of every run of a deck bench, one a corner, sample or temperature."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise ValueError(f"{folder} is missing, so the bench did not run")
    runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not runs:
        raise ValueError(f"{folder} holds no run")
    return [run_wall(os.path.join(folder, name)) for name in runs]


def finished_deck_times(spec, bench):
    """deck_times over the runs that wrote a post log, and the number of runs that did not."""
    folder = os.path.join(spec, bench)
    finished = [name for name in os.listdir(folder) if os.path.isfile(os.path.join(folder, name, "post.log"))]
    failed = sum(1 for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))) - len(finished)
    if not finished:
        raise ValueError(f"{folder} holds no finished run")
    return [run_wall(os.path.join(folder, name)) for name in sorted(finished)], failed


def benches(config):
    with open(config, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def run_folders(spec):
    found = []
    for bench in BENCHES:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            raise ValueError(f"{folder} is missing, so the bench did not run")
        for corner in sorted(os.listdir(folder), key=lambda name: ("tt", "slow", "fast").index(name)
                             if name in ("tt", "slow", "fast") else 3):
            if os.path.isdir(os.path.join(folder, corner)):
                found.append((bench, corner, os.path.join(folder, corner)))
    return found


def earlier(text):
    """Wall and CPU of each bench and corner in the table that the file held before."""
    return {(bench, corner): (wall.strip(), cpu.strip()) for bench, corner, wall, cpu in TABLE_ROW.findall(text)}


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return "\n".join(lines)


def times(spec):
    return [(bench, corner, *bench_time(folder)) for bench, corner, folder in run_folders(spec)]


def span(values, digits=1):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if f"{low:.{digits}f}" == f"{high:.{digits}f}" else f"{low:.{digits}f} to {high:.{digits}f}"


def deck_line(bench, walls, limit, failed=0):
    """The table line of a deck bench, whose runs print no CPU count: the span of its runs' walls."""
    runs = f"{len(walls)} runs" + (f" and {failed} failed" if failed else "")
    return f"| {bench} | {runs} | {span(walls)} a run | not counted | {limit} |"


def readme_table(measured, config, decks=()):
    """One line a bench: its corners' wall and CPU minutes as spans, and its limit in minutes,
    then one a deck bench (name, walls, limit)."""
    settings = benches(config)
    lines = ["| bench | corners | wall, minutes | CPU of its decks, minutes | limit, minutes |",
             "|---|---|---|---|---|"]
    for bench in BENCHES:
        rows = [row for row in measured if row[0] == bench]
        corners = "once" if "no_corners" in settings[bench] else ", ".join(row[1] for row in rows)
        cpu = [row[3] for row in rows if row[3] is not None]
        lines.append(f"| {bench} | {corners} | {span([row[2] for row in rows])} | "
                     f"{span(cpu) if cpu else 'not counted'} | {settings[bench].get('minutes', 'none')} |")
    lines += [deck_line(*deck) for deck in decks]
    return "\n".join(lines)


def section(measured, config, run, before_run, before, decks=()):
    settings = benches(config)
    rows = [("bench", "corner", "wall", "CPU", "minutes", f"{before_run} wall", f"{before_run} CPU")]
    for bench, corner, wall, cpu in measured:
        once = "no_corners" in settings[bench]
        old = before.get((bench, "once" if once else corner), ("", ""))
        rows.append((bench, "once" if once else corner, f"{wall:.1f}", "not counted" if cpu is None else f"{cpu:.1f}",
                     settings[bench].get("minutes", "none"), *old))
    for bench, walls, limit, failed in decks:
        runs = f"{len(walls)} runs" + (f" and {failed} failed" if failed else "")
        rows.append((bench, runs, f"{span(walls)} a run", "not counted", limit,
                     *before.get((bench, "runs"), ("", ""))))
    return "\n".join([BEGIN, "", f"Wall and CPU minutes of each bench in {run}.", "", table(rows), "", END])


def rewrite(path, begin, end, write):
    """Replaces the part of path from begin to end, markers included, with write(the old part)."""
    with open(path) as handle:
        text = handle.read()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{path} has no bench times markers")
    head, rest = text.split(begin)
    old, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + write(old) + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="the run's spec folder (build/signoff/overquadclock/spec)")
    parser.add_argument("--run", required=True, help="which run, for the text")
    parser.add_argument("--before", required=True, help="the earlier run's name, for the last two columns")
    parser.add_argument("--config", default="signoff/overquadclock.toml")
    parser.add_argument("--output", default="doc/bench_times.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--drawn-spec", default=None, help="the drawn block's spec folder (build/signoff/div2q/spec)")
    parser.add_argument("--drawn-config", default="signoff/div2q.toml")
    arguments = parser.parse_args()
    measured = times(arguments.spec)
    decks = [("quad", *finished_deck_times(arguments.spec, "quad"), benches(arguments.config)["quad"].get("minutes", "none"))]
    if arguments.drawn_spec:
        decks.append(("div2q", *finished_deck_times(arguments.drawn_spec, "div2q"),
                      benches(arguments.drawn_config)["div2q"].get("minutes", "none")))
    decks = [(bench, walls, limit, failed) for bench, walls, failed, limit in decks]
    rewrite(arguments.output, BEGIN, END,
            lambda old: section(measured, arguments.config, arguments.run, arguments.before, earlier(old), decks))
    rewrite(arguments.readme, README_BEGIN, README_END,
            lambda old: README_BEGIN + "\n" + readme_table(measured, arguments.config, decks) + "\n" + README_END)


if __name__ == "__main__":
    main()
