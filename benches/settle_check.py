"""The core from the loop bench's start state at the corner, with vctrl held at the lock voltage:
its frequency must stay within LIMIT over SPAN once the oscillation has started."""

import os
import re
import sys

import numpy as np

from benches import pool, spice, steps
from measure import drift, edges, waveform

DECK = os.path.join(spice.ROOT, "benches", "settle_check.sp")
FROM = 6e-9
SPAN = 200e-9
WINDOW = 10e-9
LIMIT = 0.5e6
# deck parameter of each preset node
PARAMETERS = {"xaac.filt": "filt", "xaac.ref": "ref", "xaac.refgate": "refgate", "xaac.rect": "rect",
              "xaac.mid": "mid", "vtail": "tail", "xaac.late": "late", "xvco.vmid": "vmid", "xvco.vlow": "vlow",
              **{f"xvco.gate{segment}{side}": f"gate{segment}{side}" for segment in "ml" for side in "pn"},
              **{f"xvco.xbank.s{side}{bit}": f"s{side}{bit}" for bit in range(5) for side in "pn"}}
CORNER_BLOCK = re.compile(r"^\* corner\n.*?^\* end of corner\n", re.MULTILINE | re.DOTALL)


def set_parameter(text, name, value):
    pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.MULTILINE)
    filled, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
    if count != 1:
        raise ValueError(f"the deck has {count} .param entries named {name}, not one")
    return filled


def fill(text, state):
    """The deck's body for spice.run: title, corner block and .end taken out, the start state filled in."""
    lines = text.splitlines(keepends=True)
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError("the deck does not end with .end")
    body, count = CORNER_BLOCK.subn("", "".join(lines[1:-1]))
    if count != 1:
        raise ValueError("the deck has no single corner block")
    unknown = [node for node in state["filt"] if node not in PARAMETERS]
    if unknown:
        raise ValueError("no deck parameter for " + ", ".join(unknown))
    preset_in_deck = set(re.findall(r"v\(([\w.]+)\)=\{(\w+)\}", body))
    expected = {(node, PARAMETERS[node]) for node in state["filt"]}
    if preset_in_deck != expected:
        raise ValueError("the deck presets " + ", ".join(sorted(node for node, _ in preset_in_deck))
                         + " and the start state " + ", ".join(sorted(node for node, _ in expected)))
    body = set_parameter(body, "vlock", f"{state['vlock']:.6f}")
    for bit in range(5):
        body = set_parameter(body, f"band{bit}", str(state["code"] >> bit & 1))
    for node, value in state["filt"].items():
        body = set_parameter(body, PARAMETERS[node], f"{value:.6f}")
    return body


def main():
    corner = spice.Corner()
    spent = {}
    state, spent["start"] = pool.timed(steps.start, corner)
    print("settle check: " + steps.describe(state), file=sys.stderr)

    with open(DECK) as handle:
        body = fill(handle.read(), state)
    _, spent["check"] = pool.timed(spice.run, corner, "settle_check", body)
    table = waveform.read_table(os.path.join(corner.folder, "tank.txt"), ["tank", "filt", "ref", "vtail"])
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    centres, frequencies = drift.window_frequencies(rising, FROM, SPAN, WINDOW)
    moved = float(np.max(frequencies) - np.min(frequencies))
    np.savetxt(os.path.join(corner.folder, "frequency.txt"), np.column_stack([centres, frequencies]),
               header="window_centre_s frequency_hz")

    def at(name, time):
        return float(np.interp(time, table["time"], table[name]))

    print(f"settle check: band {state['code']}, vctrl {state['vlock']:.4f} V, {WINDOW * 1e9:.0f} ns windows from "
          f"{FROM * 1e9:.0f} ns: " + " ".join(f"{frequency / 1e9:.5f}" for frequency in frequencies) + " GHz",
          file=sys.stderr)
    print(f"settle check: filt less ref {at('filt', FROM) - at('ref', FROM):+.4f} V at {FROM * 1e9:.0f} ns, "
          f"{at('filt', FROM + SPAN) - at('ref', FROM + SPAN):+.4f} V at {(FROM + SPAN) * 1e9:.0f} ns, vtail "
          f"{at('vtail', FROM):.4f} to {at('vtail', FROM + SPAN):.4f} V", file=sys.stderr)
    print("settle check: CPU seconds of the decks " + ", ".join(f"{step} {seconds:.0f}" for step, seconds in spent.items())
          + f", total {sum(spent.values()):.0f}", file=sys.stderr)
    print(f"drift_mhz = {moved / 1e6:.4f}")
    if moved > LIMIT:
        print(f"settle check: the frequency moves {moved / 1e6:.3f} MHz over {SPAN * 1e9:.0f} ns, more than "
              f"{LIMIT / 1e6:.1f} MHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"settle check: {failure}", file=sys.stderr)
        sys.exit(1)
