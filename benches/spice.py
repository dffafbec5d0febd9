"""Writing and running ngspice decks in a bench's run folder."""

import os
import re
import subprocess
import sys

from benches import cores

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# levels above the leaf cells, included by every deck that needs them
PARENTS = ["vco", "div16", "ripple", "refbuf", "overquadclock"]
MODELLED = ("vco", "div2q", "div16")


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """A failed stepping method with no later one completing the operating point."""


class Corner:
    """The corner a bench runs at, from the environment signoff sets."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        os.makedirs(self.folder, exist_ok=True)
        write_spiceinit(self.folder)

    def includes(self, models=()):
        """Includes for a deck; models maps a block to the behavioural file that stands in for it.

        ngspice keeps the first definition of a subcircuit and ignores a later
        one, so a behavioural model goes ahead of the transistor netlist.
        """
        unknown = set(models) - set(MODELLED)
        if unknown:
            raise SimulationError("no behavioural model of " + ", ".join(sorted(unknown)))
        lines = [f".include {self.header}"]
        lines += [f".include {path}" for path in models.values()] if models else []
        lines.append(f".include {self.netlist}")
        for name in PARENTS:
            if name not in models:
                lines.append(f".include {os.path.join(ROOT, 'circuits', name + '.spice')}")
        return "\n".join(lines)


def write_spiceinit(folder):
    osdi = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
    models = os.path.join(KIT, "libs.tech", "ngspice", "models")
    lines = [f"setcs sourcepath = ( $sourcepath {models} )"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.exists(path):
            raise SimulationError(f"missing {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
FAILURE = re.compile(r"(^|\s)(error|fatal|singular matrix|timestep too small|no such vector|failed)", re.IGNORECASE)


OPERATING_POINT_RETRY = re.compile(r"singular matrix|(dynamic|true|spice3) gmin stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
# source stepping is the last method, so its failure leaves ngspice's transient op, which a bench does not accept
LAST_STEPPING_FAILED = re.compile(r"source stepping failed", re.IGNORECASE)


def read_log(text):
    """Results printed as name = value, after checking the log for any failure.

    A singular matrix or a failed gmin stepping is accepted only when a later
    stepping method completes the operating point (ngspice writes these notes
    in order on stderr); every other failure line stands.
    """
    found = {}
    recovering = None
    for line in text.splitlines():
        if LAST_STEPPING_FAILED.search(line):
            raise OperatingPointError(line.strip())
        if OPERATING_POINT_RETRY.search(line):
            recovering = line.strip()
            continue
        if STEPPING_DONE.search(line):
            recovering = None
            continue
        if FAILURE.search(line) and "ngspice" not in line.lower() and "redefinition of .subckt" not in line:
            raise SimulationError(line.strip())
        match = RESULT.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if recovering:
        raise OperatingPointError(f"{recovering}, and no later stepping completed")
    return found


PROBE = re.compile(r"\s*([vi])\(([^()]+)\)\s*", re.IGNORECASE)


def save(*probes):
    """A save line that keeps the probes' vectors alone, where v(a,b) keeps v(a) and v(b).

    A deck that then reads a vector left out fails with ngspice's "no such
    vector" or "no such node".
    """
    vectors = []
    for probe in probes:
        match = PROBE.fullmatch(probe)
        if not match:
            raise SimulationError(f"no vector to save in {probe!r}")
        kind, nodes = match.groups()
        vectors += [f"{kind.lower()}({node.strip()})" for node in nodes.split(",")]
    return "save " + " ".join(dict.fromkeys(vectors))


def model_file(name):
    return os.path.join(ROOT, "behavioural", name + ".spice")


def watched(command, folder, environment):
    """The output and exit code of a run, or None for the code when the run was stopped because
    its last stepping method failed, since ngspice then goes on from a transient op that no bench
    accepts."""
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line)
        if LAST_STEPPING_FAILED.search(line):
            process.kill()
            process.wait()
            process.stdout.close()
            return "".join(lines), None
    process.stdout.close()
    return "".join(lines), process.wait()


KLU_OPTIONS = re.compile(r"^(\.options\b.*?)\s+klu\b(.*)$", re.IGNORECASE | re.MULTILINE)
SHUNT = re.compile(r"\brshunt\s*=", re.IGNORECASE)
FALLBACK_SHUNT = "rshunt=1e10"
NO_OPERATING_POINT = re.compile(r"stepping failed|singular matrix|iteration limit|did not converge", re.IGNORECASE)
TRANSIENT_STARTED = "Initial Transient Solution"


def without_klu(body):
    """The deck with KLU taken out of its options and a 10 gohm shunt on every node, or None for a
    deck that does not use KLU.

    KLU stops at a singular matrix on some operating points that the default solver with the
    shunt solves.
    """
    if not KLU_OPTIONS.search(body):
        return None
    body = KLU_OPTIONS.sub(lambda line: (line.group(1) + line.group(2)).rstrip(), body)
    if not any(SHUNT.search(line) for line in body.splitlines() if line.lower().startswith(".options")):
        body = ".options " + FALLBACK_SHUNT + "\n" + body
    return body


def operating_point_failed(failure, output):
    """Whether a failed run lacked an operating point: no stepping method completed it, or the run
    stopped with a solver failure before its transient began."""
    if isinstance(failure, OperatingPointError):
        return True
    return TRANSIENT_STARTED not in output and bool(NO_OPERATING_POINT.search(output))


def attempt(corner, name, body, models):
    """One ngspice run of the deck in a core slot: its output, or the failure and the output."""
    deck = os.path.join(corner.folder, name + ".sp")
    log = os.path.join(corner.folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n{corner.includes(models or {})}\n{body}\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    with cores.Slot():
        output, code = watched(["ngspice", "-b", deck], corner.folder, environment)
    with open(log, "w") as handle:
        handle.write(output)
    if code is None:
        return None, OperatingPointError(f"{deck}: no stepping method found the operating point, so the run was "
                                         f"stopped there, see {log}"), output
    if code != 0:
        return None, SimulationError(f"{deck}: ngspice exited with {code}, see {log}"), output
    try:
        return read_log(output), None, output
    except SimulationError as failure:
        return None, type(failure)(f"{deck}: {failure}"), output


def run(corner, name, body, results=(), models=None, fallback=True):
    """Run one deck and return the named results it printed.

    Any ngspice error, a failed measure or a missing result raises, so that a
    bench never reports a figure from a run that went wrong. A deck on KLU that
    finds no operating point runs once more on the default solver (without_klu),
    unless fallback is False, and says so on stderr.
    """
    found, failure, output = attempt(corner, name, body, models)
    if failure and fallback and operating_point_failed(failure, output):
        retry = without_klu(body)
        if retry is not None:
            print(f"{name}: no operating point with KLU ({failure}); run again on the default solver with "
                  f"{FALLBACK_SHUNT} unless the deck sets its own shunt", file=sys.stderr)
            os.replace(os.path.join(corner.folder, name + ".log"), os.path.join(corner.folder, name + ".klu.log"))
            found, failure, output = attempt(corner, name, retry, models)
    if failure:
        raise failure
    deck = os.path.join(corner.folder, name + ".sp")
    log = os.path.join(corner.folder, name + ".log")
    missing = [key for key in results if key.lower() not in found]
    if missing:
        raise SimulationError(f"{deck}: no result for {', '.join(missing)}, see {log}")
    return {key: found[key.lower()] for key in results}
